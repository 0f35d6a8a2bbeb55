Start of the divchain fmax search runs
======================================

1. Design
---------

Each fmax search run of the divchain testbench drives the chain with a sine
at one frequency and counts input periods between rising edges of fb. The
divider_fmax row asks for the highest input at which the chain still divides
by exactly 32, so a run passes when its last two output periods each last 32
input periods within half an input period.

2. Failure
----------

The search runs started the converter and tspc4 from their operating point.
Near fmax they then passed or failed on how soon the chain started, not on
whether it divided. In the divchain runs of the previous testbench (schematic,
signoff sim) the runs at 29.875, 30.25 and 31 GHz at tt had a first output
period of 81 to 97 input periods and divided by 32 after it, and the run at
19 GHz at slow had a first period of 73 and then 32.16. Such runs counted as
fails, so fmax moved by up to 0.75 GHz with the time step and the order of
the search.

3. Cause
--------

A scratch run at 29.875 GHz at tt (schematic, previous cells, 25 steps an
input period) showed ck from the converter at the right rate from 0.5 ns, but
the first toggle stage of tspc4 missed clock edges from 0.9 to 2.7 ns. Over
that time the following nodes settle from their operating point:

* the converter's coupling caps, which the div2 output latch charges unevenly
  at the operating point, so that the converter input starts with an offset
  and the clock duty cycle is off for about 1.5 ns
* the tspc4 local supply vi, which falls by 44 mV at 16 GHz and 72 mV at
  29.875 GHz from 1.074 V at rest (tt) with a time constant of about 1 ns

Starting only h, gp, gn and vi at their running values at 29.875 GHz still
gave a first period of 83 input periods.

4. Fix
------

A preset run at 16 GHz to 4 ns, made once a corner before the searches, gives
the start values below. Every search run holds them in its initial condition.

=======================================  ===========================================
Nodes                                    Start value
=======================================  ===========================================
bp, bn, and gp, gn, md, mo, h, d of      mean over the last 1 ns of the preset run
the converter
dynamic nodes of tspc4                   sample in the middle of the last clock-low
                                         phase with fb low
=======================================  ===========================================

The div2 outputs bp and bn start level, so the converter's coupling caps hold
no offset. The tspc4 supply was also started at its running level until
tspc4 got its own regulated rail (Regulated rail of tspc4), which is now left
to its regulator, because a rail held at a running value while the operating
point is solved puts the regulator's amplifier at one end of its range. A run now counts four output periods after 1.5 ns in place of
three and judges the last two, because the tspc4 delay still moves by up to
20 ps in the first counted period near fmax. In the scratch runs at tt the
runs at 29, 29.875 and 30.25 GHz divided from about 1 ns.

5. Results
----------

The runs below are signoff sim of the divchain testbench on the schematic,
with other simulations sharing the machine. The runs after the change also
carry the 180 ohm divq loads of the note on the clock swing of the divq Q
dummy, so the fmax figures hold both changes. Each cell gives tt, slow and
fast in that order.

=====================  =======================  =======================
Figure                 before                   after
=====================  =======================  =======================
fmax_ghz               29.5 / 18.625 / 40       31.375 / 20.875 / 40
fmax_window_low_ghz    29.5 / 18.625 / 39.5     31.375 / 20.875 / 40
search runs            9 / 9 / 3                9 / 9 / 2
CPU minutes            5.6 / 4.8 / 4.0          7.7 / 8.2 / 3.6
=====================  =======================  =======================

The searches at tt ran 40 (fail), 28 (pass), 34 (fail), 31 (pass), 32.5
(fail), 31.75 (fail) and 31.375 GHz (pass). At 32.5 GHz the output periods
read 45 and 48 input periods, a chain that does not divide. At 31.75 GHz they
read 34.6, 32.7 and 32.1, so that run still failed on the settling tspc4
delay, and the figure can sit one halving step (0.375 GHz) below the chain's
steady-state fmax. At slow the searches ran 40, 28 and 22 GHz (fail), 19 and
20.5 GHz (pass), 21.25 GHz (fail) and 20.875 GHz (pass).

To separate the two changes, the row search alone was run with the new start
on the cells of those runs with the divq loads set back to 150 ohm (scratch
runs of the testbench's functions outside signoff sim, schematic). It gave
31.75 GHz at tt, where 32.125 GHz failed, and 20.875 GHz at slow, with the
same passes and fails as above. The rise of fmax therefore comes from the
start, and the 0.375 GHz between the tt figures lies within one halving step.

Each search run is 30 % longer than before and the preset run adds one run
a corner, so the testbench costs about 2 to 3 CPU minutes more at tt and slow.
