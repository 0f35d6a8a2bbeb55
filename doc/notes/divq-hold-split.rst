Hold halves of the drawn divider
================================

1. Design
---------

Each hold pair of divq is built as two half pairs. Half pair a (xq_mh1a and
xq_mh2a in the master) and half pair b (xq_mh1b and xq_mh2b) each have their
own emitter node (ehm_a, ehm_b, and ehs_a, ehs_b in the slave), fed by one half
of the hold clock device (xm_ck_mha and xm_ck_mhb, 5.2/0.2 um, ng=2 each, in
place of one 10.4/0.2 um device with ng=4). Electrically the latch is the
circuit it was. The two half pairs are in parallel on the outputs, so their
offsets average as before, and the current split between them does not move
the differential output to first order.

In layout/divq.py the hold clock device keeps its PCell and place, and its two
drains are no longer joined. The inner two hold HBTs of the row form half pair
a, joined on Metal2 as before, and the outer two form half pair b, joined on
Metal3 over them and taken down from the emitter nearest the axis. The channel
between the second and third shields holds three emitter tracks in each latch
(et at 15.9 um, eh_b at 16.8 um, eh_a at 17.4 um). The two hold tracks swing
together and lie side by side, and the tracking pair's track, which swings
against them, keeps 0.9 um away. Each eh track runs only from its clock drain
to its emitter tap, and the first tracking emitter shares the via of the
tracking clock drain. The hold gate leaves beyond the device. The Q dummy is
drawn as before. The two half pairs of a latch are alike in every connection,
so LVS can pair them either way, and labels on the eh tracks name the four
emitter nodes in the extraction.

2. Failure
----------

On ae8d818 the extraction folded each pair of hold halves, two npn13G2 with
Nx=1 on the same collector, base and emitter nets, into one device with nx=2.
The kit draws the HBT area mismatch once for each instance whatever its Nx, so
the averaging that the split was made for was lost on the drawn block. The
quad testbench at slow, 20 samples, extracted, read a worst error of 3.55 deg
(sample 17), a phase sigma of 1.00 deg and a mean phase of -89.23 deg (design
run of ae8d818), against 1.33 deg worst and 0.70 deg sigma on the schematic of
the same sizes.

3. Fix and result
-----------------

With the half pairs (34e0225) the extraction holds eight separate npn13G2 with
Nx=1 in the hold pairs (xq_mh1a to xq_sh2b), and the hold clock devices come
out as four fingers, two on each emitter node. The quad testbench at slow, 20
samples, extracted, read a worst error of 2.08 deg (sample 4), a phase sigma
of 0.57 deg and a mean phase of -89.10 deg (design run of 34e0225). The sigma
fell below that of the schematic, while the mean moved 0.90 deg from
quadrature and set the worst sample (section 4).

The first drawing of the split (34e0225) cost divq speed. It placed the
tracking emitter track between the two hold tracks and the hold gate stub
between the two drain stubs. The divchain testbench at slow found fmax at
18.625 GHz against 19.0 GHz on ae8d818. Moving the tracking emitter track away
from the hold tracks left fmax there, and in its 19 GHz run divq gave 6.9 GHz
in place of 9.5 GHz. In copies of that run, leaving out the hold emitter
wiring, or only the 1.6 fF from the clock gate to the hold emitters, let divq
divide again, and so did taking the hold gate stub beyond the device, which
brought fmax back to 19.0 GHz (design runs of 8cd5a03, extracted divq).

