Control logic through the stock flow
====================================

1. Design
---------

The control logic (rtl/dolac_logic.sv and its three modules) is synthesised
and routed by the stock OpenROAD flow of the machine for ihp-sg13g2, from one
script (flow/run.sh, make flow) with the design configuration flow/config.mk.
Yosys reads the SystemVerilog with its built-in slang front end
(SYNTH_HDL_FRONTEND = slang). SYNTH_ARGS = -noabc removes only the generic ABC
pass inside Yosys's own synth script, while the flow still maps the logic onto
the cells with its own ABC call on the Liberty. Synthesis alone gives 1738 cells
(23,593 um2) with -noabc and 1791 cells (23,965 um2) without it (design runs of
the flow's synthesis stage), so -noabc is kept.

The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners together, with 0.1 ns setup and hold margins. The die is square at 65 %
core utilisation with the platform's 17.5 um core margin, which holds its
TopMetal1 and TopMetal2 rings. Routing tracks lie on the cells' 0.48 um site
and 0.42 um row grid on Metal1 to Metal5, with a global routing layer
adjustment of 0.3. Each clock gets its own tree, with clusters of at most 8
sinks (the Liberty's fanout limit) and buffers every 100 um. Filler cells carry
no decap.

After the flow, flow/fill.py runs the kit's three fillers (Activ and GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) on 6_final.gds. The kit's fillers
fill only inside the opening of a seal ring, so the script draws a ring on the
die's edge for the fill and removes it before writing the filled GDS. Before
that, the flow's own density fill places metal down to the kit's smallest
filler, 1 um wide and 0.42 um from anything (flow/fill.json).

2. Constraints
--------------

flow/dolac_logic.sdc is read by the flow and again by the flow bench. Its
budgets are listed below.

=================  ======================================  ============================================
paths              constraint                              reason
=================  ======================================  ============================================
clk, fbclk         8 ns each, uncertainty 0.2 ns setup     ref/4 and fb/4
                   and 0.05 ns hold
register inputs    input delay 3.0 ns max, 0.2 ns min      sel, we, addr and wdata from a bus master
                   on clk                                  on clk
rdata              output delay 3.0 ns max, 0 ns min       leaves 2 ns for the read decode
                   on clk
analog and status  output delay 4.0 ns max, 0 ns min       bias_en, aac_en, trim, band, cp_hold and the
                   on clk                                  status flags go to unclocked blocks
asynchronous       max delay 2.0 ns, no hold check         rst_n, amp_lo, amp_hi, amp_set and phase_wide
crossings          max delay 2.0 ns without clock          Gray count and stop flag into clk, heartbeat
                   latency, no hold check                  into fbclk
locked             max delay 8.0 ns from fbclk with the    the stop flag gets the same 4 ns inside the
                   4 ns output delay, no hold check        block as the clk paths
derate             0.95 early, 1.05 late                   all cells and nets
=================  ======================================  ============================================

The Gray bus is bounded and not left false. A skew of less than one fbclk
period between its bits is all that the two-flop synchroniser needs. Every
input is driven by an sg13g2_buf_4 and every output sees 10 fF. The port
budgets count from the ideal clock edge at the ports, so the clock tree's
latency (about 0.5 ns at slow) eats into the outputs and the input hold, where
the flow placed 28 delay cells. Every path between clk and fbclk falls under
one of the bounds, which was checked with report_checks between the two clocks
on the routed layout (design run of 21ee587).

3. Checks
---------

The flow bench (benches/flow.py, bench flow) runs flow/run.sh in its own
folder and then checks the result. OpenROAD times 6_final.odb with the flow's
6_final.spef at the slow Liberty alone and at the fast Liberty alone, with the
5 % derate and propagated clocks, and reports setup, recovery and max-delay
checks as setup slack and hold and removal checks as hold slack. Power comes
from report_power at the typical Liberty (1.2 V, 25 C) with both clocks at
125 MHz and every other input at 0.1 transitions a clock period, which
OpenSTA carries through the logic. The kit's full DRC deck (run_drc.py, deep
mode) runs on the filled GDS and each marker of its report counts. The routed
netlist of 6_final.odb, the one that 6_final.v holds, is written as CDL on the
kit's cell CDL and compared with the filled GDS by the kit's run_lvs.py in deep
mode, and each unmatched circuit, net,
device, pin or instance counts. The flow's own LVS target is not used.

4. Failures
-----------

The failures met on the way are listed below. All runs are design runs on the
routed layout.

=================  ==========================================  ==========================================
failure            cause                                       fix
=================  ==========================================  ==========================================
locked -0.51 ns    a max delay to an output port takes in      bound of 8 ns, which leaves 4 ns inside
                   the port's 4 ns output delay (first flow
                   run)
