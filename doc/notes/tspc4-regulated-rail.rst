Regulated rail of tspc4
=======================

1. Design
---------

Each tspc4 runs its two toggle stages from a regulated rail of its own. A
diode-connected NMOS of 1/1 um, fed with 10 uA from the rail through rppd,
sits near its zero-temperature-coefficient point, and its gate voltage vref
sets the rail through a rhigh divider of 2.02. A five-transistor amplifier
with a 5 uA tail drives a 40 um PMOS pass device from vdd. A 0.22 pF Miller
capacitor from the pass gate to the rail sets the loop, and 2.9 pF of
cap_cmim holds the rail through each clock edge. A 500 kohm rhigh from vdd
into vref starts the loop at power-up.

The clock enters through two inverters on the rail, so the clocked devices
never see a level above the rail. The output buffer of three tapered
inverters stays on vdd and gives fb its full swing. The stack nodes x1 and x2
carry 1 fF to the rail and the second stage's output q2 carries 3 fF to vss.
cml2cmos is unchanged and stays on vdd. No port of either block changed.

The setpoint follows the NMOS threshold. It is lower at fast process and
higher at slow, where it lies 40 mV under vdd. The table below gives the rail
of one tspc4 clocked at 2 GHz through 100 ohm by a pulse source with 40 ps
edges and loaded with 12 fF, before and 350 ns after the clock starts (design
run on e23fe99, schematic).

============  ==========  ==========  ===========  ==========
corner        temp, C     idle, V     running, V   settling
============  ==========  ==========  ===========  ==========
tt            -40         1.014       1.007        35 ns
tt            27          1.012       1.003        51 ns
tt            125         1.022       1.010        81 ns
slow          -40         1.106       1.096        69 ns
slow          125         1.098       1.083        125 ns
fast          -40         0.929       0.924        27 ns
fast          125         0.966       0.948        67 ns
============  ==========  ==========  ===========  ==========

The rail dips by 60 to 80 mV when the clock starts and settles to within
5 mV in the time given. A tspc4 draws 17 to 29 uA from vdd when idle and 118
to 134 uA when dividing in that run. A divchain run starts from an operating
point in which the dividers do not switch, so over its 8 ns the rail is 40 to
60 mV below its running level.

2. Failure
----------

tspc4 ran its stages from a 0.9 vdd divider, while cml2cmos, fb and ref
clocked it at vdd. With b1 driven 0.08 to 0.15 V below vss on clock edges,
the clocked PMOS of the first stage read 1.381 V at fast and -40 C and
1.331 V at tt, against 1.32 V. The instance clocked by fb read 1.368 V at
fast and -40 C (divlevels on 225e36b, design run, schematic).

3. Attempts
-----------

The attempts below were made in order, each at the cause of the one before.
The figures are the largest voltage between two terminals of any LV MOS of
the chain, from divlevels or divchain on the schematic (design runs, the
first two on the working tree before 10e5677).

1. One regulator for the restoring stage and driver of cml2cmos and for the
   stages of the fb divider, with a rail port on both blocks and a setpoint
   of 2.26 vref. At fast and -40 C the chain read 1.341 V at xmp1a. The
   operating point holds ck low against the converter's driver, which sits
   at its trip point there, so the pass device started at 376 uA. Once
   released, the excess charged the rail from 1.033 to 1.112 V within 3 ns,
   far faster than the loop corrects. The converter went back to vdd and the
   regulator into tspc4, with a clock buffer for all three instances, which
   those clocked by fb and ref need in any case.
2. The rail inside tspc4 at 2.26 vref. 1.318 V at fast and -40 C, but
   1.320 V at slow, where the rail sat near 1.12 V and x1 rose 0.2 V past it
   while its clocked PMOS was off.
3. A setpoint of 2.02 vref (80918fe). 1.224 V at slow and 125 C and 1.316 V
   at fast and -40 C, but 1.348 V at slow and -40 C, where x1 and x2 rose
   0.24 V past a rail of 1.05 to 1.10 V. A setpoint of 1.90 vref stopped the
   division at 16 GHz at slow and -40 C.
4. 2 fF from x1 and x2 to the rail, 1.288 V at slow and -40 C (31e0cea).
   The second stage then toggled on both edges of c2 in the divchain preset
   run at slow, and q2 fell 60 mV below vss, which put 1.321 V between gate
   and source of the output buffer's first PMOS at fast and -40 C. The caps
   went down to 1 fF and q2 took 1 fF to vss (e23fe99), which met every
   corner but slow and -40 C (1.333 V). There q2 of the instance clocked by
   fb floated 0.2 V above the rail for most of a 2 ns phase.
