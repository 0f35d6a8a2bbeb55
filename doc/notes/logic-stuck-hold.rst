Loss of lock with the pump held
===============================

1. Design
---------

In LOCKED the logic judges lock in two ways. The count difference of fbclk
(fb/4) and clk (ref/4) since CLOSE must stay within 1 of its value on entry,
as before, and the phase of fb against ref must stay inside a window of
500 ps that the phase detector judges every reference cycle. The detector
reports its verdict on a new logic input, phase_wide, which is high for a
cycle in which the later of the ref and fb edges came more than the window
after the earlier one. The logic synchronises phase_wide by two flip-flops
and, in LOCKED, counts it in a 5-bit count that rises on each clk cycle that
samples it high and falls on each that samples it low. lol is set when the
count reaches 16, or when the count difference moves by 2, and a 128-cycle
window counts toward locked only when it sampled phase_wide low throughout.

The count rule stays because a large frequency error makes the detector slip
every few cycles, so that phase_wide reads low in about a quarter of the
samples, while the count moves at once (case frequency_jump). A count that
falls inside the window lets such a slipping phase still reach the limit,
while a lone high sample in a good lock decays again.

The logic, the edge model and the cocotb plant carry the detector. Its
transistors are the block pwin (section 4).

2. Failure
----------

The cocotb case stuck_hold holds the model's pump after CLOSE. It waits for
LOCKED, then 100 us, and expects lol set and locked clear. With the count
detector alone it failed. With the fits of 13167b2 the tt band held at
vpreset runs at 15.99921 GHz, 49 ppm below 16 GHz. The logic asserted locked
at 39.1 us, 4.1 us after entering LOCKED, and set lol only 315.5 us after
entering LOCKED (design run of 2d9b7ae, cocotb probe of the case, model).

3. Resolution of a count
------------------------

A held oscillator 50 ppm off moves fb by 100 fs a reference cycle, so the
phase moves by 5 ns in the 100 us of the case. A detector that counts fbclk
edges in the clk domain reads a change only where an fbclk edge crosses a
sampling edge of clk, and the lock phase of fbclk against clk may lie
anywhere between two such crossings, including on one of them. There the
reading moves by one with jitter or with the few picoseconds of static phase
that lock moves through a temperature ramp, so a good lock must tolerate a
move of one and the threshold must be two. A drift then sets lol after it
has crossed two boundaries, which takes between one and two quanta
depending on where the lock phase lies, and two quanta for certain. The table below gives the quantum and the drift needed for
certain of each count that the clk domain can make, and the time that drift
takes at 50 ppm.

=============================================  =======  ===========  ========
count in the clk domain                        quantum  sure after   at 50 ppm
=============================================  =======  ===========  ========
rising fbclk edges at rising clk (as built)    8 ns     16 ns        320 us
both fbclk edges, or fbclk at both clk edges   4 ns     8 ns         160 us
both fbclk edges at both clk edges, 50 % duty  4 ns     8 ns         160 us
=============================================  =======  ===========  ========

With both clocks at a 50 % duty cycle the four crossings of the last row
fall on two instants, so each step reads two and nothing is gained. Only an
fbclk duty cycle of 25 % would spread them to 2 ns (4 ns for certain, 80 us
at 50 ppm), and tspc4 does not set its duty cycle to that. No count of fb/4
edges in a 125 MHz clock domain therefore meets the case, and a held band
nearer the target than 50 ppm would need longer still. The case needs a
detector that compares fb with ref at the reference rate, to a fraction of
its 2 ns period, and that is the phase detector. A phase inside a window of
plus or minus w leaves it after at most 2w of drift, which at w = 500 ps is
1 ns, or 20 us at 50 ppm. Any held offset above 10 ppm is caught within the
100 us of the case.

4. Phase window detector
------------------------

The detector reads pfd's up and dn and drives wide. A flip-flop clocked by the
rising edge of up or dn, delayed by the window w, samples up xor dn. It
therefore reads high when only one of the two has risen by w after the
earlier edge, and low when both have risen or the reset has already cleared
them. When one input stops, up or dn stays high, the flip-flop gets no
further clock and keeps its high verdict. The window must lie well above the
static phase offset and the lock jitter (0.47 ps rms estimated at tt, jitter,
sign-off run of 6579c69) and below half the reference period, so that a phase
sweeping through the period with the pump held spends three quarters of it
outside. 500 ps, a quarter of the period, is the design value. Its delay
should charge through rhigh as the reset delay does, so that it moves little
across the corners.

