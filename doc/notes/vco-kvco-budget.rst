Oscillator gain over the control window
=======================================

1. Failure
----------

The tuning budget of the DOLAC architecture (Budgets) asks for Kvco of 550 to
900 MHz/V over vctrl 0.35 to 0.85 V at every corner and band, and the plan
review (item R1) for at least 550 MHz/V there. The tuning testbench on the
oscillator with one NMOS varactor pair (w=4u l=2u ng=8, gate at vbvar) gave
the figures below (design runs of 2d9b7ae, schematic vco, extracted divq).
Each cell holds Kvco at 0.35, 0.6 and 0.85 V in MHz/V.

======  ===============  ===============  ===============  ===========
corner  band 0           band 16          band 31          all bands
======  ===============  ===============  ===============  ===========
tt      554 / 652 / 269  648 / 761 / 325  763 / 893 / 351  269 to 893
slow    357 / 561 / 227  460 / 675 / 293  603 / 805 / 339  227 to 805
fast    648 / 714 / 263  772 / 860 / 338  874 / 1043 / 408 263 to 1043
======  ===============  ===============  ===============  ===========

2. Cause
--------

Two effects set the spread, the band law and the shape of the C-V curve.

With a fixed varactor slope dC/dV, Kvco = 2 pi^2 L f^3 dC/dV, so it rises with
the cube of the band's frequency. The table compares the cube law with the
measured ratio of band 31 to band 0 at 0.6 V, and gives the bands whose range
over 0.35 to 0.85 V holds a part of the targets 15.6 to 16.4 GHz (every band's
0.35 and 0.85 V points placed from the shape of band 16) with the cube law
over them.

======  ============  ==============  ===========  ==============
corner  (f31/f0)^3    measured ratio  bands        cube law there
======  ============  ==============  ===========  ==============
tt      1.53          1.37            10 to 25     1.23
slow    1.58          1.43            19 to 31     1.23
fast    1.50          1.46            0 to 17      1.21
======  ============  ==============  ===========  ==============

The measured ratio is 10 % under the cube law at tt and slow and 2 % under
it at fast. The budget is
a ratio of 900 / 550 = 1.64. Over all 32 bands the band law alone takes 1.37
to 1.46 of it, which leaves 1.12 to 1.19 for the shape within a band and for
the corners together. Over the bands that hold the targets it takes about
1.22 and leaves about 1.34.

The shape took the rest and more. Within each band the largest of the three
Kvco figures was 2.3 to 2.7 times the smallest, because the slope of the
pair is highest between 0.35 and 0.6 V and has fallen to a fifth of that
between 0.85 and 1.0 V (band 16, tt). The 0.85 V figure comes from a parabola
through 0.6, 0.85 and 1.0 V, so a slope that ends near 0.9 V reads low there
even when it is flat up to 0.85 V. Its gate cannot be biased higher, because
the gate-to-substrate voltage is the bias plus the gate swing and already
peaks at 1.24 V (tt).

The corners move the level. At 0.6 V, band 16 reads 675, 761 and 860 MHz/V
at slow, tt and fast, a spread of 1.27, but the bands that hold the targets
move the other way (slow uses the upper bands and fast the lower ones), so
that at a fixed frequency the spread is smaller.

With one fixed varactor the budget cannot be met at every corner and band,
because the band law and the corner spread together exceed 1.64 even with a
flat C-V curve.
Over the bands that hold the targets it can be reached only if the shape
stays within about 1.2.

3. Attempt 1: two pairs with their steps apart
-----------------------------------------------

The single pair was replaced by two pairs, each AC-coupled to the tank with
its own bias. An NMOS pair (w=2.4u l=0.5u ng=8, gate at vbvar through 5 kohm,
180 fF coupling) has its step in the lower half of the control range, because
the short channel puts it about 0.05 V lower than the 2 um one. A PMOS pair
(w=5.5u l=2u ng=8) has its gate at vctrl and its source, drain and well at vhi,
about 1.28 V, through 1.3 kohm and 92 fF of coupling, so its C falls as vctrl
rises and its step lies over 0.6 to 1.0 V. vhi is divided from vcc down to
vbvar (147 and 253 kohm of rhigh, 2.4 pF) and moves by about 0.63 of vcc.

The PMOS can take a higher bias than the NMOS gate because none of its
terminals is the substrate. Its largest terminal pair is gate to well, vhi plus
the node swing less the lowest vctrl, so the coupling capacitor was kept near
the varactor's own capacitance to hold the node swing near 0.15 V. The sizes
came from a scratch deck that drives one coupled varactor at 16 GHz with the
tank's swing and reads its capacitance at the fundamental, with the curves
shifted by the 45 mV that made the deck reproduce the single pair's Kvco in
the oscillator within 4 %. xcfix was cut from 9.64 to 9.08 um to keep band 16
at 15.96 GHz (tt, 0.6 V).

The tuning testbench gave the figures below (design runs, schematic vco,
extracted divq). The tt run is of 8a16ec1. The slow run is of c00ce12, whose
capacitance run still dwelt 1.2 ns a voltage. The fast run is of c00ce12 with
the 1.6 ns dwell of 8a16ec1 and shared its cores with scratch simulations,
which inflated its CPU time.