5. 3 fF on q2, which runs at half the clock rate of stage 1 and has the
   margin for it (c97d495).

A weak PMOS in place of the start-up resistor stopped the chain's operating
point at slow and -40 C (10e5677). With 3 fF on q2 the chain's operating
point failed there again, and the divchain testbench's retry now also gives
every node 1 Tohm to ground, which leaks 1 pA from the rail.

4. Results
----------

The table below gives the largest voltage between two terminals of any LV
MOS of the chain on c97d495, from divchain at each corner's own temperature
and from divlevels at -40 and 125 C, on the schematic. The limit is 1.32 V.
The figures of 225e36b are beside them.

============  ==============  ==========  ==========  ==================
corner        own temp, V     -40 C, V    125 C, V    225e36b, V
============  ==============  ==========  ==========  ==================
tt            1.248           1.255       1.240       1.331, 1.346 cold
slow          1.265           1.289       1.265       1.237
fast          1.310           1.310       1.298       1.381, 1.341 hot
============  ==============  ==========  ==========  ==================

The tt figure at 27 C and the slow and fast figures of 225e36b come from
divlevels on that commit (design runs), and the tt figure at -40 C and the
fast one at 125 C from the sign-off run of aadfb73. At fast and -40 C the
largest pair is the converter's driver (xmon) and the first clock inverter
of the fb divider, which both see ck at vdd with its overshoot, at 1.310 V.
Every instance divides by 32 at 16 GHz at -40 and 125 C at every corner.

The next table gives the other divider figures of divchain on c97d495 at
each corner, schematic, with those of 225e36b where they were run. The
chain delay runs from the tank to fb, and the model's loop delay takes it
from its own measurement.

======================  ==========  ==========  ==========  ==================
figure                  tt          slow        fast        225e36b
======================  ==========  ==========  ==========  ==================
divider_fmax, GHz       31.75       22.75       33.25       32.5, 20.875, 40
fmax_window_low, GHz    32.25       22.75       33.25
converter_duty, %       49.97       47.33       50.35       49.88, 48.16, 50.24
chain delay, ps         781.9       965.6       652.2       597.5, 835.9, 432.8
tspc4 delay, ps         558.0       653.6       488.3       369.4, 519.0, 265.7
fb divider current, uA  87.7        85.5        97.7        180.4, 156.1, 210.5
divchain cpu_s          215.8       179.9       290.7       240, 240, 186
======================  ==========  ==========  ==========  ==================

The fmax and CPU figures of 225e36b come from the sign-off run of aadfb73,
and the others from divlevels on 225e36b at each corner's own temperature.
The fast fmax there lay at the search's top. The chain is slower by 130 to
220 ps, most of it in tspc4, because the rail lies below the old 0.9 vdd at
tt and fast and the clock buffer adds two stages. The fb divider no longer
carries the 110 uA of the old resistor divider. divider_vce and divider_vbc
read 0.270 and 0.487 V at tt and 0.211 and 0.594 V at fast as before, and
are met at slow. The fast divchain run takes 105 s more than before, because
its fmax no longer lies at the top of the search and each search now takes
two runs in place of one.

5. Open points
--------------

The devices nearest the limit at fast and -40 C are now those that run from
vdd and see its overshoot: the converter's driver and the first inverters of
tspc4's output buffer and clock buffer, at 1.30 to 1.31 V.

The loop testbench was run at slow only, on c97d495 (schematic). lock_count
and lock_correction are met there, the loop settles in 574 ns, its chain
delay reads 928 ps and step_agreement reads 32.4 %. The loop at tt and fast
and the jitter testbench were not run with the new rail. The loop testbench
falls back on a power-up run when an operating point fails, and the jitter
testbench has no such fallback.

6. Setpoint at the crossings
----------------------------

At ss with bcs passives the setpoint of 2.02 vref lies above what vdd of
1.14 V supports, so the rail sits out of regulation and xmp1c reads 1.337 V.
A setpoint of 1.97 vref (4fea147) met the stress there, but with the drawn
div2, obuf and bias the chain's fb periods at tt and -40 C read 32.34 and
32.59 tank cycles in the short chip run of the sign-off run of a2a6cd2, so the
setpoint went back to 2.02 vref (d558f55). The note on the corner crossings
gives the runs.
