DOLAC 16 GHz transmit clock, IHP SG13G2
=======================================

1. Description
--------------

DOLAC is the transmit clock of a 16 Gb/s half-rate serializer. An integer-N
charge-pump PLL multiplies a 500 MHz reference by 32 into a 16 GHz LC
oscillator built on an npn13G2 cross-coupled pair, and a quadrature divider
gives 8 GHz I and Q through CML buffers to the serializer's clock inputs. An
amplitude loop of HBT peak detectors, a replica and an OTA sets the
oscillator's tail and holds its swing from -40 to 125 C. A second varactor
pair, whose channel is biased from a node that rises with temperature, takes
out most of the drift that the coil's resistance leaves. Control logic at
125 MHz starts the PLL, trims the amplitude set point against process, searches
the 5-bit capacitor bank by frequency count, holds the lock and reports its
loss, and drops the lock when the reference stops.

Every analog block is a hand-written ngspice subcircuit on the kit's devices.
The quadrature divider is drawn and every bench simulates its extraction. The
logic is routed by the kit's stock OpenROAD flow.

2. Block diagram
----------------

The reference enters the phase detector and, divided by 4, clocks the logic.
pwin watches the detector's up and dn and tells the logic when the phase
leaves a window of about 500 ps.
The feedback path divides the I output by 16 in two CML stages, a CML to CMOS
converter and a TSPC divide-by-4.

::

    ref 500M ──┬─────────────────────────────────────────► pfd ─up/dn─► cp ─vctrl─► lpf
               └► tspc4 ─clk 125M─► logic ─band, trim, hold─┐      │
                                                             ▼      ▼
      coil ══ tp/tn ══ vco (npn13G2 pair, 5-bit bank, varactors) ──► divq ─I─► obuf ─► outi
           │         ▲ vtail                                         │   └─Q─► obuf ─► outq
           └───► aac ┘ (detectors, replica, OTA, amp_set, flags)     I     Q ─► dummy div2
                                                                     ▼
                   div2 (8 to 4 GHz) ► div2 (4 to 2 GHz) ► cml2cmos ► tspc4 ─fb 500M─► pfd
                                                                         └► tspc4 ─fbclk 125M─► logic
      bias: reference and bandgap currents (pump, amplitude loop, vb_cml), vbvar, vpreset
      pwin: watches up and dn, phase_wide to the logic when the phase leaves its window

3. Ports and supplies
---------------------

The IP has the ports below. The logic's register port and status outputs are
1.2 V CMOS on clk. The clock outputs are differential CML into the
serializer's clock input (60 fF a side).

============  =========  ===========================================================
port          direction  function
============  =========  ===========================================================
ref           in         500 MHz reference, CMOS levels on vdd
outi_p/n      out        8 GHz I clock, CML
outq_p/n      out        8 GHz Q clock, CML, lags I by 90 deg
rst_n         in         asynchronous reset of the logic, active low
sel, we       in         register port select and write enable, taken on clk
addr[3:0]     in         register address
wdata[7:0]    in         register write data
rdata[7:0]    out        register read data, 0 while sel is low
locked        out        lock held, low while the reference is stopped
lol           out        loss of lock seen since the last start
no_band       out        the target lies beyond band 0 or band 31
no_clock      out        no feedback clock within 50 us of the amplitude loop's enable
vcc           supply     1.5 V HBT supply (oscillator, amplitude loop, CML dividers, buffers)
vdd           supply     1.2 V CMOS supply (logic, detector, pump, converter, TSPC dividers)
vss           supply     ground
============  =========  ===========================================================

The analog part and the logic meet on the internal signals below.

============  ==============  ======================================================
signal        from, to        function
============  ==============  ======================================================
clk           tspc4, logic    ref/4, 125 MHz
fbclk         tspc4, logic    fb/4, 125 MHz in lock
bias_en       logic, bias     bias block enable
aac_en        logic, aac      amplitude loop and oscillator enable
trim[3:0]     logic, aac      amplitude set-point code, a higher code lowers the set point
band[4:0]     logic, vco      capacitor bank code, 31 is the highest frequency
hold          logic, cp       pump off and vctrl driven to vpreset
amp_set       aac, logic      tank amplitude above the temperature-flat target
amp_lo        aac, logic      vtail near the bottom of its range (alarm)
amp_hi        aac, logic      vtail near the top of its range (alarm)
phase_wide    pwin, logic     up or dn alone high for longer than the phase window
============  ==============  ======================================================

