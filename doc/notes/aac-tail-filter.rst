Amplitude loop filter on vtail
==============================

1. Design
---------

After start-up the OTA output (vota) reaches vtail through xrfl (rhigh,
2.6 Mohm), and xcfl (cap_cmim, 6 pF) sits on vtail through a transmission
gate. The pole at about 10 kHz takes the amplitude loop's unity-gain offset
from 71 MHz to 0.13 MHz, so the loop no longer impresses its own noise on the
tank's frequency at 1 MHz offsets. A fast loop is still needed for the first
microseconds. The 50 ns start-up budget (DOLAC architecture, blocks table,
aac) and the trim search, whose windows of 1.024 us read amp_set from about
1 us after en until about 6.2 us after it, both need the loop that the OTA
gives alone.

A timer inside aac gives the two modes from en. A PMOS at 1/800 of the flag
mirror (xmtc) charges 1.2 pF on the node timer, and two inverters give fast
and slow. xmtr clears timer while en is low, and xmth latches it high once
slow is asserted, so the ramp crosses the inverter threshold once. The table
lists the two modes.

=============  ==========================  ===========================  ===============
mode           when                        xrfl and xcfl                loop unity
=============  ==========================  ===========================  ===============
fast           en low, and the first       xrfl bypassed (xmbn, xmbp),  71 MHz without
               10 to 24 us after en        xcfl on vtail through xrpc   the filter
slow           from then on                xrfl in series, xcfl on      0.13 MHz
                                           vtail through xmfn, xmfp
=============  ==========================  ===========================  ===============

In the fast mode xcfl follows vtail through xrpc (300 kohm, 1.8 us), so it
holds nearly the settled vtail when its switch closes. xcc stays on vtail,
where it also shunts the switch's channel noise at the carrier. xrof moved to
vota, because its current through xrfl would drop about 2 V.

The jitter testbench measures the loop in the slow mode only. In the fast mode
xrpc loads the OTA output above about 90 kHz, and the loop's unity-gain offset
there was not measured. The start-up from en and the aac testbench's trim
search run in that mode (section 5).

The timer was run on the block alone with the tank at rest (aac and bias, en
rising at 1 us, tp and tn at vcc, so that vtail sits at the OTA's ceiling of
about 1.1 V; design run of the schematic before commit bdbe8c0). The table
gives the time from en to slow and how far xcfl lagged vtail 9 us after en.

==========================  ===============  ==================
corner                      en to slow       xcfl lag at 9 us
==========================  ===============  ==================
tt, 27 C                    15.6 us          18 mV
slow corner, 125 C          24.3 us          24 mV
slow corner, -40 C          22.7 us          82 mV
fast corner, -40 C          9.9 us           6 mV
fast corner, 125 C          13.6 us          0.5 mV
==========================  ===============  ==================

The lag at the slow crossing falls with the time constant of xrpc and xcfl, so
the step on vtail when xcfl is switched in is a few mV at most, and the slow
loop takes it back in about 1 us. The mode change itself was not run with the
tank oscillating, because 10 us of the oscillator deck at its 1.25 ps step is
far longer than any bench. Every oscillator bench holds timer at 0 V in its
preset start, so it sees the loop of the trim search. The jitter testbench
presets timer high, xcfl and vtail at the settled mean of vtail and vota at
its own mean, and so runs the loop that follows start-up.

2. Failure
----------

Plan review R20 (DOLAC plan review) found the free-running oscillator's
phase noise dominated by the tail path. The jitter testbench at tt gave
-94.1 dBc/Hz at 1 MHz from 16 GHz (tail path -95.6, tank -99.5) and a figure
of merit of -168.4 dBc/Hz, against the -100 dBc/Hz budget (DOLAC
architecture, Budgets). Design run of 2d9b7ae, schematic vco and aac,
extracted divq.

3. Cause
--------

The noise at the tail gate with the loop open was 869 nV/rtHz at 1 MHz in that
run. The OTA's output mirrors xmpc and xmpu gave about 600 nV/rtHz of it,
flicker and channel noise together, the input pair about 420 nV/rtHz, the NMOS
mirrors about 370 nV/rtHz and xrsd 198 nV/rtHz. With a loop gain of 15 at
1 MHz the loop divides this by about 16, which leaves about 53 nV/rtHz on
vtail.

Inside its bandwidth the loop holds the detector node at the replica, so the
OTA's input noise, referred to the detector node, is impressed on the
amplitude. The frequency then moves by that noise times the tail pushing over
the detector gain, which is the tank's own amplitude-to-frequency conversion.
The tail device sets both the pushing and the detector gain, so a smaller
pushing at a fixed loop bandwidth gives little inside the band. Only a unity-
gain offset well below 1 MHz, or a lower input noise, helps there.

