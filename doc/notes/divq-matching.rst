Matching of the quadrature divider
==================================

1. Design
---------

divq is a CML master-slave divide-by-2. Each latch stacks an npn13G2 track
pair and a cross-coupled hold pair over an NMOS clock pair, and the clock is
AC-coupled from the tank. Under mismatch, any difference between the two
latches, or between the two halves of one latch, moves Q away from 90 deg
behind I. The quadrature is read at the obuf outputs, so the buffers' own
mismatch counts as well.

2. Failure
----------

Both quadrature rows (the divider at the oscillator's own amplitude, and
driven from the tank-like source at 0.28 V a side) read 3.29 deg worst of 20
fixed-seed mismatch samples at the slow corner against 2.0 deg (sample 18;
sample 20 at 2.21 deg, sample 14 at 1.96 deg). The quad testbench of the
drawn-divider configuration at slow, 20 samples, gives a phase sigma of
1.27 deg and a mean of -90.15 deg (design run of 1d6784e, schematic).

3. Sensitivities
----------------

Each device group was offset on one device at a time in a copy of the quad
deck at slow, with mismatch off and a 0.28 V tank. A gate offset was a
source in series with the gate, a length or width change stood for the
MOS length and mobility draws, and an Nx change of 10 % stood for the HBT
area draw. The group sigma comes from the kit's mismatch sections. For
sg13_lv_nmos these are 3.9 mV um and 0.5 % um over the root of the gate
area, and 2 nm of length. Each npn13G2 instance draws its area with 10 %
sigma whatever its Nx, and rppd draws 1.5 % um of sheet resistance. The
contribution is the sensitivity times the device sigma, summed in quadrature
over the devices of the group. The table below gives the groups of the
sizing of 1d6784e (design runs, schematic). Both obuf instances share one
subcircuit, so the obuf rows come from a copy placed as obuf_q alone, run on
the sizing of 16473e8, which leaves obuf unchanged.

=============================  ===========  ================  ============
Group (devices)                Sigma each   Sensitivity       Contribution
=============================  ===========  ================  ============
Clock pairs, Vt (4)            2.70 mV      0.126-0.140 /mV   0.72 deg
HBT hold pairs, area (4)       10 %         0.30 deg / 10 %   0.60 deg
Clock pairs, mobility (4)      0.35 %       0.21 deg / %      0.15 deg
Clock pairs, length (4)        2 nm         0.027 deg / nm    0.11 deg
Loads, sheet resistance (4)    0.31 %       0.11 deg / %      0.07 deg
HBT track pairs, area (4)      10 %         0.01-0.05 / 10 %  0.06 deg
obuf input pairs, area (4)     10 %         0.10 deg / 10 %   0.20 deg
obuf loads, sheet res. (4)     0.58 %       0.10 deg / %      0.11 deg
Tails, coupling and bias       kit          below 0.01 each   0.01 deg
Q dummy and div2               kit          below 0.01 each   0.01 deg
Sum in quadrature                                             0.99 deg
=============================  ===========  ================  ============

Runs with the mismatch of one model class alone (20 samples each, same
testbench started from rest) gave 0.65 deg for the MOS devices, 0.53 deg for
the HBTs, 0.13 deg for the resistors and 0.01 deg for the capacitors, and
0.90 deg for MOS and HBT together. The table gives 0.75, 0.64 and 0.13 deg
for the same classes, 15 to 20 % above the class runs for MOS and HBT, which
is about the spread of a sigma taken from 20 samples (16 %). The 1.27 deg of the full run lies above the 0.99 deg sum. Its
20 samples hold sample 18 at 3.29 deg, 3.5 times the predicted sigma.

Two findings set the redesign.

* The clock-pair offset acts through the current it steers and not through
  the crossing time of the clock. Raising the coupling ratio from 0.41 to 0.59
  (6.5 um caps) lowered the sensitivity by 9 % only, while the gate swing
  rose by 43 %. A longer clock device at the same gate area has a lower gm/I,
  so the same offset moves less current.
* The HBT area draw of the kit does not fall with Nx. Only more instances
  average it.

4. Attempts
-----------

The sizings below were screened with the sensitivity runs of section 3 at
slow with mismatch off (design runs, schematic). The clock-pair contribution
is taken from the offsets of the track devices alone, so it reads 0.68 deg
for 1d6784e against the 0.72 deg of the full group. The input capacitance is
per side, and the swing is peak-to-peak between the divq I outputs.

=====================================  ============  =========  =============
Clock pairs and coupling caps          Clock Vt      Input      divq swing
                                       contribution  cap        (pk-pk)
=====================================  ============  =========  =============
16/0.13 um, 4.5 um caps (1d6784e)      0.68 deg      20.1 fF    0.40 V
16/0.13 um, 6.5 um caps                0.62 deg      29.3 fF    0.45 V
24/0.13 um, 8 um caps                  0.55 deg      42.6 fF    0.53 V
16/0.2 um, 4.5 um caps                 0.45 deg      22.7 fF    0.38 V
12.2/0.17 um, 4.5 um caps              0.51 deg      19.8 fF    0.36 V
10.4/0.2 um, 4.5 um caps               0.41 deg      19.8 fF    0.33 V
12/0.2 um, 5.5 um caps                 0.43 deg      26.1 fF    0.37 V
8/0.26 um, 4.5 um caps                 no figure     -          0.27 V
=====================================  ============  =========  =============

