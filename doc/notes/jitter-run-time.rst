Jitter testbench run time and preset start
==========================================

1. Design
---------

The jitter testbench (``benches/jitter.py``) runs at tt alone. Most of its
CPU time goes to oscillator transients: the Kvco run, three impulse
sensitivity runs (unkicked, full and half charge) at 100 points a cycle with
reltol=1e-5, two runs with vtail frozen 20 mV either side of its settled value,
and the divider chain. The .noise runs at held states take a few seconds in
all.

2. Failure
----------

In the sign-off run of 33613af the testbench took 9.2 CPU minutes, against
6 minutes allowed for it in a CI run of 45 minutes on 8 cores. Its run at tt
on the schematic with vcf in cp (tree as of this change, before it) took
636.6 s, and the table below lists its largest runs.

======================  =======  =============================================
Run                     CPU (s)  Length
======================  =======  =============================================
kick runs, three        about    10.1, 9.4 and 5.5 ns, each from rest with a
                        330      3 ns settle before the first of 20 kicks
chain, two attempts     about    6 ns each, the first drive 7 % short
                        75
tail runs, two          about    7.5 ns each, from rest
                        70
Kvco run                about    10.5 ns from rest
                        55
pfd and pump            about    12 ns at a 2 ps step
                        30
======================  =======  =============================================

The kick runs also measured a tank that was still settling. The amplitude
fell by 17 % over the unkicked run (amplitude_drift_pct -17.0), so Gamma, the
tank amplitude (0.782 V) and the held instants of the tank noise came from a
state about 17 % above the settled amplitude.

3. Fix
------

The Kvco run now comes first. It is the same run from rest as before, so
Kvco is unchanged and equal to the spur testbench's. The mean of its states
at 0.55 and 0.65 V seeds a 1.9 ns anchor run at 0.6 V, and the last three
0.3 ns windows of that run are extrapolated to the preset state, as in the
tuning testbench (``oscillator.settled``). The kick runs start from that
state with a tank kick sized to its amplitude, and the first kick falls 1 ns
after the start instead of 3 ns. A seed without the anchor run left the
amplitude falling by 6 % over 3 ns, because the tail gate took its start-up
step of about 13 mV.

The other changes are listed below.

* The unkicked run must now hold the tank amplitude within 5 % from its first
  to its last four cycles, or the testbench stops. It held -0.6 %.
* 16 kicks 5.0625 cycles apart replace 20 kicks 5.05 cycles apart. The six
  harmonic fit still has 16 points spaced 22.5 deg apart. The half-charge run
  that checks linearity kicks 4 times instead of 8.
* A 1.25 ns probe run of the chain sets the drive, since the tank-like
  source settles within 1 ns (swing within 0.2 % of its final value at tt).
  The full run must then meet the oscillator's peak within 5 %, or the
  testbench stops.
* The pfd and pump run takes a largest step of 10 ps. Its widths and delay
  come from interpolated crossings (pfd_delay_ps 176.15 and 176.09 ps,
  pump_on_pct 10.569 and 10.566 %).

The tail runs stay as they were, from rest, because the pushing that they
read is not settled in either form. From rest, the difference of the two
runs falls from 841 to 654 MHz/V between 0.5 and 7 ns. Started from a preset
state it read 1140 to 1008 MHz/V over 0.5 to 3 ns (scratch run at tt).
The slow part is the compensation varactor node (xvco.vtc), whose charge
follows the amplitude with a time constant of about 40 ns, so the pushing
depends on the offset frequency. This is left open.

4. Figures before and after
---------------------------

The table below compares the testbench before and after the change at tt on
the schematic (``signoff sim``), both with vcf in cp, each run while other
simulations loaded the machine (load 8 to 10 on 8 cores). Every figure is an
estimate from impulse-sensitivity runs and .noise at held states.

=========================  ==========  ==========
Figure                     before      after
=========================  ==========  ==========
rms_ps                     0.488       0.476
amplitude_drift_pct        -17.0       -0.58
tank_amplitude_v           0.782       0.655
vco_f_ghz                  16.076      16.005
isf_rms                    1.018       0.852
isf_mean                   0.050       0.039
isf_linearity_pct          3.7         1.1
tail_pushing_mhz_per_v     663         497
vco_pn_1mhz_dbc            -91.66      -93.49
part_tail_ps               0.162       0.122
part_tank_ps               0.090       0.089
part_pump_ps               0.442       0.442
edge_divq_fs               18.0        21.0
kvco_mhz_per_v             893.7       893.7
loop_bw_mhz                5.44        5.44
CPU (s)                    636.6       428.5
=========================  ==========  ==========

The oscillator figures move because the state is now the settled one. Gamma
falls with the amplitude, the frequency is 71 MHz lower (the from-rest run
still carried the start-up charge on xvco.vtc), and the divq edge jitter rises
because the chain is driven at the lower settled swing. The tail runs are
centred on the mean vtail of the unkicked run, which moved from 0.782 to
0.793 V, and the pushing they read fell by a quarter with it. With the same
preset, 16 kicks gave an rms Gamma 2.3 % below that of 20 kicks (0.852 against
0.873), within the 2.5 to 5 % by which the full and half-charge kicks differ.
The pump, which is most of the jitter, does not move. A run with 8
half-charge kicks gave the same figures with isf_linearity_pct 2.5 in 408.7 s.
