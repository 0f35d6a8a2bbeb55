Amplitude loop testbench run time
=================================

1. Failure
----------

The aac testbench took 11.3, 10.0 and 13.3 CPU minutes at tt, slow and fast
in the sign-off run of 33613af (schematic). The same testbench is also the
fault run of the OTA polarity, which repeats it at every corner, so its time
counts twice in every CI run.

2. Cause
--------

One run of 52 ns timed the settling of the tank from en (settle_ns). At about
6 CPU seconds a simulated ns under the load of a CI run, that run alone took
about 5 CPU minutes. No row reads settle_ns. At the slow and fast corners the
corner's own temperature (125 C and -40 C) is also an end of the range, and
the TRIM search there was made twice.

3. Fix
------

The settling run is now made only by ``aac.py --start``, which prints
settle_ns and nothing else. The testbench without the option runs every
operating point that the rows and the design review ask for, as before: the
TRIM search at the corner, -40 and 125 C, trim 0 and 15 at the corner, the
codes carried to the other temperature end when they differ, and the DC runs
of the ceiling and the flag thresholds. A temperature that is both the
corner's and an end is searched once. The runs, their timing and the retune
rule are unchanged and deterministic, so every figure is the one the previous
testbench gave.

The table compares the testbench with the sign-off run of 33613af
(schematic, signoff sim, other simulations sharing the machine). At slow the
figures with the search made once are those of the run with two searches,
digit for digit.

======  ==================  ==================  ====================
corner  sign-off run, CPU   aac, CPU            oscillator runs
======  ==================  ==================  ====================
tt      11.3 min            6.4 min             8 of 7.5 ns
slow    10.0 min            5.1 min             5 of 7.5 ns
fast    13.3 min            4.5 min             6 of 7.5 ns
======  ==================  ==================  ====================

The fault run of the OTA polarity (the patch applied to a copy of the
project, tt) still misses amplitude_window_low, with 0.0004 V. The loop pulls
vtail down to 0.07 to 0.14 V and the tank stops at code 8, where each search
starts, and at code 1, where it ends. That run took 12.8 CPU minutes, because
each search visits four codes.

4. Timing of the oscillator runs
--------------------------------

The target of 4 CPU minutes a corner is not met. Every run starts from rest
with a 2 mA kick and vtail preset, and is timed over 5.7 to 7.5 ns. The
amplitude loop rings with a period of about 8 ns after such a start, so the
window falls in the ring. The retune rule (vtail moving more than 3 mV over
the window) compares two single samples, while vtail carries 13 to 19 mV peak
to peak of ripple at the tank's harmonics, so whether a point is run a second
time depends on the phase of the ripple. At tt the whole-cycle mean of vtail
still moved 6 to 10 mV over the window of the second runs.

Two other timings were run (schematic, signoff sim). The table lists the
amplitude a side at trim 8 at -40 C, the corner and 125 C.

======  ==================  ==================  ==================
corner  testbench           10 ns runs          preset start
======  ==================  ==================  ==================
tt      0.320 to 0.343 V    0.324 to 0.328 V    0.320 to 0.325 V
slow    0.289 to 0.314 V    0.299 to 0.301 V    0.286 to 0.292 V
fast    0.362 to 0.377 V    not run             0.355 to 0.357 V
======  ==================  ==================  ==================

The CPU time of the same runs is listed below.

======  ==================  ==================  ==================
corner  testbench           10 ns runs          preset start
======  ==================  ==================  ==================
tt      6.4 min             8.2 min             4.0 min
slow    5.1 min             6.3 min             3.1 min
fast    4.5 min             not run             4.3 min
======  ==================  ==================  ==================

The 10 ns runs end their window where the ring has decayed, and their vtail
means moved by at most 4 mV over it. The testbench therefore reads up to
14 mV away from the settled amplitude. The preset start (vtail 12 mV short of
its settled mean, the detector node at its mean and the tank kicked to its
settled amplitude, from a table of the points that the testbench visits)
needs no retune. It reads low, though, by about 4 mV at tt and 13 mV at slow
against the 10 ns runs (trim 15 at slow 0.184 against 0.216 V), because the
varactor bias nodes, which it leaves at rest, jump as the tank starts and pull
the loop for several ns. A preset start also needs those nodes from an
earlier run, as the tuning testbench presets them, before it can replace the
present timing.

The runs at trim 0 and 15 were later dropped, when the TRIM search became a
successive approximation that visits four or five codes at each temperature.
Its visits at the corner give the amplitude against trim, and the note on the
trim decision gives the testbench's CPU time since.
