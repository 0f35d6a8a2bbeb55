Drawn bias block
================

1. Design
---------

layout/bias.py draws bias with the kit's PCells and writes
build/gds/bias.gds (make layout). One Metal3 channel runs the width of the
block with one track a net (25 tracks at 0.8 um pitch). Below it stand, from
left to right, the eight rppd resistors hanging from the channel, the NMOS
row on the vss rail and the npn13G2 row. Above it stand the PMOS devices in
two wells, the vcc well (ten devices) and the vdd well (xmaac, xmp0, xms1),
drawn mirrored about the horizontal so that their sources meet the rails on
top. The devices below reach their tracks on Metal2 and those above on
Metal4, so that the two sets of risers never meet. The script checks that
every Metal4 riser clears the other nets' Metal4 via pads in the channel.

The 2.4 pF (xccml), 1.35 pF (xcbv) and 0.6 pF (xcpp) caps stand under the
NMOS row with their bottom plates joined on Metal5 and taken to the vss rail,
and their top plates rise on TopMetal1 to the three lowest tracks, which no
PMOS riser crosses. The vg cap (xcvg) stands over the vcc well with its
bottom plate on the vcc rail and comes down to the vg track through the gap
between the two wells. The long resistors set the height of the block
(91 um for R2a and R2b) and the caps most of its area (21,642 um2 in all).
ntap1 taps line both well rails and ptap1 taps both vss rails.

2. Matching
-----------

The following table says which groups were matched and how.

========================  ==================================================
group                     drawing
========================  ==================================================
xq1, xq2                  xq2 as eight Nx=1 npn13G2, four either side of
                          xq1 in one row, so both share one centroid
xq3                       at the end of the same row, not in the centroid
xr2a, xr2b, xr1           straight rppd of one orientation, R2a and R2b
                          either side of R1 at 2.5 um pitch
vg mirror bank            xmcml, xmcp, xm1, xm2, xmpf side by side, with
                          xm1 and xm2 adjacent
xmab, xmaa                adjacent, same orientation
xmal, xmao                adjacent, same orientation
xmr, xmf; xmcn, xmcs      adjacent, same orientation
xmpt, xmpd, xmct          side by side, the diode between its two copies
xmaac, xmp0               adjacent, same orientation
========================  ==================================================

Not matched: the MOS pairs are single PCells (ng=1, and ng=5 for xmcml)
placed side by side, neither interdigitated nor common-centroid, because
the kit's PCell draws one device a cell. R2a and R2b are not split into
interleaved segments, and the resistor row has no dummies at its ends, so
R2a has no neighbour on its left while R2b has xrp on its right.

LVS folds the eight Nx=1 devices of xq2 into one npn13G2 with nx=8, the
schematic's device, and the extraction keeps it so. The kit draws the HBT
area mismatch once an instance, so the simulated mismatch of the pair is the
schematic's. The common centroid acts on process gradients, which the models
do not carry.

3. DRC and LVS
--------------

The checks are those of ``signoff run signoff/divq.toml --only drc,lvs,pex``
(design runs). The drawing of 12e6801 has no error in the kit's DRC deck,
and its 46 extracted devices and 10 ports match. The failures met on the way
are listed in the table below.

==========================================  ==========================================  ==========================================
failure                                     cause                                       fix
==========================================  ==========================================  ==========================================
LVS, both wells unmatched, ports vcc and    the Metal1 from each rail stopped 0.03 um   Metal1 from the rail over the whole tap
vdd lacking the PMOS bodies; M1.b, 26       short of the ntap1 Metal1
places along the rails
TM1.b at the vg track                       the vg cap's TopMetal1 came down 0.76 um    xcpp and xcbv swapped, so the risers are
                                            above the riser of xcbv                     5 um apart; the script checks every pair
==========================================  ==========================================  ==========================================

4. Wiring capacitance
---------------------

The extraction holds 298 fF of wiring (design run of 12e6801, capacitance
only). The largest nets are given in the table below, each the sum of its
capacitance to ground and to every other net.

