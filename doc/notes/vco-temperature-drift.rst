Oscillator drift over temperature
=================================

1. Failure
----------

The first complete oscillator (band 16, vctrl 0.6 V, trim 8, tt) drifted by
151.6 ppm/C with the amplitude loop active and 152.9 ppm/C with the tail
frozen at its 27 C value, against the specification's 50 ppm/C. The frequency
fell from 16.14 GHz at -40 C to 15.74 GHz at 125 C.

2. Cause
--------

Heating one part at a time to 125 C in an otherwise 27 C run of the same deck
gave the share of each part in the 264 MHz fall from 27 to 125 C.

The table lists the shares.

======================================  ===========
part heated                             shift, MHz
======================================  ===========
coil series resistance (tc1 3.9e-3/C)   -136
varactor pair                           -34
varactor bias diode in the bias block   -22
core pair                               -14
band switches                           -7
======================================  ===========

The rest comes from the divider load and the detectors. The coil's loss
lowers the frequency of the cross-coupled pair by more than the series-R term
of the bare tank. Amplitude moves the frequency by only about 0.3 MHz/mV in
this core, so holding the amplitude constant, which stabilises the CMOS cores
of "A Temperature Stabilised CMOS VCO Based on Amplitude Control" (sections 2.7
and 3.7), does not by itself hold the frequency here. The frozen and active
sweeps differ by under 2 ppm/C.

3. Fix
------

A compensation varactor pair was added beside the tuning pair, as in "A 10 GHz
Frequency-Drift Temperature Compensated LC VCO with Fast-Settling Low-Noise
Voltage Regulator in 0.13 um CMOS" (section II). Its gates share vbvar and its
channel is at vtc, made in the vco block from (vbvar - Vbe) of an npn13G2 with
a PMOS mirror and a resistor divider, so vtc rises about 2 mV/C. The
capacitance of the pair then falls as the temperature rises. The pair is twice
the tuning pair, and vtc was lowered to about 0.57 V at 27 C so that the hot
end stays on the steep part of its C-V curve. Three-temperature checks at tt
gave 59, 51, 44 and 36 ppm/C as vtc was lowered in steps of about 20 mV.

The drift testbench on the final blocks (seven temperatures, trim 8 from the
TRIM search at every corner) gave the figures below, from the schematic.

=========  ===============  ===============
corner     active, ppm/C    frozen, ppm/C
=========  ===============  ===============
tt         35.0             38.3
slow       43.3             46.1
fast       30.1             29.9
=========  ===============  ===============

Every corner is within the 50 ppm/C limit. The stretch goal of 25 ppm/C is
not met. The compensation is weakest above 85 C, where the frequency falls
fastest.
