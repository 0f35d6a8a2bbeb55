Corner crossings
================

1. Design
---------

The crossings combine the extremes of process, passives, temperature and
supplies in ways that the three sign-off corners do not. They are run outside
CI. ``python3 -m dolac.crossings`` writes ``build/crossings/dolac.limits.toml``,
a copy of the locked limits whose corners are the five below, and
``build/crossings/dolac.toml``, the project configuration that includes it and
carries no faults. Every row keeps its limits. A row held to one sign-off
corner is judged at tt. ``make crossings BENCH=divchain`` writes both files and
runs the bench at every crossing, each in its own folder under
``build/crossings/BENCH/``. ``CROSSINGS`` selects some of them and
``SIM_FLAGS`` passes options such as ``-j 2`` to ``signoff sim``.

The crossings are listed in the table below.

=================  =======  ======  =======  ========  ========  ========  ======
crossing           process  vdd, V  temp, C  res       cap       hbt       vcc, V
=================  =======  ======  =======  ========  ========  ========  ======
tt                 tt       1.20    27       typical   typical   typical   1.500
slow_cold          ss       1.14    -40      wcs       wcs       wcs       1.425
fast_hot_low       ff       1.14    125      bcs       bcs       bcs       1.425
ss_bcs_passives    ss       1.14    125      bcs       bcs       wcs       1.425
ff_wcs_passives    ff       1.26    -40      wcs       wcs       bcs       1.575
=================  =======  ======  =======  ========  ========  ========  ======

2. Results
----------

Every figure below comes from ``signoff sim`` on the schematic with divq
extracted, as design runs of the commit named, with other simulations sharing
the machine. Rows read at -40 and 125 C give both figures in that order.

The table below gives the figures of the divider rows with tspc4 at a rail
setpoint of 1.97 vref (section 5), design runs of 4fea147. The tt, slow and
fast columns are the sign-off corners and not crossings.

======================  ==============  ==============  ==============  ==============  ==============
row                     ss_bcs          ff_wcs          tt              slow            fast
======================  ==============  ==============  ==============  ==============  ==============
divider_lv_stress_ends  1.304, 1.289 V  1.309, 1.296 V  1.255, 1.240 V  1.283, 1.237 V  1.309, 1.296 V
divider_count_ends      1, 1            1, 1            1, 1            1, 1            1, 1
======================  ==============  ==============  ==============  ==============  ==============

divlevels runs at -40 and 125 C at every crossing, so at slow_cold it gives
the figures of slow (1.283 and 1.237 V), and at fast_hot_low it reads 1.188
and 1.174 V. The chain divides by 32 at both ends there (design runs of
4fea147).

The divchain testbench reads the figures below (design runs of 4fea147, and
of 5e7d129 and 35f3811 for the CPU time at slow and at tt and fast). At
ss_bcs_passives the testbench exits with its failed search, so the figures
in parentheses come from its log and are judged by no row.

========================  ==========  ===============  ==========  ==========  ==========
row                       slow_cold   ss_bcs           tt          slow        fast
========================  ==========  ===============  ==========  ==========  ==========
divider_fmax, GHz         23.125      none             25.375      19.0        28.0
divider_fmax_window_low   23.125      none             25.875      19.0        28.0
divider_lv_stress, V      1.283       (1.289)          1.252       1.237       1.309
divider_vce, V            0.527       (0.427)          0.445       0.405       0.480
divider_vbc, V            0.314       (0.281)          0.328       0.288       0.351
converter_duty, %         48.87       (48.04)          50.49       48.04       50.73
cpu_s                     480.8       299.9            243.4       266.4       276.3
========================  ==========  ===============  ==========  ==========  ==========

Section 5 compares the fmax figures with those before the tspc4 change.

``make crossings BENCH=pump`` (design runs of 4fea147) reads pump_current_flat
at 2.17, 4.26, 1.75, 3.78 and 0.51 % at the five crossings in the order of the
first table, against 10 %.

The spur testbench at slow_cold (design run of 0739ea7) reads the figures
below. pfd_overlap is missed there, because the reset delay of the pfd grows
at ss and -40 C.

=================  ==========  ==================
row                figure      limit
=================  ==========  ==================
pfd_overlap        299.2 ps    150 to 250 ps
ref_spur           -66.8 dBc   at most -40 dBc
hold_error         1.25 mV     at most 5 mV
pump_range_low     0.03 %      -5 to 5 %
pump_range_high    -0.14 %     -5 to 5 %
=================  ==========  ==================

