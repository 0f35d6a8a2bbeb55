Amplitude set-point trim decision
=================================

1. Failure
----------

The TRIM state moved the code only while amp_lo or amp_hi was set, and at
code 8 neither flag was set at any corner. vtail sat at 0.72 to 0.93 V over
all sixteen codes, against flags at about 0.6 and 1.0 V. The search therefore
left at code 8 after one window everywhere, and the tank kept its process
spread of 0.289 V a side (slow, -40 C) to 0.377 V (fast), as listed in the
DOLAC plan review, section 5, R24. Its steps of 4, 2 and 1 from code 8 could
never reach code 0, and no cocotb case stepped the trim.

2. Cause
--------

amp_lo and amp_hi watch vtail near the ends of the OTA's range, so they tell
only that the loop has run out of tail current, never where the amplitude
lies. The set point itself moves with process for three reasons. Voff is a
ratio of vbd, which holds two thirds of vcc and one third of a Vbe, so it
follows the vcc corner (1.425 to 1.575 V). The detector sees the tank through
25 fF against its own base, whose capacitance follows the HBT corner. The
detector also reads below the peak at 16 GHz by an amount that the HBT corner
sets. A second detector built like the first would share every one of these
errors.

3. Design
---------

amp_set is a new 1.2 V logic output of the aac block. It is high while the
tank amplitude lies above a target of about 0.33 V a side.

3.1 Sensing
~~~~~~~~~~~

A second pair of npn13G2 (Nx=1) has its bases on tp and tn and a common
emitter node se with a 0.2 pF hold capacitor and a 20 uA sink. It is
DC-coupled, so no capacitive divider and no bias resistor lies between the
tank and se, which sits one Vbe below the single-ended peak. The reference is
three diode-connected npn13G2 (Nx=8) from vcc, with their own 20 uA sink. A
divider takes 0.198 of td from vcc and 0.802 from the diode node, and an equal
divider halves se, so vcc cancels. At the switching point the single-ended
peak equals 0.198 Vbe plus V_T ln of the density ratio plus the detector's
rectification offset. The Vbe term falls with temperature and the other two
rise, and the diode count was chosen to cancel them. The target is then set by
current and resistor ratios alone. The dividers are rppd of 25 kohm units,
because rhigh units of 100 and 250 kohm left sd 1 to 10 ns behind se.

The single-ended peak is about 0.82 of the amplitude a side in the oscillator,
because the tank's common mode dips by 0.19 to 0.26 V at twice the tank
frequency. The ratio moves from 0.81 at -40 C to 0.83 at 125 C (oscillator
runs of attempt 5 in section 4, tt, schematic), which the diode count also
absorbs.

3.2 Comparator
~~~~~~~~~~~~~~

A PMOS pair runs from vcc, like the OTA's, because sd and td sit at 0.42 to
0.62 V. Its NMOS mirror drives a second stage whose NMOS copies the load diode
at half the tail current, so the comparator switches where its two load nodes
are equal. Two minimum inverters give amp_set. The aac block now draws 0.55,
0.42 and 0.70 mW at tt, slow and fast (aac testbench, schematic, runs listed
in section 5).

3.3 Search
~~~~~~~~~~

The logic, the edge model and the aac testbench run the same successive
approximation. Code 8 is tried first, then each lower bit is set in turn and
kept while amp_set reads high at the end of the window. Code 0 gets a window
of its own when no bit is kept. trim_miss is set when code 15 still reads high
or code 0 still reads low. The kept code is the highest whose amplitude lies
above the target, so the kept amplitude lies up to one code (14 to 24 mV a
side) above it.

The testbench reads amp_set at the end of each 7.5 ns run, and the comparator
starts each run from rest. In design runs with a sine drive it switched within
5.5 ns for 2.3 mV at its inputs (about 5 mV of amplitude) and had not switched
after 7.5 ns for 0.9 mV. Near the target the testbench may therefore keep one
code lower than the logic, whose windows last 1 us.

4. Attempts
-----------

Every attempt below was a design run of the aac block alone, driven by a
16 GHz sine on tp and tn around vcc, unless an oscillator run is named.

1. An NMOS pair with PMOS loads on vdd, comparing se with a reference 0.74
   of a Vbe below vcc, switched only at -40 C. Its inputs sat at 0.9 to
   1.24 V, which left the pair's drains in triode at 27 and 125 C. Both
   inputs are now halved and the pair is a PMOS pair from vcc.
2. Halving dividers of rhigh in 250 kohm units moved the apparent target
   from 0.33 to 0.44 V in a 40 ns amplitude ramp, because sd lagged se by
   about 10 ns. 100 kohm units still lagged by 1 to 2 ns. The dividers are
   now rppd in 25 kohm units.
3. A symmetrical output stage, as in the OTA, left a static offset of 0.9 mV
   (fast) to 5.7 mV (slow) at the inputs, 2 to 11 mV of amplitude, because its
   output rested away from the inverter's threshold. The second stage now
   copies the load diode, and the offset is 0.1 to 1.5 mV over the corners and
   -40 to 125 C (DC sweep of the forced inputs).
4. One diode of Nx=16 as the reference stopped the oscillator run at tt,
   code 8 (timestep too small at 4.8 ns, once the comparator switched), with
   and without KLU. Nx=8 devices run.