Each supply is specified 5 % either way. The slow corner runs at vdd 1.14 V
and vcc 1.425 V, the fast corner at 1.26 V and 1.575 V.

4. Operation
------------

4.1 Start-up sequence
~~~~~~~~~~~~~~~~~~~~~

After reset, or after a write of 1 to CONTROL bit 0, the sequencer steps
through the states below. Its times are counted in clk cycles.

==========  =====  ==============================================================
state       code   action and exit
==========  =====  ==============================================================
BIAS        0      bias_en and hold. Leaves after 1 us.
AMP         1      aac_en. Leaves when a 128-cycle window counts 112 to 144 fbclk
                   edges with amp_lo and amp_hi unchanged, or after 50 us to
                   NO_CLOCK.
TRIM        2      Successive approximation on trim over codes 0 to 15, read from
                   amp_set, one 128-cycle window a trial. trim_miss is set where
                   no code reaches the target.
SEARCH      3      hold. Binary search on band over 512-cycle windows, then the
                   neighbour across the target is counted and the nearer band is
                   kept. Leaves to NO_BAND where the target lies beyond band 0 or
                   band 31.
CLOSE       4      hold released. The count difference of fbclk against clk since
                   the release is kept and never cleared. Leaves after 1 us.
LOCKED      5      locked while the difference holds within 1 over four 128-cycle
                   windows in which phase_wide never reads high. lol is set when
                   the difference moves by 2, or when a count that phase_wide
                   raises each cycle it reads high and lowers each cycle it
                   reads low reaches 16.
NO_BAND     6      no_band. Waits for a restart or reset.
NO_CLOCK    7      no_clock. Waits for a restart or reset.
==========  =====  ==============================================================

The band and the trim code never change after start-up unless a restart is
written. A watchdog in the fbclk domain clears locked within 10 fbclk periods
when the reference stops and sets the sticky flag ref_lost.

4.2 Operating modes
~~~~~~~~~~~~~~~~~~~

In normal operation the loop is closed in LOCKED and the band and trim code
stay fixed, so the loop's control voltage follows temperature. vpreset is
sloped with temperature like the locked control voltage, so a search at one end
of the range and a ramp to the other keeps vctrl inside 0.35 to 0.85 V. With
hold set (BIAS to SEARCH), the pump is off and vctrl is driven to vpreset,
which makes the oscillator free-running at a known control voltage for the
band search.

5. Register map
---------------

The registers below are reached through the register port on clk. Writes to
read-only registers are ignored.

=======  ==========  ======  =====================================================
address  name        access  content
=======  ==========  ======  =====================================================
0x0      CONTROL     W       bit 0: restart (clears ref_lost)
0x1      STATUS      R       bits 2:0: sequencer state
0x2      FLAGS       R       bit 0 locked, 1 lol, 2 no_band, 3 no_clock,
                             4 trim_miss, 5 ref_lost
0x3      BAND        R       bits 4:0: kept band
0x4      TRIM        R       bits 3:0: kept trim code
0x5      TARGET_LO   R/W     bits 7:0 of the target count (reset 512)
0x6      TARGET_HI   R/W     bits 1:0: bits 9:8 of the target count
0x7      DIFF        R       count difference since CLOSE, two's complement
=======  ==========  ======  =====================================================

The target is the fbclk count over 512 clk cycles that the band search aims
at. 512 is the count of a 16 GHz oscillator against a 500 MHz reference.

6. Characteristics
------------------

The table below gives every row of the specification and of the project at
tt, slow and fast, from the sign-off run of a2a6cd2 (``.ci/run`` on a clean clone).
A row judged at one corner has only that column. Where a row is judged at
several temperatures or mismatch samples of a corner, the worst of them is
given, and a recorded row gives its range. The source column names the bench
and whether the figure comes from the model, the schematic or an extracted
layout. A row that is listed in ``signoff/pending`` says so.

.. include:: results.rst

The lock rows are judged by the specification's two-run form. The settling run
has the transistor bias, pfd, cp and lpf around a stand-in for the oscillator
and dividers that is fitted at the corner, with the reference 200 ps late. Ten
reference cycles of the whole transistor deck, started in lock, give
lock_count, lock_correction and the power. The jitter figure is an estimate:
.noise at the oscillator's cycle points and its impulse sensitivity, with the
pump, filter, varactor bias and divider noise shaped by the loop, whose figures
are measured from the transistor blocks in the same run. Every oscillator bench
runs at the trim code that the start-up search keeps at its corner and
temperature, except quad, which runs at code 8.

