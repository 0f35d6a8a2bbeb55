Amplitude-loop noise on the tail
================================

1. Failure
----------

The jitter testbench's estimate of the free-running oscillator read
-83 dBc/Hz at 1 MHz from 16 GHz at tt, and most of it came through vtail. The
tail pushing was 463 MHz/V, and the amplitude loop kept its own noise inside
its bandwidth of about 70 MHz.

2. Cause
--------

The jitter testbench's method (held state at a tank zero crossing, .noise on
vtail with the loop open, divided by the return difference of the loop, and
the pushing from two frozen-tail runs) was run outside that bench on the
oscillator deck at tt, schematic, trim 8. It listed the generators on vtail at
1 MHz.

The table lists the largest of them for the old block.

==========================================  ==================
generator                                   nV/rtHz on vtail
==========================================  ==================
detector sink xmnd, flicker                 761
bias block mirror xmaac, flicker            741
aac mirror diode xmn0, flicker              708
bias block xmp0 and xmf, flicker            694, 662
the same devices, channel noise             350 to 560
all generators                              2196
==========================================  ==================

The detector and replica currents were copies of the bias block's plain mirror,
through small MOS devices. Their flicker noise reached the detector node
directly, and the OTA's gain of about 10 passed it to vtail. A current noise
common to both sinks would cancel if the peak detector and the replica moved
alike, but the held state at a tank zero crossing sees the detectors cut off,
and the replica does not.

3. Fix
------

The detector and replica emitters now return to vss through rppd (22 and
44 kohm, the same current density), so no MOS and no mirror of the bias block
carries the detector current. The OTA was rebuilt for its output range (see
the note on the amplitude set point), with a 150 fF cmim on vtail as its
dominant pole. A loop bandwidth well below 1 MHz would filter the noise at
1 MHz as well, but a class-A OTA whose bandwidth is that low slews vtail too
slowly to start the oscillator within the 50 ns budget, and the oscillator
testbenches, which run about 8 ns from a preset vtail, would no longer see a
settled loop. The noise was therefore removed at its source.

The same method gave the figures below at tt (schematic, trim 8), for the old
blocks and for an intermediate aac that already had the rppd emitter loads
but still the first OTA (a 5-transistor OTA on vdd, with a 2.4 pF cmim on
vtail) and the first tail and base bias. The final blocks have not been
estimated this way yet.

The table compares the two.

===============================  ==============  ==================
figure                           old blocks      rppd emitter loads
===============================  ==============  ==================
open-loop noise on vtail, 1 MHz  2196 nV/rtHz    191 nV/rtHz
largest generator                xmnd flicker    xrsd, 84 nV/rtHz
tail pushing                     461 MHz/V       280 MHz/V
loop gain at low offsets         21.6 dB         18.0 dB
loop unity-gain offset           71 MHz          8.9 MHz
tail part of the oscillator's    -85.0 dBc/Hz    -104.9 dBc/Hz
phase noise at 1 MHz
same, at 10 MHz                  -109.1 dBc/Hz   -129.0 dBc/Hz
===============================  ==============  ==================

The rest of the tail noise is the OTA's own channel and flicker noise and the
detector load resistor's thermal noise.

The tail pushing measured this way changes sign with temperature at a fixed
vtail (1447 MHz/V at ff and -40 C, 284 MHz/V at tt and 27 C, -319 MHz/V at ss
and 125 C, frozen runs 0.1 V apart on the way to the final tail), so the noise
of the loop weighs most at the cold end. The jitter testbench runs at tt only.