==========  ==============  ==========================================
net         extracted       note
==========  ==============  ==========================================
vg          53.4 fF         beside the 0.6 pF xcvg
na, nb      26.8, 16.2 fF   amplifier inputs, na carries the xq1 and xq3
                            bases and the longer track
nc          28.7 fF         the eight collectors of xq2
vb_cml      25.4 fF         beside the 2.4 pF xccml
vbvar       20.2 fF         beside the 1.35 pF xcbv
vpreset     22.3 fF         beside the 0.6 pF xcpp
==========  ==============  ==========================================

The bias nodes are DC nodes held by their caps, so the wiring moves no DC
figure. vb_cml in the divchain testbench at slow read 0.80955 V with bias
drawn and as a schematic (design runs of 8069a63 and bf26493).

5. Results with every block drawn
---------------------------------

With divq, div2, obuf and bias drawn, ``signoff run signoff/divq.toml``
judges quadrature_drawn as drawn. The 20 fixed-seed samples at slow read a
worst error of 1.35 deg (sample 6), a phase sigma of 0.64 deg and a mean
phase of -89.90 deg, and every sample divided (design run of 8069a63,
extracted). DRC, LVS, the extraction and the dropped_divq_via fault passed.

The following table sets the benches of the PLL configuration with every
block drawn (design runs of 8069a63, extracted) against the sign-off run of
6579c69, in which only divq was drawn. Every row that met there still meets.

================================  ========  ====================  ====================
figure                            corner    6579c69               every block drawn
================================  ========  ====================  ====================
divider_fmax                      tt        25.38 GHz             25.00 GHz
divider_fmax                      slow      19.00 GHz             18.62 GHz
divider_fmax                      fast      31.38 GHz             31.00 GHz
divider_fmax_window_low           tt                              25.50 GHz
divider_fmax_window_low           slow                            18.62 GHz
divider_fmax_window_low           fast                            32.00 GHz
divider_vce / divider_vbc         tt        0.446 / 0.328 V       0.447 / 0.331 V
divider_vce / divider_vbc         slow      0.406 / 0.288 V       0.417 / 0.284 V
divider_vce / divider_vbc         fast      0.480 / 0.351 V       0.477 / 0.358 V
divider_lv_stress                 fast      1.309 V               1.309 V
quadrature, worst of 20           slow      1.40 deg              1.32 deg (sample 6)
lock_count, lock_correction       tt        met, met              met, met
lock settling                     tt        407 ns                407 ns
step_agreement                    tt        10.2 %                10.2 %
power                             tt        33.2 mW               33.15 mW
ref_spur                          tt        -56.1 dBc             -56.05 dBc
================================  ========  ====================  ====================

The quadrature row of the PLL configuration read a phase sigma of 0.63 deg
and a mean of -89.90 deg. divider_fmax fell by 0.38 GHz at each corner. At
slow the drawn obuf accounts for it, as described in the obuf layout note
(``obuf-layout``), and 0.62 GHz of margin is left over the 18 GHz limit.

6. Run time
-----------

The extractions hold more devices than the schematics, because every MOS
finger becomes its own instance (div2 48 against 30, obuf 15 against 5, bias
46 against 42). The table gives the CPU seconds of ngspice that the benches
printed, for the base of these drawings (2d9b7ae, only divq drawn) and for
8069a63 with every block drawn, both run on the same two cores under the same
machine load.

=============================  ========  ===========  ==================
bench                          corner    2d9b7ae      every block drawn
=============================  ========  ===========  ==================
quad, drawn-divider config     slow, 20  292 s        435 s
quad, PLL config               slow, 20  563 s        655 s
divchain                       slow      358 s        332 s
=============================  ========  ===========  ==================

The quad testbench, whose blocks are nearly all drawn ones, became 16 to
49 % slower. The divchain search took one run fewer. At tt the loop,
jitter, spur, tuning and aac benches printed within 4 % of the CPU table of
the sign-off run of 6579c69 (loop 707 s against 726 s), and the model bench
16 % above it (458 s against 396 s). No base was run under the same load for
those.
