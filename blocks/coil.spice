* ----------------------------------------------------------------------------
* coil.spice  pi model of the 0.35 nH centre-tapped tank coil
* ----------------------------------------------------------------------------
* The series resistance is set for Q 10 at 16 GHz and carries the top metal's
* temperature coefficient (tc1 3.9e-3/C). The coil is never drawn, so no kit
* device stands in for it.

.subckt coil tp tn ct

* half windings
Lp     tp  xp  0.175n
Rp     xp  ct  1.76    tc1=3.9e-3
Ln     tn  xn  0.175n
Rn     xn  ct  1.76    tc1=3.9e-3

* winding capacitance
Cp     tp  ct  10f
Cn     tn  ct  10f
Cpn    tp  tn  3f

.ends coil
