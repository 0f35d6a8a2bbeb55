Spur testbench run time
=======================

1. Design
---------

The spur testbench (``benches/spur.py``) runs the pfd, cp, lpf and bias
blocks with bench clocks at 500 MHz. It feeds rows ref_spur, hold_error,
pfd_overlap, pump_range_low and pump_range_high, and with ``--range`` the
pump testbench feeds pump_current_flat. Its runs are listed below.

==============  ============================================================
Run             Use
==============  ============================================================
range           DC sweep of two pumps (pump range rows, printed currents)
capacitance     AC current of the idle pump at vctrl (printed)
offset0, 1      pump at fb skews of -5 and +5 ps, 10 cycles: zero-charge
                skew, Icp and the up and dn overlap
insertion       delay of the fb inverters
lock            pump and filter at the zero-charge skew: ripple
held, hold      vctrl in hold with fb 2 % slow, 40 ns
osc_b16_t08     oscillator at band 16, vctrl 0.55 and 0.65 V: Kvco
==============  ============================================================

2. Failure
----------

In the sign-off run of 33613af the testbench took 7.7, 8.7 and 8.4 CPU minutes
at tt, slow and fast, against 4 minutes allowed for it in a CI run of
45 minutes on 8 cores.

3. Cause
--------

Every transient held its time step at 2 ps, so a 2 ns cycle took 1000 steps
although the pump switches for under 300 ps of it. The step could not be
freed, because the overlap was read by counting samples at which up and dn
were both high, and at a 10 ps step that count fell from 198 to 190 ps at tt.
The offset runs also carried pumps at vctrl 0.35 and 0.85 V, which no row
reads, and the lock run lasted 20 cycles.

4. Fix
------

The overlap is now the time at which both pulses exceed vdd/2 with straight
lines between samples (``measure.time_both_above``). It reads 198.4, 198.4 and
198.2 ps from the same offset run at steps of 2, 5 and 10 ps. Scratch runs
of single decks gave the errors below against a 2 ps step (schematic, cp
without the amplifier input filter).

====================================  ==========  ==========
Figure                                5 ps step   10 ps step
====================================  ==========  ==========
pump charge a cycle, tt               +0.013 fC   +0.05 fC
pump charge a cycle, fast, -5 ps      +0.011 fC   +0.08 fC
lock ripple, tt, same skew            -0.2 %      -0.9 %
lock ripple, fast, same skew          -0.3 %
hold error, tt                        -0.2 uV     -0.3 uV
====================================  ==========  ==========

At fast the 10 ps error differed between the two skews (+0.08 and +0.02 fC),
which moved the offset by 4 ps and the spur by 1.4 dB. The offset, insertion
and lock runs therefore take a largest step of 5 ps and the hold run 10 ps.

The offset runs carry the pump at 0.6 V alone, where the lock run works.
``spur.py --offsets`` adds 0.35 and 0.85 V as before. The lock run lasts
12 cycles, and the ripple is read over the last 6. The testbench stops when
the ripple over their first and second halves differs by more than 5 %. With
the amplifier input filter in cp (xrcf, xccf, node vcf) the halves agreed
within 0.3 % at tt and 0.5 % at slow. Without it, the pump's ringing moved
them by 8 % at slow, and the testbench stopped. The runs other than lock are
spread over two worker processes (``dolac.spice.pool``), the oscillator run
first. The pump testbench is unchanged.

5. Figures before and after
---------------------------

The table below compares the testbench before and after the change (schematic,
each pair on the same netlist). The tt pair has vcf in cp, and the fast pair
uses the netlist of the reruns on the 5.5 um pump, without vcf. The runs
shared the machine with other simulations (load 8 to 10 on 8 cores), and the
after run at tt is ``signoff sim`` with two workers.

==================  ==========  ==========  ==========  ==========
Figure              tt before   tt after    fast        fast
                                            before      after
==================  ==========  ==========  ==========  ==========
ref_dbc             -54.95      -54.93      -58.12      -58.10
ripple_mv           2.002       2.007       1.639       1.642
offset_ps_060       8.60        8.46        8.52        8.45
icp_ua_060          95.67       95.56       111.52      111.29
overlap_ps          198.02      198.09      160.02      159.83
hold_error_mv       0.585       0.584       2.742       2.743
CPU (s)             526.5       124.9       497.7       146.6
==================  ==========  ==========  ==========  ==========

Every figure moves by less than 0.2 ps or 0.5 %, and the spur by 0.02 dB.
At slow with vcf the testbench gave ref_dbc -55.43, hold_error_mv 3.46 and
overlap_ps 238.6 in 142.0 s. The Kvco run is unchanged and is now the larger
part of the CPU time (50 to 75 s).
