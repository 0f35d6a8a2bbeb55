Clock swing of the divq Q dummy
===============================

1. Design
---------

divq is a CML master-slave divide-by-2 clocked from the tank through
coupling caps. The master drives I (ip, in) and the slave drives Q (qp, qn)
through load resistors of rppd. Q drives a copy of div2, the Q dummy, so that
both outputs carry the same load as I, which drives the 8 GHz div2.

2. Failure
----------

In the fixed-seed mismatch run of the quad testbench at the slow corner
(schematic, 20 samples, signoff sim, 150 ohm loads), the Q dummy of sample 16
ran free at 5.3 GHz to the end of the run while the 8 GHz div2 on I divided,
and the testbench stopped. Sample 2 showed the same free-running state from
an earlier start of the testbench.

3. Cause
--------

divq gave 0.29 V peak-to-peak between its outputs at 8 GHz at slow, and the
clock of the Q dummy swung 0.22 V between its gates behind its coupling caps.
That leaves too little margin to pull a latch of the dummy out of a free
oscillation once it has started.

4. Fix
------

The four divq loads (xrl_mp, xrl_mn, xrl_sp, xrl_sn) go from 150 to 180 ohm
(rppd w=6u l=3.9u in place of l=3.2u). In a run of sample 16 at slow with that
change alone, the divq output swing rose from 0.29 to 0.34 V peak-to-peak, the
dummy clock from 0.22 to 0.26 V, and the dummy divided by 2 from the start.

5. Results
----------

The runs below are signoff sim on the schematic, with other simulations
sharing the machine. The column before holds the figures of the runs named
in the notes on the start of the quad testbench and on the run time of the
divchain testbench (150 ohm loads). The divchain runs after the change also
carry the new start of its fmax searches, so their fmax figures hold both
changes. Each divchain cell gives tt, slow and fast in that order.

=================================  =======================  =======================
Figure                             150 ohm                  180 ohm
=================================  =======================  =======================
quad, slow, 20 samples measured    19                       20
quad, slow, Q dummy free-running   sample 16                none
quad, slow, worst error            2.95 deg (6)             2.89 deg (6)
quad, slow, samples above 2.0 deg  3, 6, 17                 3 (2.38), 6, 17 (2.15)
quad, slow, sigma of the phase     1.19 deg                 1.16 deg
divchain hbt_vce_min_v             0.266 / 0.313 / 0.207    0.270 / 0.309 / 0.211
divchain hbt_vbc_max_v             0.491 / 0.374 / 0.600    0.487 / 0.374 / 0.594
divchain lv_peak_v                 1.330 / 1.191 / 1.381    1.329 / 1.192 / 1.381
divchain duty_pct                  50.0 / 47.7 / 50.3       49.9 / 48.2 / 50.2
divchain fmax_ghz                  29.5 / 18.625 / 40       31.375 / 20.875 / 40
tuning, slow, band_low             14.09 GHz                14.089 GHz
tuning, slow, band_high            16.82 GHz                16.820 GHz
tuning, slow, band_overlap         72.3 %                   72.24 %
=================================  =======================  =======================

The Q dummy divided in every sample, and no sample of the quad run needed its
second, later window. The quadrature row stays missed by the same three
samples. divider_vce and divider_vbc stay missed at tt and fast, and both
figures improve there by 4 to 6 mV. At slow the Vce falls by 4 mV
to 0.309 V, 9 mV above its 0.3 V limit. The tuning figures at slow moved by
less than 0.1 %. The divlevels runs at -40 and 125 C were not made with the
change.