4. Attempts
-----------

Three changes were made, each measured with the jitter testbench at tt
(schematic vco and aac, extracted divq). The table lists them in the order
they were made. Attempt 3 was run first and not kept, and attempt 2 was made
on attempt 1.

=========  ==================================  ========  ========  ========  ========  ========  ======
attempt    change                              osc.      tail      tank      FOM       tail      rms
                                               dBc/Hz    dBc/Hz    dBc/Hz    dBc/Hz    part ps   ps
=========  ==================================  ========  ========  ========  ========  ========  ======
none       2d9b7ae                             -94.14    -95.63    -99.49    -168.39   0.111     0.472
3          xmpc, xmpu 8/1 um instead of        -94.59    -96.28    -99.50    -168.88   0.104     0.493
           8/0.5 um, no filter
1          filter with xcc on vota             -99.41    -112.16   -99.65    -173.58   0.014     0.443
1          filter, xcc on vtail, wire loads    -99.64    -112.35   -99.88    -173.85   0.014     0.443
           (bdbe8c0)
2          1 and xmt at 0.16 um (c567771)      -99.80    -114.14   -99.97    -173.96   0.012     0.437
=========  ==================================  ========  ========  ========  ========  ========  ======

The oscillator column is the phase noise at 1 MHz from 16 GHz and the FOM
column the figure of merit. The table below gives the loop figures of the same
runs.

=========  ==========  ==========  ==========  ==========  ============  =======
attempt    pushing     detector    loop gain   unity       phase         cpu_s
           MHz/V       gain        at 1 kHz    MHz         margin
=========  ==========  ==========  ==========  ==========  ============  =======
none       435         1.15        23.8 dB     70.8        not printed   228.3
3          459         1.15        25.5 dB     70.8        not printed   245.8
1, xcc on  389         1.15        23.6 dB     0.14        not printed   247.2
vota
1          410         1.15        23.7 dB     0.13        93.4 deg      241.5
2          327         1.06        23.2 dB     0.13        93.7 deg      243.0
=========  ==========  ==========  ==========  ==========  ============  =======

Attempt 3 raised the OTA's gain by 1.7 dB and cut the mirrors' flicker, and
the tail path fell by only 0.65 dB, because the input pair, the NMOS mirrors
and xrsd remain. The input pair was left as it is.

In attempt 1 the first run had xcc on vota. The tank part then took 11 % of
its white noise from the xcfl switch and the end of xrfl on vtail, because
nothing but the tail gate shunted vtail at the carrier. xcc on vtail took that
share to 3 %. In the filtered loop the largest generator at 1 MHz on vtail is
the channel noise of xmfp, 4.4 nV/rtHz, in series with xcfl.

The phase margin is read from the loop gain at the held state (AC run from the
detector node to the tail gate, closed with the measured detector gain). It is
93 deg, which is the margin of a single pole with this loop gain, so the
loop's other poles add almost no phase at the crossing.

In attempt 2 the longer tail device lowered the pushing by 20 % and its own
channel noise in the tank. Its threshold is lower than at 0.13 um, so vtail
settled 18 mV lower (0.782 V against 0.800 V in the kicked runs).

5. Kept design
--------------

Attempts 1 and 2 are kept. The table gives the amplitude loop rows of the aac
testbench (commit c567771, schematic vco and aac, extracted divq), with the
amplitude a side at the kept trim code at the corner, -40 C and 125 C.

========  ==========  ==========  ======  ==========  ==========  ======  =======
corner    amplitude   amplitude   flags   amp_hi      codes at    aac     cpu_s
          lowest, V   highest, V  clear   margin, V   -40, 125 C  mW
========  ==========  ==========  ======  ==========  ==========  ======  =======
tt        0.312       0.328       1       0.033       8, 12       0.526   484.3
slow      0.311       0.333       1       0.039       8, 7        0.417   417.2
fast      0.322       0.328       1       0.004       10, 12      0.705   540.3
========  ==========  ==========  ======  ==========  ==========  ======  =======

Every aac row is met at the three corners, and the codes kept at one
temperature end regulate at the other. At tt and 27 C the search kept code 9.
vtail at the kept code sat at 0.771, 0.762 and 0.782 V at tt (-40, 27 and
125 C), at up to 0.943 V at slow and 125 C, and at 0.709 to 0.713 V at fast.
The table below sets the kept design at tt against the design run of 2d9b7ae,
before the filter (same testbenches, schematic vco and aac, extracted divq).

