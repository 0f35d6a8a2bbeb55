Lost reference watchdog
=======================

1. Design
---------

The control logic runs on clk, the reference divided by 4. When the
reference stops after lock, every clk flip-flop and the register port stop
with it. The phase detector then sees feedback edges only, holds dn and pumps
vctrl to the bottom of its range, while locked stayed asserted (DOLAC plan
review, section 5, R26). The oscillator keeps running under the amplitude
loop, so fbclk (fb/4) keeps running, and the watchdog in
``rtl/dolac_watchdog.sv`` works in that domain.

A heartbeat flip-flop in the clk domain toggles every second clk cycle. Two
fbclk flip-flops synchronise it, and a counter counts the fbclk cycles since
its last edge. The seventh fbclk sample of one heartbeat level sets stopped.
One level lasts two clk periods, so fbclk below 2.5 times clk samples it at
most six times, and stopped is never set while clk runs. A heartbeat that
toggled on every clk cycle would not do, because in lock fbclk runs at the
frequency of clk with a fixed phase and at a phase near zero could sample
every edge metastable. Counting starts at the first heartbeat edge after
reset, so a clk domain still held in its own reset is not taken for a lost
reference. The fbclk flip-flops are reset asynchronously by rst_n, as the
fbclk counter is, and leave reset through their own two-flop synchroniser on
fbclk.

The locked port is the sequencer's lock flip-flop gated by stopped, which
clears locked without a clk edge. stopped returns to clk through a two-flop
synchroniser, and its rising edge there sets ref_lost, bit 5 of FLAGS. The
register port runs on clk, so ref_lost can be read only once the reference
has returned. stopped holds until fbclk has seen four heartbeat edges, which
takes at least six clk cycles after the return. The clk domain therefore
always sees stopped, and the sequencer clears its lock flip-flop at the fourth
clk edge after the return, before stopped falls.

2. Return of the reference
--------------------------

The sequencer does not take lock again by itself. In LOCKED, ref_lost clears
the lock flip-flop and sets lol, as a count difference of 2 does, and both
stay until a restart. After an outage vctrl lies at the bottom of its range
and the count difference has lost its meaning, and after a long outage the
band chosen at start-up may no longer be the nearest. The serializer has also
lost its clock, so the system must act on the outage in any case. A restart
runs the whole start-up again and clears ref_lost. A reference lost in an
earlier state leaves the sequence to resume where it stopped, and because
ref_lost stays set, LOCKED then sets lol at once and locked stays low until a
restart.

3. Timing
---------

The last edge of the heartbeat lies at the last rising edge of clk or one clk
period before it. stopped rises 8 to 9 fbclk periods after that heartbeat
edge, and one period later where the first synchroniser flip-flop resolves
late. locked therefore falls no later than 10 fbclk periods after the last
rising edge of clk (80 ns in lock) and never within one clk period of it.

The figures below come from RTL simulation in Icarus at commit bc9a95d. The
watchdog sweep (``tests/logic/watchdog_tb.sv``) runs fbclk at eleven
frequencies from 83 to 299 MHz with eight phases each against clk at
125 MHz. Icarus resolves no sample as metastable, so its worst case lies one
fbclk period under the bound. The cocotb case runs the whole logic around the
edge model with the tt fit at 27 C.

=============================  ==============  ===================================  ===========
run                            fbclk           locked low after the last clk edge   false trips
=============================  ==============  ===================================  ===========
watchdog sweep, 8 phases       125 MHz         64.0 to 71.0 ns (8.88 periods)       0
watchdog sweep, 88 trials      83 to 299 MHz   27.0 ns earliest, 8.99 periods most  0
reference_lost_after_lock      125 MHz         67.1 ns (9 fbclk edges)              0
=============================  ==============  ===================================  ===========

In the cocotb case the model's oscillator falls from 16.000 to 15.656 GHz in
the 2 us that the reference is stopped. Yosys synthesises the logic with
read_slang and synth -noabc at the same commit, and its check reports no
problem. No gate-level or timing run was made, and metastability is not
simulated.

4. Testbench
------------

The cocotb case ``reference_lost_after_lock`` locks at tt and 27 C, then stops
the cocotb clock on clk after a falling edge together with the model's
reference edges. The model has no stopped reference, so a testbench subclass
of its plant drops the reference edges and restores them on the same grid.
The case checks the items below.

* locked falls within 10 fbclk periods of the last clk edge and later than
  one clk period after it.
* The model's oscillator has fallen by more than 100 MHz, which shows the
  detector pumping down.
* 10 us after clk and the reference return, FLAGS reads 0x22 (ref_lost and
  lol), locked has not risen again and the state is LOCKED.
* After a restart FLAGS has ref_lost clear, and once locked again it reads
  0x01.

The reset test stops clk for 2 us with fbclk running and reads FLAGS bit 5 as
0 before and 1 after. It then resets the logic with clk stopped and reads
FLAGS as 0 once clk returns. Its unreset-flop check also removes the reset of
stopped and of ref_lost, and each must show as an unknown output. The
watchdog sweep fails on any false trip, a missed or held stop, or a worst
case beyond 9 fbclk periods. With QUIET_LIMIT cut from 6 to 4 it sees false
trips, and with QUIET_LIMIT at 7 it sees the worst case pass 9 periods.

The logic bench at commit bc9a95d runs its 19 cases with no failure in
231.5 CPU s on one core, against 208.4 CPU s for the 18 cases before the
watchdog (commit 225e36b).
