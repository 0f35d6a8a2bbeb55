Amplitude-loop noise in the jitter estimate
===========================================

1. Design
---------

The oscillator's phase noise is estimated after Hajimiri and Lee. Gamma comes
from charge kicks, and .noise at 16 instants of a held cycle gives the white
and flicker noise current of each generator into the tank. The amplitude loop
(aac) and the bias block reach the tank through vtail, which sets the tail
current of the cross-coupled pair.

2. Failure
----------

.noise gives magnitudes only. A generator whose current reaches the tank with
one sign over the cycle is handled correctly, but noise on the tail current is
steered to tp or tn by the pair and changes sign every half cycle, so its mean
against Gamma nearly cancels. Taken as magnitudes, the flicker of the detector
current sinks and the bias mirrors gave a flicker corner of 102 MHz and
-82 dBc/Hz at 1 MHz from 16 GHz. Routed instead through the measured frequency
pushing of vtail with the amplitude loop left open, it gave 6.1 ps of jitter,
because the open loop multiplies the OTA's input noise by its full gain.

3. Fix
------

Flicker from aac and bias is left out of the tank sum. It is counted as
frequency modulation: the pushing of vtail and the detector gain are read from
two runs with vtail frozen 20 mV either side of its settled value, the gain
from the detector node to the tail gate from an AC run at the held state, and
the open-loop noise at the tail gate is divided by the return difference of
the amplitude loop. The detector node (the emitter that the detectors share)
and the tail gate (the gate of the MOS below the pair's emitters) are found in
the netlist on every run, so a filter added to either block is followed. When
the gate lies inside vco, the white noise of the vco's parts is added to the
noise at the gate.

The free-running oscillator is printed as well, with the figure of merit
L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW). P is the supply power of
coil, vco, aac and bias in the oscillator deck, the divq load left out. The
table below gives the jitter testbench at tt (schematic, blocks as in the
loop figures note).

===============================  ===============
Figure                           jitter, tt
===============================  ===============
vtail pushing                    663 MHz/V
detector gain                    1.18 V/V
amplitude loop gain at 1 kHz     24.6 dB
oscillator at 1 MHz, 16.08 GHz   -91.7 dBc/Hz
tail path alone at 1 MHz         -92.5 dBc/Hz
tank and flicker at 1 MHz        -99.0 dBc/Hz
oscillator power                 8.63 mW
figure of merit                  -166.4 dBc/Hz
tail part of the rms jitter      0.14 ps
===============================  ===============

The amplitude loop's noise through the tail is still the largest part of the
free-running phase noise, and the oscillator misses its budget of
-100 dBc/Hz at 1 MHz by 8 dB. In the closed loop the pump is the larger part
(0.39 ps of 0.43 ps), because the loop takes out the oscillator's noise below
its 7 MHz bandwidth. Note that in this run the tank amplitude fell by 17 %
across the kicked runs, so the amplitude loop had not settled in the 3 ns
preset start, and the figures above come from a tank that was still moving.