5. With the target set in the sine runs (0.325 V), the first oscillator runs
   at tt kept code 3 at 27 C, with amp_set switching between 0.380 and
   0.393 V a side. The single-ended peak there is 0.83 of the amplitude (see
   3.1). The vcc share was lowered from 0.285 to 0.231 and the diodes from two
   of Nx=8 to one.
6. That block kept codes whose amplitude fell with temperature at every
   corner, 0.347 to 0.355 V at -40 C and 0.312 to 0.317 V at 125 C (aac
   testbench, schematic, runs build/trim/v2/aac-tt, aac-slow and aac-fast).
   The spread over process at one temperature was under 8 mV. Three diodes
   and a vcc share of 0.198 flattened it.

5. Results
----------

The table gives the tank amplitude a side at the kept code, against the
amplitude at code 8 that the trim of the plan review kept everywhere. The
kept codes are in parentheses (aac testbench, schematic, signoff sim, runs
build/trim/aac-tt, aac-slow and aac-fast). The code-8 figures at tt come from
the same testbench on the blocks before this change (run
build/trim/base-aac-tt), and those at slow and fast from the note on the
amplitude set point.

======  ===================  ===================  ===================
corner  -40 C                27 C                 125 C
======  ===================  ===================  ===================
tt      0.355 V (7)          0.338 V (7)          0.329 V (9)
slow    0.334 V (5)          not run              0.328 V (7)
fast    0.334 V (10)         not run              0.333 V (10)
======  ===================  ===================  ===================

The same testbench at code 8 gave the figures below.

======  ===================  ===================  ===================
corner  -40 C                27 C                 125 C
======  ===================  ===================  ===================
tt      0.337 V              0.320 V              0.347 V
slow    0.289 V              not run              0.314 V
fast    0.377 V              not run              0.362 V
======  ===================  ===================  ===================

The kept amplitude now lies within 0.328 to 0.355 V a side, against 0.289 to
0.377 V at code 8. The spread over process at one temperature is 21 mV at
-40 C and 5 mV at 125 C. Every row of the aac testbench is met at the three
corners. The table lists the rows that moved.

======  ===========  ==========  ==========  =================  ==========
corner  amplitude,   detector    replica     amp_hi below       aac power
        min and max  emitter     emitter     ceiling
======  ===========  ==========  ==========  =================  ==========
tt      0.329 0.355  0.308 V     0.340 V     0.034 V            0.55 mW
slow    0.328 0.334  0.249 V     0.294 V     0.038 V            0.42 mW
fast    0.333 0.334  0.397 V     0.406 V     0.006 V            0.70 mW
======  ===========  ==========  ==========  =================  ==========

The fault run of the OTA polarity (the patch applied to a copy of the
project, aac testbench, tt, schematic) still misses amplitude_window_low, with
0.0008 V, in 182 CPU seconds. The stress testbench at fast and 125 C, where vcc
is highest and the new detector's emitter sits highest, gave an LV peak of
1.296 V, set by the varactor as before (schematic, run build/trim/stress-fast).

The new detector's bases add capacitance to the tank. At tt, 27 C and code 8
the tank runs at 15.995 GHz against 16.058 GHz before (aac testbench runs
above). At slow, the tuning testbench gave band_low 14.03 GHz, band_high
16.74 GHz and band_overlap 72.4 %, and the drift testbench 41.7 ppm/C with the
loop active and 41.9 ppm/C with the tail frozen (schematic, runs
build/trim/tuning-slow and drift-slow), against 14.09 GHz, 16.82 GHz, 72.2 %
and 41.6 ppm/C in the sign-off run listed in the design review. Neither was
run at tt or fast.

No search ended in trim_miss, and the codes kept at -40 C and at 125 C keep
both flags clear at the other end at every corner (trim_cold_to_hot and
trim_hot_to_cold).

The model bench at tt (schematic, run build/trim/model-tt) measures the
amplitude at codes 0 and 15 (0.447 and 0.209 V) and the amplitude at which the
comparator's inputs meet (0.316 V). The edge model interpolates the amplitude
linearly between the two codes, so its cold start keeps code 8 where the aac
testbench keeps code 7. The cold start now takes 38.9 us against 35.8 us,
because the search takes four windows where it took one.

Three cocotb cases shift the model's amplitude table so that the search steps
up from code 8 to code 12, down to code 3, and to code 0 with trim_miss, and
check the sign of every step against amp_set. The logic bench passed its 21
cases with fits that carry the new keys, written by hand from the oscillator
runs above, because the committed fits predate them (cpu_s 237). With the trial
bit kept on amp_set low in place of high, on a copy of the logic, the three
cases fail.

6. Cost
-------

The aac testbench now visits four or five codes at each temperature where it
visited one.

The table lists the CPU seconds that it prints (cpu_s, signoff sim on this
machine with other simulations sharing it).

======  ==================  ==================
corner  before              after
======  ==================  ==================
tt      202 s               541 s
slow    not run             400 s
fast    not run             292 s
======  ==================  ==================

The sign-off run listed in the design review gave 5.7, 4.0 and 5.3 CPU
minutes before, under the load of a full CI run.

The tuning, drift, stress, model, loop and jitter testbenches still run at
code 8, one or two codes from the code kept at the corner (7 at tt, 7 at slow
and 10 at fast). The stress testbench also keeps its own search on the range
flags, which ends at code 8. Running them at the
kept code would need that code at each corner, either from a search in each
testbench (about 2.5 CPU minutes a corner each, about 45 CPU minutes in all)
or from a table of codes by corner, which costs nothing but must be redone
whenever the blocks change.