3. Testbench stops
------------------

3.1 Spur lock run at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The spur testbench stopped at its settling check, with a lock ripple of 1.517
and 0.574 mV over the two halves of its window (design run of fe1be53). The
operating point of the lock run put up and dn at 0.542 V, a balanced point of
the pfd's reset loop. Both pump halves then conducted until the edges resolved
it, vctrl rose from 0.600 to 0.688 V over the first 1.8 ns, and its mean
still moved by 1.3 to 2.5 mV a cycle at the end of the 24 ns run.
At tt, slow and fast the operating point holds up and dn at 6, 0.02 and 39 mV.
The lock run now holds up and dn at 0 V while its operating point is solved. From the same deck its
ripple then reads 0.6809 and 0.6814 mV over the halves (scratch run of the
lock deck of fe1be53). A lock run that fails still leaves the other figures
printed, so the overlap (299.2 ps, from the offset runs of that design run)
no longer waits on it. At slow every figure of the testbench is unchanged to
the printed digits (ripple 2.3185 mV, ref_spur -56.641 dBc, overlap 238.61
ps, design runs of fe1be53 and 0739ea7), and its CPU time read 154.3 and
172.5 s on a shared machine.

3.2 quad and divchain at ss_bcs_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both stops at ss_bcs_passives (125 C) are failures of the circuit. The runs
named below are design runs of fe1be53, whose blocks equal those of 6579c69.

The quad testbench stopped because the Q dummy of divq read 4.77 GHz from
16 GHz in its second run. Its deck was run again to 20 ns (scratch run of
the same deck). The 8 GHz div2 divided from the start and the 4 GHz div2 from
2.2 ns, while the Q dummy ran free at 4.90 to 5.13 GHz to the end, with the
clock common mode of divq settled at 1.0333 V from 4 ns. divq gave 0.286 V
(I) and 0.294 V (Q) peak-to-peak between its outputs, and the dummy's clock
swung 0.215 V between its gates. The first run's miscount of the 4 GHz div2
(2.547 GHz) fell in its start-up and is not a failure. This is the failure
of the note on the clock swing of the divq Q dummy, now with the lower
resistance of bcs passives in the divq loads.

In the divchain testbench the chip run at the oscillator's amplitude divides
by 32 at -40 and 125 C, but the Q dummy runs free at 4.8 to 5.3 GHz at
125 C there (it divides at -40 C). The preset run at the row's drive of 0.3 V
open circuit found no state to copy, because the 4 GHz div2 ran free. Its
deck run to 12 ns showed that div2 at 3.4 to 3.9 GHz in place of 2 GHz to the
end, with the div2 clock common modes settled within 1 mV from 5 ns, and the
Q dummy at 5.4 to 5.6 GHz. The chain therefore does not divide at 16 GHz at
the drive that the fmax rows use. The preset run now checks that the
converter clock runs at 2 GHz and names this failure when it does not, the
searches then start from the operating point, and the chip figures are printed
when a search fails.

4. Limits not met at the crossings
----------------------------------

The rows below are missed at a crossing, each for a cause in the circuit.
The causes lie in the pfd and the CML dividers, and no attempt was made on
them.

===============================  ===============  ==========================================
row                              crossing         figure and cause
===============================  ===============  ==========================================
pfd_overlap                      slow_cold        299.2 ps against 250 ps, the pfd reset
                                                  delay at ss and -40 C (section 3.1)
divider_fmax                     ss_bcs_passives  no division by 32 from 16 to 40 GHz at
                                                  0.3 V open circuit (section 3.2)
divider_fmax_window_low          ss_bcs_passives  no figure, the row search fails first
===============================  ===============  ==========================================

At ss_bcs_passives the other rows of the divchain testbench have no value
either, because the testbench exits with the failed search. Its chip run
printed lv_peak 1.289 V, Vce 0.427 V, Vbc 0.281 V and a converter duty cycle
of 48.04 % there, which would meet their rows (design run of 4fea147). The
quad testbench stops at that crossing with the Q dummy running free, which
no row judges there, since the quadrature row is held to one corner.

5. Rail of tspc4 at ss_bcs_passives
-----------------------------------

