Start of the divchain row search
================================

1. Design
---------

The divchain testbench searches divider_fmax at 0.3 V peak per side, open
circuit, on a grid of 0.375 GHz from 16 to 40 GHz. The row search starts at
the corner's fmax from the last sign-off run, steps away from it by 1, 2, 4
and more grid steps until a pass and a fail lie on either side, and then
halves back to one grid step. Like the halving from the top that it replaces,
it ends on a pass one grid step below a fail, or on a passing 40 GHz top. The
time step, run length, start values and count rule of each run are
unchanged, and a run at a given frequency gives the same pass or fail in
either search. A corner that is not listed is halved from the top as before.

The start of each corner is listed below.

======  =============  =====================================
Corner  Start          Source
======  =============  =====================================
tt      32.5 GHz       row fmax, divchain with the tspc4 output buffer
slow    20.875 GHz     row fmax, sign-off run of 42dfaea
fast    40 GHz         row fmax, sign-off run of 42dfaea
======  =============  =====================================

When the search ends away from its start, the testbench prints a note that
the start is stale. The table then needs the new fmax, because a start far
from the answer costs runs. The row search takes the run counts below,
counted with a model chain that passes up to a known fmax.

==========================  ==========
Start from answer, steps    Row runs
==========================  ==========
0                           2
1                           2 or 3
2 to 3                      5
4 to 7                      7
8 to 15                     9
largest, any start          13
==========================  ==========

The halving from the top takes 7 runs, or 1 when the top passes. The window
search still starts at the row's fmax and is unchanged.

2. Failure
----------

In the sign-off run of 42dfaea the divchain testbench took 8.4, 8.3 and 4.4
CPU minutes at tt, slow and fast, and 1133 s of wall time at tt. Its fmax
searches run one after another on one worker. At tt and slow the halving
from the top made 7 runs for the row, of which only the last pass and the
last fail decide the answer.

3. Results
----------

The runs below are signoff sim of the divchain testbench on the schematic,
with other simulations sharing the machine. The column before holds the
testbench of de30934 (KLU solver) run from a copy of that commit, and the
column after holds the testbench with the start table. Each cell gives tt,
slow and fast in that order.

=====================  ===========================  ===========================
Figure                 before                       after
=====================  ===========================  ===========================
fmax_ghz               31.375 / 20.875 / 40         31.375 / 20.875 / 40
fmax_window_low_ghz    31.375 / 20.875 / 40         31.375 / 20.875 / 40
osc_amplitude_v        0.31997 / 0.28433 / 0.3823   0.31997 / 0.28433 / 0.3823
lv_peak_v              1.3294 / 1.1916 / 1.3809     1.3294 / 1.1916 / 1.3809
hbt_vce_min_v          0.27013 / 0.30888 / 0.21133  0.27013 / 0.30888 / 0.21133
hbt_vbc_max_v          0.48696 / 0.3744 / 0.59359   0.48696 / 0.3744 / 0.59359
duty_pct               49.878 / 48.168 / 50.242     49.878 / 48.168 / 50.242
chip_divides           1 / 1 / 1                    1 / 1 / 1
search runs            9 / 9 / 2                    4 / 4 / 2
ngspice runs           12 / 12 / 5                  7 / 7 / 5
CPU seconds            432 / 439 / 233              245 / 253 / 241
wall seconds           366 / 370 / 140              169 / 180 / 149
=====================  ===========================  ===========================

Every other figure that the testbench prints is also the same to the
printed digits at every corner. At fast both testbenches make the same runs,
and the CPU time differs by the load of the machine. The row search ran 31.375 GHz (pass) and
31.75 GHz (fail) at tt, 20.875 GHz (pass) and 21.25 GHz (fail) at slow, and
40 GHz (pass) at fast. The halving had made the same two runs last at tt and
slow, with the same outcome.

The divlevels testbench was not changed. Its runs at slow and -40 C and at
fast and 125 C (signoff sim, schematic) gave lv_peak_v of 1.2269 and
1.3409 V and chip_divides 1. At slow and -40 C the sign-off run of 42dfaea
read 1.2383 V. The chip deck of that run, run again as it stands, gives
1.2383 V, and with the klu option added 1.2270 V, so the difference comes
from the solver of de30934. At that temperature the output periods read
32.10 and 32.02 input periods without KLU and 32.25 and 32.06 with it, so
the chain is still settling at the end of the run and its figures follow
small numerical differences.

4. Oscillator run
-----------------

The quad testbench takes the tank amplitude from a 3.3 ns oscillator run,
and from the 7.5 ns run only when the amplitude over the two halves of its
last 0.6 ns differs by more than 0.5 %. That run was not taken over. The
short run is the first 3.3 ns of the same transient, so its amplitude can be
read from the 7.5 ns runs of the sign-off run of 42dfaea (schematic). A
settled_point run at tt gave 0.4110 and 0.3876 V over the two halves, the
values that the 7.5 ns run shows there. The amplitudes are listed below.

=============  ==============  ==============  ===============
Corner         7.5 ns run      3.3 ns run      halves differ
=============  ==============  ==============  ===============
tt, 27 C       0.3200 V        0.4110 V        6.0 %
tt, -40 C      0.3364 V        0.3477 V        10.5 %
tt, 125 C      0.3401 V        0.4051 V        2.1 %
slow, -40 C    0.2881 V        0.3451 V        3.8 %
slow, 125 C    0.2843 V        0.2882 V        0.1 %
fast, -40 C    0.3823 V        0.3225 V        15.0 %
fast, 125 C    0.3669 V        0.4846 V        3.6 %
=============  ==============  ==============  ===============

The amplitude loop is still ringing at 3.3 ns. Only slow at 125 C passes
the 0.5 % test, and there it reads 1.4 % high. At every other point the
7.5 ns run would follow the short one and add about 22 CPU seconds.

5. tspc4 output buffer
----------------------

The three-inverter output of tspc4 (note on the start of the ten transistor
cycles, section 6) unloads its last toggle stage. The divchain testbench
(``signoff sim``, schematic) then read a row fmax of 32.5 GHz at tt, where it
had read 31.375 GHz, so the search from the old start made 5 row runs and
printed the stale note. slow and fast kept 20.875 and 40 GHz, and the tt start
was moved to 32.5 GHz. The LV peak of tspc4 read 1.331, 1.237 and 1.381 V at
tt, slow and fast (1.329, 1.192 and 1.381 V before), with xfbdiv.xmp1c the
largest at tt and fast and xcountdiv.xmp1c at slow, whose clock fb now swings
to vdd.