The drawing of 8cd5a03 has no DRC error in the kit's deck, and its 73 devices
and 37 nets match LVS. The dropped-via fault is still caught by LVS (design
runs). The table below gives the extracted wiring (``signoff extract``,
capacitance only, each net's capacitance to ground and to every other net) of
the nets that changed.

==============  ==============  ==============  ==============
net             ae8d818         34e0225         8cd5a03
==============  ==============  ==============  ==============
gp, gn          8.1, 8.5 fF     8.8, 9.5 fF     8.6, 9.0 fF
etm, ets        11.4, 11.4 fF   10.9, 11.0 fF   11.7, 11.8 fF
ehm, ehs        9.7, 9.7 fF
ehm_a, ehm_b                    7.5, 7.7 fF     7.8, 6.9 fF
ehs_a, ehs_b                    7.4, 7.6 fF     7.8, 7.0 fF
etm to ehm      1.3 fF          2.1 fF          1.0 fF
gn to ehm       0.5 fF          1.6 fF          0.5 fF
whole cell      307 fF          314 fF          316 fF
==============  ==============  ==============  ==============

Of the wiring on the two hold emitter nodes of a latch, 1.4 fF lies between
them, where it does no harm.

4. Systematic phase
-------------------

The systematic phase was traced in design runs at slow on the extraction of
34e0225. The mismatch-off run of the quad testbench at slow stops in its clock
common-mode preset, so a copy of the testbench with the preset's gain window
widened to 0.01 to 5 V/V was used. It read -89.11 deg with mismatch off,
against the 20-sample mean of -89.10 deg. Changes of capacitor values alone
keep the mismatch draws, and on samples 1 to 6 each such change moved every
sample by the same amount within 0.03 deg. The table below gives the phase
with mismatch off (copy of the testbench, slow, extracted divq).

==========================================================  ==============
run                                                         phase
==========================================================  ==============
34e0225 as drawn, div2 estimates of ae8d818                 -89.11 deg
div2 latch estimates from the present dummy (see below)     -89.73 deg
as above, div2 devices simulated with pre_layout=0          -89.94 deg
as above but I loaded by a copy of the extracted dummy      -90.12 deg
both outputs loaded by the div2 schematic, dummy removed    -90.12 deg
as above, qp to qn coupling set to that of ip to in         -90.02 deg
as above, gn wiring scaled to that of gp                    -90.09 deg
==========================================================  ==============

Most of the systematic phase came from the I load. The estimates of
ae8d818 put 15 fF on the div2 master outputs and 17.5 fF on its slave
outputs, the figures of the drawing of 65c32e7. The Q dummy as drawn since
a2cc6fb carries 9.0 and 9.3 fF on dmp and dmn and 9.9 and 10.4 fF on dop and
don, so the div2 on I was heavier than the dummy on Q, and I lagged by
0.62 deg. The estimates were set to the present dummy in a29bc35 (gp, gn
10.5 fF, mp, mn 9.2 fF, sp, sn 10.2 fF, op, on 6.4 fF), each the mean of the
dummy's two nets with every coupling counted once, as before.

A further 0.39 deg remains between the div2 schematic with these estimates and
the extracted dummy. Of it, 0.21 deg is the kit's pre_layout switch. The
schematic MOS devices of div2 carry the kit's pre-layout overlap and fringe
capacitance, which the extracted devices of the dummy (pre_layout=0) do not.
The other 0.18 deg was not traced to one cause. It is not the dummy's
net-to-net coupling, which a grounded estimate does not carry, because
grounding the couplings between the dummy's own nets moved samples 1, 2 and 4
to 6 by 0.11 to 0.17 deg the other way (and in sample 3 the dummy no longer
divided). Both parts are differences between a schematic and an extraction of
the same load, and they will go once div2 is drawn.

The layout's own I and Q asymmetry is -0.12 deg, with Q late. Of it, 0.10 deg
is the coupling of qp to qn, 5.4 fF against 4.5 fF from ip to in. The excess
lies where the Q feed meets the dummy's coupling caps. Their TopMetal1 plates
face each other 4 um apart, and moving them 10 um apart in a trial drawing
took the excess from 0.95 to 0.56 fF. The I feed ends in its port labels, and
on the chip a div2 drawn like the dummy at the I port would add the same. The
drawing was not changed for it. In 34e0225 gn carried 0.65 fF more than gp
(0.42 fF in 8cd5a03), because both of its gate stubs reach the upper clock
track, which is worth 0.03 deg.

5. Results
----------

The table below gives the quad testbench on the extraction with the div2
estimates of section 4 (design runs, -j 4 and -j 6).

================================  ====================  ====================
figure                            ae8d818               8cd5a03
================================  ====================  ====================
slow, 20 samples, worst           3.55 deg (17)         1.41 deg (4)
slow, 20 samples, phase sigma     1.00 deg              0.56 deg
slow, 20 samples, mean phase      -89.23 deg            -89.75 deg
slow, samples dividing            20 of 20              20 of 20
slow, cin_ff                      21.26 to 21.37 fF     21.37 to 21.43 fF
slow, obuf swing, lowest          249.5 mV              249.1 mV
tt, mismatch off, err_deg         0.257 deg             0.190 deg
fast, mismatch off, err_deg       0.019 deg             0.091 deg
tt / fast, cin_ff                 19.84 / 18.57 fF      19.92 / 18.63 fF
cpu_s a slow sample               14.6 to 24.7 s        12.2 to 16.0 s
================================  ====================  ====================

The clock input capacitance rose by 0.3 to 0.5 %. The 8 GHz div2 behind divq
and the Q dummy divided in every sample at slow. At the oscillator's own
amplitude (quad testbench of the loop configuration, slow, 20 samples, design
run of 8cd5a03, extracted divq) the worst error is 1.40 deg (sample 4), with
a phase sigma of 0.56 deg and a mean phase of -89.76 deg.

The divchain testbench at slow on the extraction gives the figures in the
table below (design runs). The div2 estimates of a29bc35 left fmax where it
was, 18.625 GHz on 34e0225 with either set of estimates.

================================  ====================  ====================
figure                            ae8d818               8cd5a03
================================  ====================  ====================
fmax_ghz, fmax_window_low_ghz     19.0 GHz              19.0 GHz
hbt_vce_min_v                     0.417 V               0.406 V
hbt_vbc_max_v                     0.280 V               0.288 V
lv_peak_v                         1.265 V               1.281 V
duty_pct                          47.0 %                47.8 %
================================  ====================  ====================
