Phase window flag in pwin
=========================

1. Design
---------

pwin reads up and dn of pfd and drives phase_wide, the input of the logic's
lock judgement. Its output wide is high for a reference cycle in which the
later of the ref and fb edges came more than the window after the earlier
one. The window must lie well above the static phase offset and the lock
jitter and below half of the 2 ns reference period at every corner and from
-40 to 125 C.

Each of up and dn enters through a minimum inverter, so the detector's
outputs carry under 1 fF more than the pump. The rising edge of up or dn
(node any) starts the window delay and sets a latch (st) that keeps it
running, because the pulse on any lasts only the overlap plus the skew, often
less than the window. The delay discharges a 10 fF cap_cmim through 36 kohm of
rhigh, whose -2300 ppm/K coefficient cancels most of the slow corner's sheet
resistance, as in the reset delay of pfd. Two gain stages sharpen the clock
that follows. Two edge latches (ru and rd) record whether up and dn have
risen, and two static master-slave flip-flops sample them on the clock. wide
is the exclusive or of the two flip-flop outputs. Once the clock has risen and
up and dn have both fallen, the latches clear, and the delay node is back at
vdd within about 100 ps.

In lock both edges have risen by the clock, so wide reads low. When only one
has risen, wide reads high. When one input stops, up or dn stays high, the
clock stays high and the static flip-flops keep the high verdict.

The ports are listed in the table below.

=======  ======  ===================================================
port     dir     function
=======  ======  ===================================================
up       in      pfd up, one minimum inverter of load
dn       in      pfd dn, one minimum inverter of load
wide     out     high when one edge came more than the window late
vdd      supply  1.2 V core supply
vss      supply  ground
=======  ======  ===================================================

The top level places ``xpwin up dn phase_wide vdd vss pwin`` and carries
phase_wide as a port after amp_set. Every bench deck that places pfd places
pwin on its up and dn, with 4 fF on wide for the logic's synchroniser input
and route.

2. Failures
-----------

All runs of this section are design runs of a scratch testbench on the
schematic: pfd and pwin with 6 fF in place of the pump on each pfd output,
clocks through 50 ohm, fb at fixed skews 50 ps apart.

The first delay discharged its node through an NMOS with rhigh in its source.
The source rose to within a threshold of the gate, so the node fell slowly
and the clock came 1.1 ns after the earlier edge at tt. rhigh now sits between
the node and the switches, which leaves a plain RC.

A clock inverter driven from the slow delay node took 350 ps to rise, and the
master latch followed its input through the ramp. Two gain stages now come
first, and the first of them trips near 0.6 vdd, where the node falls
fastest.

An xnor of up and dn ahead of a single flip-flop glitched for 100 to 200 ps
when the detector's reset cleared up and dn, because its true and
complement inputs came through unequal numbers of gates. Each edge then got
a flip-flop of its own, with the xnor after them. Sampling the levels of up
and dn still read wide when the clock met the reset, because up and dn do not
fall at exactly the same instant: at slow the scan read wide at 550 ps early,
low at 600 to 700 ps and high again from 750 ps. The flip-flops now sample
the edge latches, which the reset does not touch, and every scan since reads
low below the window and high above it.

3. Window
---------

The spur bench finds the window from two runs of its own pfd, pump and pwin,
in which fb drifts 40 ps a cycle late or early from its source, and reads
wide 1.5 ns after the earlier edge of each cycle. The window is the skew at
the pins midway between the last low and the first high reading, and the
reading must change exactly once over the ramp. The bench reads wide_locked
in every measured cycle of its lock run at the static skew, and wide_late in
every cycle of the ramps at 1 ns or more.

The spur bench gave the figures below (schematic, commit a3568ca). The tt
run on the committed block and an earlier run without the wire loads Cw_ru,
Cw_rd and Cw_rst gave the same figures.

==================  ======  ======  ======
figure              tt      slow    fast
==================  ======  ======  ======
window_ps           481.3   540.9   389.1
window_early_ps     478.7   579.1   410.9
wide_locked         0       0       0
wide_late           1       1       1
overlap_ps          197.3   237.4   159.4
hold_error_mv       0.536   3.407   2.716
ref_dbc             -56.05  -56.14  -57.21
cpu_s               270.1   276.8   297.7
==================  ======  ======  ======

The scratch testbench of section 2 gave the windows below, with the block as
committed in a3568ca (design runs, schematic, 50 ps steps, so each figure is
within 25 ps).

=========  ========  ===========  ============
process    temp (C)  late (ps)    early (ps)
=========  ========  ===========  ============
tt         27        475          525
tt         -40       575          575
tt         125       375          375
ss         125       525          525
ff         -40       375          425
ss         -40       no edge      no edge
ff         125       no edge      no edge
=========  ========  ===========  ============

At tt the window falls from 575 to 375 ps between -40 and 125 C, because
rhigh's coefficient outweighs the slower gates when hot. The corners pair
slow with hot and fast with cold, where the two cancel. At ss and -40 C and at
ff and 125 C the scans over 300 to 800 ps (and 200 to 1000 ps at ss and
-40 C) found no single change of the flag, and their cause is not yet
known. A delay resistor with a smaller temperature coefficient, rhigh in
series with a resistor of positive coefficient, would hold the window at a
fixed process and is the next step.

4. Effect on the detector and pump
----------------------------------

The table below compares the spur bench at tt before the block (commit
faad1f4) and with it (a3568ca), both on the schematic with two workers on
one core. The a3568ca run shared that core with a scratch run for part of
its time.

==================  ==========  ==========
figure              faad1f4     a3568ca
==================  ==========  ==========
overlap_ps          198.09      197.33
offset_ps_060       8.46        7.37
ref_dbc             -56.42      -56.05
hold_error_mv       0.545       0.536
cpu_s               180.9       270.1
==================  ==========  ==========

The two window runs and pwin in every other run of the bench add 89 CPU s.
The loop bench at tt (a3568ca, schematic) met lock_count and
lock_correction, with settle_ns 405.2 ns, in 1236 CPU s, shared with other
runs on its core. Its settling run took about 10 CPU minutes, where the loop
step agreement note gives 344 s, so pwin about doubles that run.