The ports change as listed below. The detector was built as a block of its
own, pwin, on up and dn of pfd, so pfd keeps its port list (Phase window flag
in pwin, section 1).

=====================  ===================================================  ==========
level                  ports or interface                                   state
=====================  ===================================================  ==========
dolac_logic            clk fbclk rst_n sel we addr wdata rdata amp_lo         built
                       amp_hi amp_set phase_wide bias_en aac_en trim band
                       cp_hold locked lol no_band no_clock
edge model             Plant.phase_window_s (500 ps), Plant.phase_wide,       built
                       Sequencer.judge with WIDE_LIMIT 16
cocotb plant           drives phase_wide from Plant.phase_wide each clk       built
reset test             drives phase_wide toggling every 2.3 ns                built
pwin                   up dn wide vdd vss                                     built
top/dolac.spice        net phase_wide from xpwin to the top port after        built
                       amp_set
pll, jitter and spur   pwin on up and dn of every pfd instance, wide          built
benches                loaded as the logic input
=====================  ===================================================  ==========

In the model the plant takes a cycle's verdict at the detector's reset, or
earlier while one edge still waits beyond the window, which gives the
flip-flop's verdict at most one overlap (about 200 ps) late. The window is a
design value in the model until a pfd bench measures it at each corner.

5. Results
----------

The figures below come from the model with the fits in tests/cases
(13167b2), in design runs of commit b261848 against the same runs of
2d9b7ae. The cocotb figures are from RTL simulation in Icarus, the sequencer
figures from the model's own sequencer, which follows the RTL's rule. The
first table gives the case itself.

==============================================  ==============  ===============
stuck_hold at tt and 27 C                       count only      count and window
==============================================  ==============  ===============
cocotb, locked asserted                         39.1 us         never
cocotb, lol after entering LOCKED               315.5 us        1.15 us
model sequencer, lol after CLOSE, 9 points      6.4 to 194 us   1.1 to 1.4 us
==============================================  ==============  ===============

The nine points of the model sequencer are tt, slow and fast at -40, 27 and
125 C, with held bands from 49 to 2645 ppm off. With the window the phase at
release already lay outside it at every point. A phase that starts inside is
caught after at most 20 us at 50 ppm, and the model's unit test of a held
0.8 MHz offset sees the flag rise 5000 reference cycles after a phase of
zero, as 500 ps at 100 fs a cycle gives.

In good lock the count never left zero. The table below gives the largest
phase error and count.

=================================================  ===================  =====
run                                                largest phase error  count
=================================================  ===================  =====
model sequencer, LOCKED to locked, 9 points        3.2 ps               0
model sequencer, 100 us after locked, 9 points     3.2 ps               0
ramps of the model bench, 3 corners, 18 ramps      6.1 ps               0
=================================================  ===================  =====

Every ramp prints the same losses (0), largest phase error and control
range as at 2d9b7ae, and the cold start locks at 38.9, 39.9 and 38.9 us at
tt, slow and fast at all three temperatures, as before.

6. Logic bench and cost
-----------------------

The logic bench (``signoff sim`` of the bench logic, design runs) runs its 22
cases with every case passing, stuck_hold included. It prints failures = 1
only because the pending list still names stuck_hold as a miss, and the bench
counts a listed case that passes as a failure. The window added about 3.6 CPU
s to the bench through one more input written every 8 ns step, so the
testbench now writes each input only when it changes. The table below gives
the bench's figures.

==========  ==========================================  ========  =====
commit      logic                                       failures  cpu_s
==========  ==========================================  ========  =====
2d9b7ae     count only, stuck_hold a listed miss        0         198.3
b261848     count and window                            1         201.9
af2822c     count and window, inputs written on change  1         195.6
==========  ==========================================  ========  =====

Yosys (read_slang, synth) counts 1257 cells against 1219 at 2d9b7ae, the 38
more holding eight flip-flops (two synchroniser stages, a 5-bit count and the
window's flag). The reset test passes with no unknown output. With the fault
inverted_search applied at af2822c, every one of the 22 cases fails, as at
2d9b7ae, in 463.3 CPU s against 581.8.