======  ===============  ===============  ===============  ===========
corner  band 0           band 16          band 31          all bands
======  ===============  ===============  ===============  ===========
tt      521 / 610 / 494  615 / 715 / 580  756 / 832 / 637  494 to 832
slow    465 / 506 / 414  569 / 618 / 497  721 / 735 / 559  414 to 735
fast    508 / 588 / 515  629 / 716 / 629  737 / 825 / 744  508 to 825
======  ===============  ===============  ===============  ===========

Within a band the largest figure is now 1.12 to 1.31 times the smallest
(2.3 to 2.7 before). The other figures of the same runs, with those of the
single pair in parentheses, are these.

======  ==============  ==============  ===========  =============  =============  ==============  =============
corner  band_low, GHz   band_high, GHz  overlap, %   varactor, V    switch, V      cvctrl 0.6, fF  cpu_s
======  ==============  ==============  ===========  =============  =============  ==============  =============
tt      14.666 (14.614) 17.471 (17.353) 78.6 (77.7)  1.255 (1.236)  1.172 (1.177)  384 (216)       474.8 (453.6)
slow    14.093 (14.024) 16.922 (16.719) 74.5 (72.4)  1.236 (1.230)  1.124 (1.135)  351 (208)       423.4 (439.6)
fast    15.241 (15.202) 17.976 (17.951) 80.0 (80.4)  1.301 (1.214)  1.219 (1.224)  411 (233)       669.8 (431.8)
======  ==============  ==============  ===========  =============  =============  ==============  =============

The budget is still missed. The band law is untouched (band 31 over band 0
at 0.6 V is 1.36, 1.45 and 1.40), and the corners move the level by about
1.16 between slow and fast. The fast varactor peak of 1.301 V is the PMOS gate
to well at vctrl 0.2 V, 19 mV from the limit, because vhi rises with vcc.

The PMOS gate adds its full channel capacitance to vctrl, because vhi is held
by 2.4 pF. The node at 0.6 V grew from 208 to 233 fF to 351 to 411 fF, and
vctrl settles after a step with a tail of about 1 ns. At fast the 1.2 ns
dwell of the capacitance run left vctrl 22 mV short of 1.0 V, beyond the
20 mV at which the testbench rejects the run, so the dwell was raised to
1.6 ns (8a16ec1). In a scratch copy of the tt capacitance run of attempt 2 the
tail stayed when the node resistors were cut to a fifth, the PMOS channel was
shortened to 1 or 0.5 um or its well was tied to vhi. It went away with the
PMOS gate moved off vctrl (vctrl within 1 mV of its source), and it was halved
with rfmode=0 (11 mV short instead of 22 mV), so it lies mostly in the
rfmode=1 model of the PMOS.

The other testbenches ran once on 8a16ec1 (design runs, schematic vco). The
drift testbench at tt read 26.1 ppm/C active and 31.7 ppm/C frozen, within
the 50 ppm/C limit (35.0 ppm/C active in the note on oscillator drift over
temperature, on earlier blocks). The stress testbench at slow read 1.216 V
for the varactors and every LV device and 1.113 V for the switches, at
125 C. The
jitter testbench at tt read 0.426 ps rms, with 0.040 ps from the varactor
bias, Kvco 644 MHz/V at band 16 and a loop bandwidth of 4.25 MHz. Its
varactor part is the noise at one NMOS gate shared over the pairs, so the
noise of vhi on the PMOS nodes is not in it.

The model testbench at tt missed loop_bandwidth: the bandwidth over the ramp
points ran from 2.64 to 5.07 MHz against 3 to 8 MHz, with 57.7 deg of phase
margin. The lowest points are at 125 C on the bands near 10, where the ramps
now settle at vctrl 0.67 to 0.84 V. There the model's Kvco is about 470 to
510 MHz/V and the pump's gain is 64 against 84 uA at 0.6 V, which takes the
bandwidth under 3 MHz. The model run of 4a657ce (single pair, same
testbenches) read 4.65 to 6.19 MHz and 60.2 deg, with the ramps at 0.50 to
0.75 V. The two pairs drift less: band 16 at 0.6 V reads 15.91, 15.96 and
15.93 GHz at -40, 40 and 125 C in the model's curves, against 15.89, 15.90
and 15.83 GHz for the single pair. vpreset, whose slope was set from the
single pair's drift, still holds vctrl at 0.543 and 0.713 V at -40 and 125 C,
so at 125 C the band search lands two bands lower (band 10 instead of 12 for
15.6 GHz) and the loop settles higher in vctrl. The vctrl node that the
model measures grew to 0.76 to 0.86 pF. By the model's loop arithmetic, 0.6 against 0.81 pF costs about 3 % of bandwidth and 3 deg of
margin at 600 MHz/V. coldstart read 38.9 us as before.

4. Attempt 2: a share of the PMOS pair switched with the bank
--------------------------------------------------------------

