Amplitude loop testbench, search with a stopped tank
====================================================

1. Failure
----------

The fault run of the OTA polarity (the patch applied to a copy of the
project, aac testbench, tt, schematic, signoff sim) took 757 CPU seconds and
16 oscillator runs of 7.5 ns. The loop drives vtail away from its set point,
so the tank stops at code 8, where each search starts. Each search still went
on to codes 4, 2 and 1, one serial run each, and every one of them found the
tank stopped at about 1 mV.

2. Cause
--------

The testbench stepped the trim code on amp_lo whether or not the tank ran.
The logic does not. It leaves S_AMP for S_TRIM only after a window in which
the fbclk count lies between 112 and 144, so with a stopped tank it times out
to S_NO_CLOCK and never steps the code.

3. Fix
------

A state whose amplitude is at or below DEAD (0.05 V a side) now ends the
search at that code, as it already ended the retune of that code. Its dead
amplitude is the figure the rows read, so amplitude_window_low still fails
under the fault. The unpatched testbench never takes this branch, because the
lowest amplitude of a searched state is 0.288 V (slow, -40 C). Its decks,
runs and figures are the same as before.

The table lists the fault runs before and after the change (schematic,
signoff sim). Every one of them misses amplitude_window_low.

======  ===================  ===================  ======================
corner  runs, before/after   CPU, before/after    amplitude_min_v, after
======  ===================  ===================  ======================
tt      16 / 7               757 s / 361 s        0.00077 V
slow    12 / 6               571 s / 282 s        0.00081 V
fast    11 / 5               549 s / 282 s        0.00079 V
======  ===================  ===================  ======================

The before figures at slow and fast are those of the fault run in the
sign-off run of 653d0ae, made with the default solver while the machine was
shared. The testbench, blocks and oscillator deck are the same there.

4. Presets of vtail
-------------------

Five searched states are run a second time, because vtail moves by more than
RETUNE (3 mV) between the first and last sample of the timed window. Each
was run once more from a preset equal to the settled mean of vtail from the
sign-off run of 42dfaea (schematic, single oscillator runs). The table lists
that movement from the old preset, from the settled preset and in the old
second run.

======  ======  ==============  ================  ==================
corner  temp    old preset      settled preset    old second run
======  ======  ==============  ================  ==================
tt      27 C    +16.3 mV        +3.6 mV           +3.9 mV
tt      -40 C   +8.9 mV         +15.6 mV          +14.8 mV
slow    -40 C   +14.2 mV        +4.4 mV           +4.6 mV
fast    -40 C   -8.0 mV         -6.3 mV           -6.3 mV
fast    125 C   -10.2 mV        -7.1 mV           -7.1 mV
======  ======  ==============  ================  ==================

Every state would still be run twice. Near the settled value the movement
no longer depends on the preset. It is set by the ring of the loop after the
kick (whole-cycle means of vtail still move 5 to 20 mV over the window) and by
13 to 16 mV peak to peak of ripple at twice the tank frequency. The presets
therefore stay one a corner, and the retune rule is unchanged.