============================  ==============  ==============
figure at tt                  2d9b7ae         c567771
============================  ==============  ==============
aac, amplitude a side         0.330 to 0.356  0.312 to 0.328
aac, codes at -40, 27, 125 C  7, 7, 9         8, 9, 12
aac, cpu_s                    465.0           484.3
aacstart, settling from en    17.7 ns         23.6 ns
aacstart, cpu_s               154.5           157.1
drift, loop active            27.0 ppm/C      31.1 ppm/C
drift, tail frozen            29.8 ppm/C      33.2 ppm/C
drift, cpu_s                  270.6           331.3
============================  ==============  ==============

A drift run of bdbe8c0, the filter alone, gave 28.8 ppm/C active and
31.1 ppm/C frozen, so the filter added 1.8 ppm/C and the longer tail device
2.3 ppm/C. Both stay under the drift row's 50 ppm/C, and the 25 ppm/C stretch
goal was missed before as well.

At fast the amp_hi margin fell from 5.7 to 3.6 mV (aac testbench, fast,
2d9b7ae against c567771). The ceiling at 125 C is 2 mV lower (1.1576 against
1.1597 V), which fits about 1 nA of leakage on vtail dropping across xrfl. Its
source was not traced. The kept codes at fast were 10, 10 and 10 before and
are 10 and 12 at -40 and 125 C now, so the testbench runs the two crossed runs
and 13 oscillator runs in all against 10 (cpu_s 270.8 against 540.3).

The trim search keeps the highest code whose amplitude lies above the amp_set
target (about 0.326 V a side at tt), so the kept amplitude falls anywhere in
one code step above it. The codes moved with the filter, since the aac run of
attempt 1 kept code 9 at 27 C as well. At code 8 the jitter testbench's
settled runs give 0.333 V a side on 2d9b7ae and 0.343 V on c567771, both above
the target, while the search's trial at code 8 read 0.325 and 0.362 V. The
trials are single runs of 7.5 ns from a fixed preset vtail (0.83 V at tt,
about 70 mV above the settled vtail now), so they are not fully settled, and
near the target the kept code follows their error. On 2d9b7ae this kept code
7, one code lower than the settled amplitudes call for. The rows
amplitude_window_low and amplitude_window_high are met either way.

The stress testbench at tt (-40 and 125 C) and the tuning testbench at tt
(commit 7767b37, whose blocks are those of c567771) met their rows. The
largest LV terminal pair was 1.273 V on a varactor, and no aac device was the
worst. The bands spanned 14.61 to 17.37 GHz with 78 % overlap, and Kvco at
band 16 was 660, 778 and 337 MHz/V at 0.35, 0.6 and 0.85 V. Neither testbench
was run on 2d9b7ae for comparison, and neither at slow or fast.

The drift testbench's cpu_s rose by 22 %, but two of its runs (-40 C, active
and frozen) took the same time on both commits when run again one after the
other (19.6 against 21.4 s and 17.6 against 17.9 s), and so did the aac
testbench's run at code 8, fast and -40 C (29 against 31 s), so most of the
rise was the load of the machine at the time.

6. Budget
---------

With the tail path at -114 dBc/Hz the tank part alone sets the oscillator's
phase noise. In the run of attempt 2 the cross-coupled pair gave 49 % of the
tank part's white noise at the carrier (base resistance and collector shot
noise), the tail device 16 %, the coil 12 %, the compensation varactors 11 %
and aac 3 %. These shares weigh each held instant by the square of the cosine
of its phase from the rising zero crossing, a stand-in for Gamma squared, and
serve as a ranking only.

The oscillator reaches -100 dBc/Hz when the tank part falls to about
-100.2 dBc/Hz, 0.2 dB below the run of attempt 2. That run is at trim 8
(0.343 V a side in its kicked runs), while the trim search keeps code 9 at
tt (0.327 V a side in the aac testbench). At the kept code the tank part is
about 0.4 dB higher, so about 0.6 dB is needed there. Either of the changes
below would give it by analysis.

* A tank amplitude about 7 % above that of the kept code, since the tank
  part falls as 20 log10 of the amplitude at fixed noise currents. This is a
  higher amp_set target (0.35 V a side, inside the 0.28 to 0.39 V window).
  The pair's shot noise grows with the tail current that gives it, so 7 to
  15 % more tail current and oscillator power are needed.
* The tail device's noise kept out of the pair at twice the carrier, which
  alone is worth about 0.7 dB. It needs a filter between the tail device and
  the emitters, which lies outside the tail lines changed here.