To take out the band law, bits 3 and 4 each switched a smaller copy of the
PMOS pair (0.22 and 0.44 of it, with coupling, well load and node resistor
scaled), so that the tuning capacitance grows with the bank's. A low bit put
the copy's node at vhi through an HV inverter, and a high bit put it at vss,
where the PMOS is accumulated and its capacitance is flat within 0.3 fF over
vctrl (scratch deck). The PMOS was kept over an NMOS copy because an NMOS step
cannot reach 0.85 V, where every band reads its lowest figure. The bit 3 and
bit 4 capacitors were cut from 5.97 to 5.66 um and from 8.31 to 7.95 um by the
copies' switched capacitance, and xcfix to 8.77 um by their off capacitance.

The tuning testbench at tt failed (design run of c00ce12 with the copies and
the 1.6 ns dwell): its capacitance run on band 16, where the bit 3 copy is on,
left vctrl 22 mV short of 1.0 V in both tries, and the testbench stops there.
The runs it finished give band 16 from its anchors at 691, 879 and 766 MHz/V
against 654, 797 and 647 MHz/V for the anchors of attempt 1, so the one copy
raised the 0.85 V figure by 18 % and the 0.6 V figure by 10 %. Band 16 sat
at 16.01 GHz. Measured at 0.2 and 1.0 V, the band steps across bit 3 were 81
and 47 MHz and across bit 4 98 and 50 MHz (93, 102, 73 and 81 MHz in
attempt 1), because the copies' capacitance moves with vctrl while the bank's does not,
and every step stayed positive. The Kvco runs of bands 0 and 31 were not
reached, and the design was not kept.

5. Attempt 3: a wider PMOS pair
-------------------------------

The lowest loop bandwidth of attempt 1 sits where the PMOS pair alone tunes, so
the pair was widened by 18 % to 6.5 um, with its coupling (8.5 um), node
resistor (1.1 kohm) and well load (24 fF) scaled to keep the node swing and
its time constant, and xcfix cut to 8.97 um (7406509). The tuning testbench at
tt gave Kvco of 529 / 643 / 545 (band 0), 631 / 754 / 646 (band 16) and
768 / 881 / 708 MHz/V (band 31), 529 to 881 MHz/V over all bands, with
band_low 14.659 GHz, band_high 17.499 GHz, band_overlap 79.9 %, varactor
1.259 V, switch 1.171 V, cvctrl 418 fF at 0.6 V and cpu_s 521.5 (design run
of 7406509, schematic). The model testbench at tt still missed
loop_bandwidth, at 2.84 to 5.13 MHz with 56.8 deg of margin, and the vctrl
node read 0.80 to 0.90 pF. At slow the tuning testbench gave 484 / 539 / 464,
589 / 660 / 553 and 744 / 786 / 619 MHz/V for bands 0, 16 and 31, 464 to
786 MHz/V over all bands, with band_low 14.095 GHz, band_high 16.964 GHz,
band_overlap 76.1 %, varactor 1.240 V, switch 1.122 V and cpu_s 442.9. At
fast it stopped: the run of bands 18 and 19 at 0.2 V failed on its first
picosecond (time step too small at vctrl) after its capacitance run had
passed 12 mV short of 1.0 V. That failure was not traced.

6. State
--------

Neither two-pair design was kept, because both move loop_bandwidth at tt from
a pass to a miss, and the oscillator is back to the single pair (4a657ce).
The best Kvco figures are those of attempt 3 at tt and slow, 529 to 881 and
464 to 786 MHz/V against 269 to 893 and 227 to 805 MHz/V for the single pair,
and of attempt 1 at fast, 508 to 825 MHz/V against 263 to 1043 MHz/V. The
budget of 550 to 900 MHz/V is met at none of the corners. By the analysis
above, every band at every corner needs a varactor share that switches with
the bank as well as a flat C-V curve. A two-pair oscillator also needs the
slope of vpreset set again from its own drift and Kvco, and more pump
current. The model fits of the three tt model runs were run again through
the six ramps and the loop figures with the held vctrl set to 0.6 V plus
band 16's own drift from 40 C over its Kvco (scratch, the model testbench's
ramp and loop code). The table gives the result.

==================  =========================  =========================
model fit           held vctrl as measured     held from own drift
==================  =========================  =========================
single pair         4.65 to 6.19 MHz, 60.2 deg 4.88 to 6.08 MHz, 60.5 deg
attempt 1           2.64 to 5.07 MHz, 57.7 deg 3.00 to 4.64 MHz, 59.1 deg
attempt 3           2.84 to 5.13 MHz, 56.8 deg 3.05 to 4.71 MHz, 58.3 deg
==================  =========================  =========================

With vpreset re-sloped the two-pair designs sit at the lower limit of
loop_bandwidth, because their Kvco over 0.5 to 0.7 V is below the single
pair's, for which the pump current was chosen. Their larger vctrl node and
slower vctrl tail must also be taken into the loop filter and the
capacitance run.

The presets of the oscillator testbenches list the PMOS nodes (xvco.up and
xvco.un), which the single pair does not have and which are then skipped, and
the jitter testbench takes the AC-coupled terminal of each varactor rather
than the second word of its line, which gives the same nodes for the single
pair.