At 8/0.26 um the phase never settled within either window of the
testbench. The 10.4/0.2 um clock pair keeps the gate area, and so the input
capacitance. Two sizings were then run with 20 fixed-seed mismatch samples
(quad testbench of the drawn-divider configuration, slow, 0.28 V tank,
schematic).

=========================================  ==============  ======  =========
Sizing                                     Worst of 20     Sigma   Mean
=========================================  ==============  ======  =========
1d6784e                                    3.29 deg (18)   1.27    -90.15
Clock pairs 10.4/0.2 um, replica 0.65/0.2  2.15 deg (18)   1.00    -90.13
As above, hold HBTs as two Nx=1 halves     1.33 deg (8)    0.70    -90.09
=========================================  ==============  ======  =========

The first change keeps the order of the mismatch draws, so its samples are
the same as before, and sample 18 fell from 3.29 to 2.15 deg. The second adds
four HBT instances and so draws the later samples anew. Its sigma is the
figure to compare. With the chosen sizing the sensitivities give 0.47 deg
for the clock-pair Vt, 0.38 deg for the eight hold halves, 0.21 deg for the
clock-pair length, 0.13 deg for their mobility, 0.05 deg for the loads and
0.23 deg for obuf, 0.70 deg in all (design runs of 16473e8, slow, mismatch
off, schematic).
The length draw doubled its share at 0.2 um (0.052 deg a nm).

5. Fix
------

The four clock devices go from w=16u l=0.13u to w=10.4u l=0.2u (ng=4), and
the common-mode replica from w=1u l=0.13u to w=0.65u l=0.2u, which keeps it at
the clock devices' current density. Each of the four hold-pair HBTs (xq_mh1,
xq_mh2, xq_sh1, xq_sh2) is two parallel Nx=1 instances on the same nets in
place of one Nx=2 device, so the layout carries four more HBTs. The loads,
tails, coupling caps, obuf and the Q dummy are unchanged.

6. Results
----------

The table below gives the figures of the chosen sizing (16473e8) against
those of 1d6784e (design runs, schematic; quad with mismatch off at tt and
fast, at the oscillator's own amplitude).

================================  ===================  ===================
Figure                            1d6784e              16473e8
================================  ===================  ===================
quad err_deg, tt / fast           0.005 / 0.032 deg    0.017 / 0.006 deg
input capacitance, tt / fast      18.97 / 18.03 fF     18.80 / 17.91 fF
input capacitance, slow (20)      20.05 to 20.26 fF    19.74 to 19.96 fF
divq current, tt / fast           5.87 / 7.18 mA       5.62 / 6.94 mA
mos_terminal_max_v, tt / fast     1.139 / 1.177 V      1.129 / 1.168 V
hbt_vbc_max_v, tt / fast          0.319 / 0.353 V      0.315 / 0.351 V
obuf swing, slow (20), lowest     295 mV               273 mV
divchain slow, fmax               22.75 GHz            22.375 GHz
divchain slow, Vce / Vbc          0.375 / 0.308 V      0.375 / 0.310 V
divchain slow, divq current       4.59 mA              4.34 mA
================================  ===================  ===================

The divchain testbench at tt and fast meets every row with the chosen sizing
(fmax 31.75 and 32.875 GHz, Vbc at most 0.369 V at fast, Vce at least
0.416 V at tt, design runs of 16473e8, schematic). Its largest LV terminal
pair at fast, 1.309 V, lies in tspc4. The stress testbench at fast gives
lv_peak_v 1.296 V at 125 C and 1.276 V at -40 C, set by oscillator devices.

The divq clock gates rise by about 40 mV at slow, because the longer replica
sits at a higher Vgs. The clock pairs steer less of the tail current at
0.2 um. At slow with mismatch off the divq swing falls from 0.40 to 0.33 V
peak-to-peak between the outputs and the obuf swing from 319 to 295 mV, which
is the main cost of the change. The Q dummy divided in every sample of the
20-sample and the 200-sample runs.

Note that the quad testbench at slow with mismatch off stops in its clock
common-mode preset at either sizing (the secant gain is outside 0.2 to
1.5 V/V), so the slow figures above come from the mismatch runs.

The quadrature row at the oscillator's own amplitude was run with 200
fixed-seed mismatch samples at slow (make quad200's bench, design run of
16473e8, schematic). Its first 20 samples are the row's, and the worst of
them is 1.34 deg (sample 8). The table below gives the statistics.

==============================  ==============================
Figure                          200 samples, slow
==============================  ==============================
samples with a figure           199
mean of the phase               -90.01 deg
sigma of the phase              0.75 deg
worst error                     2.63 deg (sample 81)
samples above 2.0 deg           3 (81, 47 at 2.35, 149 at 2.27)
samples above 1.7 deg           5
==============================  ==============================

Sample 158 has no figure, because the testbench stopped in its clock
common-mode preset. The clock common mode of the second div2 rose by only
1.7 mV, so the secant through the two start runs gave a gain of 0.03 V/V.
With the gain check opened in a copy of the testbench, the sample read
1.16 deg (design run). The testbench was not changed.

Three of 199 samples lie above the 2.0 deg limit, 1.5 % of the population,
and the largest sits at 3.5 sigma. The remaining groups are the clock-pair
offset, the hold halves and obuf, in that order.
