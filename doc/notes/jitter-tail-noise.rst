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
two runs with vtail frozen 20 mV either side of its settled value, the OTA's
gain from the detector node to vtail from an AC run at the held state, and the
open-loop vtail noise is divided by the return difference of the amplitude
loop. The jitter testbench at tt read the figures below.

===============================  ===============
Figure                           jitter, tt
===============================  ===============
vtail pushing                    530 MHz/V
detector gain                    1.31 V/V
amplitude loop gain at 1 kHz     24.2 dB
oscillator at 1 MHz, 16 GHz      -77.3 dBc/Hz
part of the rms jitter           0.71 ps
===============================  ===============

The amplitude loop's own noise is then the largest part of the estimate. The
detector current sinks and the bias mirrors that feed them carry most of it,
and the oscillator misses its budget of -100 dBc/Hz at 1 MHz by 23 dB.