At ss_bcs_passives divlevels read 1.337 V at -40 C (xmp1c of the fb
divider) and 1.300 V at 125 C against 1.32 V (design runs of fe1be53). The
setpoint of the tspc4 rail follows the NMOS threshold, as the note on the
regulated rail of tspc4 describes, and bcs passives raise it further through
the reference current of xrref. There it lay above what vdd at 1.14 V
supports. The rail idled at 1.138 V and ran at 1.128 V in the 8 ns chip run,
so the regulator was out of regulation. b1 then fell to -0.203 V on clock
edges, 1.33 V below the rail across xmp1c.

One attempt was made, at that cause. The sense divider's ratio went from
2.02 to 1.97 (xrsa from 125 to 118 kohm, 4fea147), which lowers the setpoint
by 2.5 % at every corner. The rail then idles at 1.119 and 1.133 V at
ss_bcs_passives, 0.974 to 0.980 V at tt, 1.057 to 1.064 V at slow and 0.892
to 0.921 V at fast, at -40 and 125 C. The table below gives divlevels before
and after it, with the largest voltage between two terminals of any LV MOS of
the chain at -40 and 125 C (design runs, schematic with divq extracted).

=================  ===============  ===============
corner             fe1be53, V       4fea147, V
=================  ===============  ===============
ss_bcs_passives    1.337, 1.300     1.304, 1.289
ff_wcs_passives    not run          1.309, 1.296
tt                 not run          1.255, 1.240
slow               not run          1.283, 1.237
fast               not run          1.309, 1.296
=================  ===============  ===============

Every instance divides by 32 at 16 GHz at both ends at every corner and
crossing in those runs. At tt and fast the figures lie within 2 mV of those
that the note on the regulated rail of tspc4 gives for c97d495, and at slow
they are 6 and 28 mV lower. At fast and at ff_wcs_passives the largest pair
is xmck1n, which sees ck at vdd from the converter and does not depend on the
rail.

The table below gives the divchain figures before and after the change at
the sign-off corners (design runs of fe1be53 and 4fea147).

=========================  ======================  ======================
figure                     fe1be53                 4fea147
=========================  ======================  ======================
divider_fmax, GHz          25.375, 19.0, 31.375    25.375, 19.0, 28.0
divider_fmax_window_low    25.875, 19.0, 32.375    25.875, 19.0, 28.0
divider_lv_stress, V       1.247, 1.263, 1.309     1.252, 1.237, 1.309
tspc4 delay at slow, ps    646                     684
=========================  ======================  ======================

Each cell gives tt, slow and fast in that order. At tt and slow the searches
passed and failed at the same frequencies. At fast the lower rail costs 3.4
GHz of fmax, which leaves 10 GHz above the 18 GHz limit, while slow, which
sets the margin at 1.0 GHz, is unchanged. The row searches now start at the
fmax of these runs (25.375, 19.0 and 28.0 GHz), because the old starts of
32.125, 22.75 and 33.25 GHz had gone stale and cost up to nine extra runs a
corner. With those starts the testbench took 243.4, 266.4 and 276.3 CPU s at
tt, slow and fast in place of 462.7, 345.6 and 489.6 s, with the same figures
(design runs of 5e7d129 at slow and 35f3811 at tt and fast). The loop
testbench at slow (design run of 4fea147) meets lock_count and
lock_correction, settles in 340.9 ns, and reads step_agreement 10.1 % and a
chain delay of 993 ps. It was not run at tt or fast, and jitter was not run.

6. Rail setpoint withdrawn
--------------------------

With the drawn div2, obuf and bias, the sign-off run of a2a6cd2 failed
divider_count_ends at tt and -40 C on the 1.97 vref setpoint. The chain's
2 GHz clock divided exactly, but the 7.7 ns chip run held only three fb
edges, 32.34 and 32.59 tank cycles apart, while the lower rail was still
settling, so the count check failed. The same testbench on the 2.02 vref
setpoint divides there (design run of d558f55, 1.255 V), so the setpoint is
back at 2.02 vref and the row starts of the divider search at 25.0, 18.625
and 31.0 GHz, the fmax of the drawn chain. The tspc4 stress at ss with bcs
passives is again 1.337 V at -40 C, and the 1.97 vref setpoint stands as the
one recorded attempt at it.
