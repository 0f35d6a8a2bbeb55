Run time of the divchain testbench
==================================

1. Design
---------

The divchain testbench makes one run of the chain at 16 GHz at the
oscillator's amplitude, for the levels, stress, currents and timing, and two
fmax searches. The row search drives 0.3 V peak per side, open circuit. The
window search drives the lowest amplitude of the amplitude loop's window,
0.28 V peak per side on the tank node. Every search run starts from the
operating point, counts from 1.5 ns to half an output period past the third
output period, and passes when every output period there lasts 32 input
periods within half an input period. The divlevels testbench makes the 16 GHz
run alone, at -40 and 125 C.

2. Failure
----------

In the sign-off run of 33613af the divchain testbench took 12.9, 10.4 and
18.9 CPU minutes at tt, slow and fast, and divlevels took 1.55 to 1.75 CPU
minutes a run. The searches used 15, 12 and 20 runs. Each stepped by 2 GHz from
a fixed start (24 GHz for the row, 20 GHz for the window) before it halved, so
at the fast corner both walked up to their 40 GHz top one step at a time.

3. Fix
------

The searches are counted in runs, as the table below lists.

=================  ====================================================  =======
Search             Runs                                                  Count
=================  ====================================================  =======
row (0.3 V)        40 GHz first, then six halvings of 16 to 40 GHz       1 or 7
window (0.28 V)    from the row's fmax up by 0.5 GHz, or down by          2 to 5
                   doubling steps and then halving to within 0.5 GHz
=================  ====================================================  =======

The window drive lies within 1 % of the row drive at 18 GHz and above it at
higher frequencies, so its search starts at the row's fmax. A search that
still passes at its last run reports that frequency as a lower bound and says
so.

Search runs take 25 time steps an input period in place of 40. At tt the runs
at 28.75 and 29 GHz gave the same pass and fail as with 40 steps, and their
output periods agreed within 0.01 input period. The 16 GHz run keeps 40 steps
and ends 0.1 output period after its third counted edge in place of 0.5, which
still leaves two whole output periods to count and to take the figures over.
The count rule and the run length of the search runs are unchanged.

4. Results
----------

The runs below are signoff sim of the schematic, with other simulations
sharing the machine. Each cell gives tt, slow and fast in that order. The
column before holds the sign-off run of 33613af, except the search runs, which
come from earlier signoff sim runs of the old testbench. CPU time varies with
the load of the machine: slow took 6.8 CPU minutes in a run with the machine
full and 4.8 in the final run.

=====================  =======================  =======================
Figure                 before                   after
=====================  =======================  =======================
fmax_ghz               28.75 / 18.5 / 40        29.5 / 18.625 / 40
fmax_window_low_ghz    not listed               29.5 / 18.625 / 39.5
hbt_vce_min_v          0.266 / 0.313 / 0.207    0.266 / 0.313 / 0.207
hbt_vbc_max_v          0.491 / 0.374 / 0.600    0.491 / 0.374 / 0.600
lv_peak_v              1.330 / 1.192 / 1.381    1.330 / 1.191 / 1.381
duty_pct               not listed               50.0 / 47.7 / 50.3
search runs            15 / 12 / 20             9 / 9 / 3
CPU minutes            12.9 / 10.4 / 18.9       5.6 / 4.8 / 4.0
=====================  =======================  =======================

divlevels took 1.28 and 1.25 CPU minutes at tt, -40 and 125 C, and gave an
LV peak of 1.344 V at -40 C as before.

5. Limits of the fmax figure
----------------------------

Near fmax the search runs pass or fail on how soon the chain starts, not on
whether it divides. cml2cmos and tspc4 start from rest, and the cml2cmos clock
reaches its full swing and a 50 % duty cycle only after about 2 ns. Until
then tspc4 holds its output at the higher clock rates. At tt the runs at 29.875
and 30.25 GHz have a first output period of 89 and 81 input periods and then
divide by 32 (32.25 and 32.31), but the run ends one output period later, so
they count as fails. At 31 GHz the chain also divides once started. At slow
the run at 19 GHz shows a first period of 73 and then 32.16.

The figure therefore moves by up to 0.75 GHz between runs that differ only in
time step or in the order of the search (28.75 GHz in the sign-off run, 29.5 GHz
here, with 29 GHz failing and 29.5 GHz passing). The row at slow is met by
0.6 GHz on a start that takes 2.7 ns. A steady-state figure needs the
cml2cmos bias (h, gp, gn) and the tspc4 supply node (vi) started near their
running values and the count taken over the last output periods of a run.

The note on the start of the divchain fmax search runs gives the start values
and the count over the last output periods that replaced this start.

6. Window search start
----------------------

The window search walked up from the row's fmax by 0.5 GHz a run, so at tt
and fast its first one and two runs passed and only repeated what the row
search had shown. It now starts a number of 0.5 GHz steps above the row's
fmax that is listed for each corner (WINDOW_ABOVE), on the same grid, and
prints a note that the table is stale when the search ends away from its
start. The run at each frequency is unchanged, so where the start lies at or
below the answer the search makes the same last pass and fail as before.

===========  ==========  ====================================
Corner       Steps       Window search, before and after
===========  ==========  ====================================
tt           1           25.0 (pass), 25.5 (pass), 26.0 (fail)
                         to 25.5 (pass), 26.0 (fail)
slow         0           unchanged, 18.625 (pass), 19.125 (fail)
fast         2           31.0, 31.5, 32.0 (pass), 32.5 (fail)
                         to 32.0 (pass), 32.5 (fail)
===========  ==========  ====================================

7. Run time at cb473a8
----------------------

The runs below are signoff sim of the divchain testbench with divq, div2,
obuf and bias extracted and the other blocks from their schematics. The
column before holds the design run of cb473a8 and the column after the design
run of 39644ea, both with two cores, one after the other, while other
simulations shared the machine. Each cell gives tt, slow and fast in that
order.

=====================  ==========================  ==========================
Figure                 before                      after
=====================  ==========================  ==========================
fmax_ghz               25 / 18.625 / 31            25 / 18.625 / 31
fmax_window_low_ghz    25.5 / 18.625 / 32          25.5 / 18.625 / 32
lv_peak_v              1.2472 / 1.2849 / 1.3089    1.2472 / 1.2849 / 1.3089
search runs            5 / 4 / 6                   4 / 4 / 4
ngspice runs           12 / 11 / 13                11 / 11 / 11
CPU seconds            276.8 / 224.7 / 362.3       285.3 / 291.6 / 345.9
wall seconds           150 / 128 / 211             151 / 163 / 179
=====================  ==========================  ==========================

Every figure that the testbench prints is the same to the printed digits at
every corner. The CPU seconds follow the load of the machine more than the
run count. At slow both runs made the same 11 ngspice runs, and its search
runs took 22.5 s each before and 30.0 s after. The saving is therefore given
in runs: one search run of about 28 s at tt and two of about 32 s at fast.

In these runs a search run takes 22 to 39 s, the preset run 11 to 14 s and
the chip run 25 to 32 s. The trim search at the start of the chip worker
takes five oscillator runs, 105 to 125 s, and it is now the larger part of
the chip worker, which runs beside the search worker. The divlevels
testbench was not changed. It makes one trim search and one chip run for each
temperature, and took 128.6 and 152.5 CPU s at tt, 121.5 and 126.0 at slow and
133.5 and 154.6 at fast (-40 and 125 C, design run of cb473a8), of which the
chip run is 25 to 32 s.