9 DRC markers      no fill in the routed block, so Activ,      the flow's metal fill and the kit's
                   GatPoly and Metal1 to TopMetal2 lie below   fillers
                   their global density (first flow run)
no kit fill        the kit's fillers fill only inside a seal   temporary ring on the die's edge
                   ring
bench stops        run_drc.py exits with 1 on violations as    exit 1 taken only with markers, and every
                   on errors                                   part of the deck must finish
fill rules unused  the platform sets FILL_CONFIG after the     FILL_CONFIG set with override
                   design configuration, so Metal1 and Metal4
                   were low again (first bench run)
=================  ==========================================  ==========================================

The global density rules (at least 35 % in AFil.g and M1.j to M5.j, at most
60 % on each metal) are not all met. The attempts are listed below, each with the densities that the kit's
deck reads on the filled GDS.

===========  ============================================  ======================================  =======
utilisation  fill                                          densities out of range (%)              markers
===========  ============================================  ======================================  =======
40 %         the flow's stock fill and the kit's fillers   Activ 31.5, Metal1 25.5,                4
                                                           Metal2 22.9, Metal3 23.1
60 %         the same                                      Activ 34.7, Metal1 29.5,                5
                                                           Metal2 18.9, Metal3 18.8, Metal4 32.1
60 %         metal down to 1 um and the kit's fillers      Activ 34.7, Metal2 24.8, Metal3 29.5    3
65 %         the same (kept)                               Metal2 24.9, Metal3 29.0                2
40 %         metal down to 1 um and the kit's fillers      Activ 31.5, and Metal5 60.4 above its   2
                                                           60 % maximum
===========  ============================================  ======================================  =======

Metal2 and Metal3 carry almost all the routing, and a 1 um filler needs a gap
of 1.84 um, about four empty tracks, which the routed rows seldom leave. A
lower utilisation frees Metal2 and Metal3 but lowers Activ, which the kit's
filler cannot add inside the rows because it keeps 1 um from NWell and 1.1 um
from GatPoly. The Activ and Metal2 densities at the two ends, 31.5 % and
33.2 % at 40 %, 36.6 % and 24.9 % at 65 %, leave no utilisation that meets
both. The rules are global ones, taken over the whole chip, where the pad ring
and the large free areas are filled too. No other rule of the deck is broken.

5. Results
----------

The figures of the flow bench at the design run of 21ee587 (signoff sim, bench
flow, routed and filled layout, parasitics extracted by the flow) are given
below.

==================  ==============  ======================================
figure              value           note
==================  ==============  ======================================
setup slack, slow   0.292 ns        addr to rdata at the register port
setup slack, fast   1.177 ns
hold slack, slow    0.324 ns
hold slack, fast    0.107 ns
DRC markers         2               M2.j at 24.9 %, M3.j at 29.0 %
LVS mismatches      0
power, typical      3.31 mW         44 % in the flip-flops, 23 % clock
cells               1836            without fillers, 178 flip-flops
cell area           25,384 um2
die                 225.5 x 225.5   50,862 um2
bench CPU           689 s           563 s wall on two cores
==================  ==============  ======================================

A rerun at 087a3dc gave the same figures, with 916 s of CPU and 729 s of wall
time, since the machine was loaded more. The routed block is pictured in
doc/logic_layout.png (make flow-png), and make flow gives the same routing as
the bench.
