Bank switch gate below vss
==========================

1. Failure
----------

An oscillator run at the fast corner (band 16, trim 8, vctrl 0.2 V, scratch
deck) showed the gate of the bit 4 switch dipping to -0.063 V while the bit
was high and the gate held low. The inverter driving that gate has its input
at vdd (1.26 V), so its NMOS and PMOS saw 1.323 V from gate to drain, over the
1.32 V limit for LV devices.

2. Cause
--------

The 0.3 um inverter that holds an off gate is several kohm at 16 GHz. The
switch's overlap and junction capacitances couple the tank's common-mode
ripple onto the gate, and nothing on the gate node holds it.

3. Fix
------

Each gate node has a cap_cmim to vss of about twice the switch's gate
capacitance (2.5 um sides for bit 0 up to 10 um for bit 4). The coupled dip
falls by about a factor of three, and the gates still settle within a few
nanoseconds of a band change.

The tuning testbench at the fast corner (trim 8, bands 0 to 24 before it
reached its time limit) read a highest bank inverter stress of 1.280 V (bit 3,
band 24) and a switch peak of 1.230 V, from the schematic.