That run ended SIGNOFF FAIL on two benches, which later commits fixed, and
their figures below come from design runs. At slow the tuning bench stopped
because one anchor run took no first time step from its varactor gate
presets, so band_low, band_high, band_overlap, varactor_stress and
switch_stress have no slow figure in the table. Such a run is now made again
without those presets, and the tuning bench at slow then reads 14.01 GHz,
16.69 GHz, 71.8 %, 1.265 V and 1.145 V (design run of d558f55). At tt and
-40 C divider_count_ends and divider_lv_stress_ends failed on a tspc4 rail
setpoint of 1.97 vref, which was withdrawn. On 2.02 vref the chain divides
there with 1.255 V, and divchain at fast reads divider_fmax 31.0 GHz and
divider_lv_stress 1.309 V (design runs of d558f55), where the table's
27.63 GHz comes from the withdrawn setpoint.

7. Plots
--------

The plots below are drawn by doc/plots.py (make plots) from the traces that
the benches leave in the sign-off run of a2a6cd2. The oscillator's 32 tuning curves at tt
come from the tuning bench.

.. figure:: tuning.png

   Tuning curves of the 32 bands at tt, with the required 15.6 to 16.4 GHz.

The lock transient is the settling run at tt, with the reference 200 ps late.

.. figure:: lock.png

   Phase error and vctrl of the settling run at tt.

The phase noise at the 8 GHz outputs is the jitter bench's estimate at tt,
split by source.

.. figure:: phase_noise.png

   Estimated closed-loop phase noise by source at tt.

8. Layout
---------

Four analog blocks are drawn by klayout.db scripts in layout/ with the kit's
PCells (make layout), and each passes the kit's DRC deck and matches LVS in
the sign-off run. The logic is placed and routed by the stock OpenROAD flow
(flow/run.sh, make flow). The table gives their sizes from the sign-off run of a2a6cd2.

======================  ===========  =======  ==============================
block                   area, um2    devices  wiring, fF (capacitance only)
======================  ===========  =======  ==============================
divq                    15,129       64       316.5
div2                    5,313        30       125.9
obuf                    531          5        23.8
bias                    21,642       42       297.6
logic (die)             53,126       1,955    flow's own extraction
======================  ===========  =======  ==============================

The device counts are those that LVS matches, after parallel devices are
merged. The logic holds 1,955 cells (26,643 um2 of cells) at 125 MHz, with
0.30 ns of setup slack and 0.11 ns of hold slack at the slow and fast Liberty
with a 5 % derate, an LVS match, and 3.67 mW at the typical Liberty. The kit's
DRC deck finds two global density markers on it (Metal2 and Metal3 under
35 %), which stand as an open item.

The latches of divq and div2 are mirrored about one axis, and the I and Q
paths of divq are drawn alike, with the Q dummy a copy of div2. Each hold pair
of divq is two half pairs on their own emitter nodes, so the extraction keeps
the kit's per-instance HBT mismatch apart. Every bench simulates the
capacitance-only extraction of each drawn block. The plots below are drawn by
layout/png.py and layout/logic_png.py.

.. figure:: divq_layout.png

   divq, the quadrature divider with its Q dummy.

.. figure:: div2_layout.png

   div2, the CML divide-by-2.

.. figure:: obuf_layout.png

   obuf, the CML output buffer.

.. figure:: bias_layout.png

   bias, the current references and bias voltages.

.. figure:: logic_layout.png

   The routed control logic.

9. The bipolar carry-over
-------------------------

The oscillator follows the temperature-stabilised VCO of "A Temperature
Stabilised CMOS VCO Based on Amplitude Control", which holds the frequency by
holding the oscillation amplitude with an amplitude loop and by biasing every
MOS device at its zero-temperature-coefficient point (sections 2.2, 2.10 and
4.2). Carried over to npn13G2 at 1.5 V, three parts of that design changed.

9.1 No zero-temperature-coefficient point for the HBT
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A MOS device has a gate voltage at which mobility and threshold drift cancel,
and the reference biases its core and tail there. An HBT has none, because its
collector current at a fixed Vbe rises by several percent a degree. The core is
therefore an npn13G2 pair whose current is set only by the tail, and the tail is
an NMOS in triode whose gate (vtail) the amplitude loop drives. The loop, not a
bias point, holds the core against temperature. With vtail frozen at its 27 C
value the tail's own drift goes straight into the core's current.

