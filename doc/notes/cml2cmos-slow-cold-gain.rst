Gain of cml2cmos at the slow corners
====================================

1. Design
---------

cml2cmos turns the 2 GHz output of the second div2 into a 1.2 V clock for
tspc4. The div2 outputs sit near vcc and swing about 0.2 to 0.35 V per side,
so both inputs are AC-coupled by cap_cmim. A mirror-loaded NMOS pair with a
200 uA tail from vb_cml drives a second coupling capacitor, an inverter held at
its own trip point by a 21 kohm feedback resistor, a restoring inverter and the
output driver.

2. Failure
----------

The first version had no amplifier. Each input was coupled straight into a
self-biased inverter, followed by cross-coupled keepers and two inverters. In a
scratch testbench with a 2 GHz CML-like source of 0.15 V per side through
300 ohm, it gave a 49.4 % duty cycle at tt but 40 % at the slow corner. At slow
process and -40 C with vdd 1.14 V, its output never crossed vdd/2.

A resistor-loaded CML preamplifier in front of the same inverters did not cure
it. The inverter input then swung 0.4 V peak-to-peak, but the inverter output
swung less, so the clock again never crossed vdd/2 at slow process and -40 C.
At that corner the trip point lies only a few tens of millivolts above the
NMOS and PMOS thresholds, so the inverter has less than unity gain at 2 GHz.

The mirror-loaded amplifier with a 150 uA tail and a 0.6/1.2 um self-biased
inverter passed the scratch testbench at every corner. In the divchain
testbench at the slow corner, the real div2 output carries a notch in the
middle of each half cycle. The amplifier output then swung only 0.23 to
0.85 V, the inverter gave no gain, and the duty cycle fell to 45.9 %. At
17.5 GHz the converter output took 4 ns to reach full swing, so tspc4 missed
clock edges and the chain failed to divide by 32 within the run.

3. Fix
------

The tail carries 200 uA and the self-biased inverter is doubled to 1.2/2.4 um.
In the divchain testbench at the slow corner the inverter output now swings
0.08 to 1.04 V, the duty cycle is 50.2 %, the clock reaches full swing within
0.5 ns and the chain divides by 32 at 17.5 GHz.