9.2 Headroom at 1.5 V
~~~~~~~~~~~~~~~~~~~~~

At the slow corner vcc is 1.425 V. The pair's bases sit one Vbe and about
0.25 V above vss, so the emitters reach only 0.2 to 0.4 V and leave no room for
a saturated tail or a cascode. The triode tail needs a stiff base bias, which
was raised to about 100 uA after the pair's base current at ss and 125 C pulled
it down. For the same reason every CML stage stacks one HBT pair over one NMOS
clock pair, and the amplitude loop's OTA takes its input pair from vcc because
the detector nodes sit at 0.3 to 0.6 V.

9.3 Detectors
~~~~~~~~~~~~~

The reference's amplitude detectors are MOS. Here the peak detectors are
npn13G2 emitter followers, AC-coupled to the tank and biased near 1.0 V from one
node shared with a matched replica, because detectors on emitter-follower levels
put the replica's emitter below ground. An HBT detector's rectification offset is
V_T times the logarithm of its peak-to-mean current, which rises with
temperature, so the set point is a resistor ratio of rppd times a base voltage
that falls about 0.6 mV/C and cancels most of that rise. The set-point trim reads
a second detector, DC-coupled on the tank, against a target made only from
current and resistor ratios (amp_set), because the range flags of the first
plan never switched at any code.

9.4 Drift measured twice
~~~~~~~~~~~~~~~~~~~~~~~~

The drift testbench runs band 16 at vctrl 0.6 V at seven temperatures from
-40 to 125 C, at the trim code that the search keeps at 27 C, twice: once with
the amplitude loop active and once with vtail frozen at its 27 C value. A third
run (make drift-compensation, outside CI) keeps the loop active and holds the
channel of the compensation varactors (vtc) at its 27 C value, which shows
what they do. The table gives the three at each corner. The first two columns
come from the sign-off run of a2a6cd2, the third from design runs of 4b1df92, all on the
schematic oscillator with the drawn blocks extracted.

=========  ===================  ===================  =========================
corner     loop active, ppm/C   tail frozen, ppm/C   compensation held, ppm/C
=========  ===================  ===================  =========================
tt         28.4           31.9           171.8
slow       47.9         50.6         184.5
fast       23.0         26.5         165.6
=========  ===================  ===================  =========================

The amplitude loop gains little here. Frozen against active, it takes out
3.4, 2.7 and 3.4 ppm/C at tt, slow and fast. Amplitude moves the frequency of this
core by only about 0.3 MHz/mV, and the coil's series resistance sets most of
the drift. On the first complete oscillator, before the compensation pair,
the drift read 151.6 ppm/C with the loop active and 152.9 ppm/C with the tail
frozen (design run at tt, schematic, doc/notes/vco-temperature-drift.rst). The
loop's part there is to keep the swing, and with it the detectors' and the
compensation's operating point, where they were set, so that the tail current
does not wander with temperature as the HBT's would.

The compensation varactors do most of the work. Their channel rises about
2 mV/C, so their capacitance falls as the coil loses Q, and with vtc held the
drift is 166 to 184 ppm/C, six to eight times the figure with them working. The
specification's 50 ppm/C is met at every corner, while the stretch goal of
25 ppm/C is met only at fast. The compensation is weakest above 85 C, where the
frequency falls fastest.

10. Open items
--------------

The items below are not met or not built, and each stands in
``signoff/pending`` with its figures and runs. The design notes named there
hold the attempts.

======================  ==========================================================
item                    state
======================  ==========================================================
flow_drc                Two global density markers of the kit's deck on the routed
                        logic (Metal2 and Metal3 under 35 %), after four attempts
                        at utilisation and fill.
kvco_budget             Kvco over every band misses 550 to 900 MHz/V. The band law
                        alone spreads it by more than the budget allows, and three
                        attempts at a flatter varactor lowered the loop bandwidth
                        below 3 MHz.
tail_noise              The free-running oscillator reads -99.5 dBc/Hz at 1 MHz
                        against the -100 dBc/Hz budget (jitter, sign-off run of
                        a2a6cd2), set by the tank's own noise after three
                        attempts at the tail path.
trim_benches            quad runs its mismatch samples at trim code 8.
corners                 At the crossings of the specification's ranges, pfd_overlap
                        misses at ss and -40 C, and the divider at ss with bcs
                        passives and 125 C runs free at the 0.3 V row drive.
phase_window_ends       The phase window is not known at ss and -40 C or at ff and
                        125 C.
======================  ==========================================================
