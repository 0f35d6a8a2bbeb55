Control logic ports and registers
=================================

1. Design
---------

The control logic (``rtl/dolac_logic.sv`` with ``dolac_fbcount.sv`` and
``dolac_regs.sv``) runs on clk, which is the reference divided by 4
(125 MHz). It counts fbclk, the feedback clock divided by 4, which is also
125 MHz in lock. The fbclk counter has its own asynchronous reset from rst_n
and passes its count into the clk domain as a 6-bit Gray code through two
flip-flops. Every clk-domain flip-flop is reset asynchronously by rst_n and
leaves reset through a two-flop synchroniser, so every output holds its reset
value from the moment rst_n falls, whether fbclk runs or not.

A watchdog in the fbclk domain (``dolac_watchdog.sv``) sees clk stop with the
reference. It clears locked within 10 fbclk periods of the last clk edge and
sets the sticky flag ref_lost, which can be read once the reference returns.
Its design and timing are given in the note on the lost reference watchdog.

2. Ports
--------

The logic has the ports below. Outputs are driven from flip-flops, except
rdata, which is decoded from addr while sel is high, and locked, which is the
lock flip-flop gated by the watchdog.

==========  ===========  ======  ===================================================
port        direction    reset   function
==========  ===========  ======  ===================================================
clk         in                   ref/4, 125 MHz
fbclk       in                   fb/4, 125 MHz in lock, may be stopped
rst_n       in                   asynchronous reset, active low
sel         in                   register port select
we          in                   write enable, taken at the rising edge of clk
addr[3:0]   in                   register address
wdata[7:0]  in                   write data
rdata[7:0]  out          0       read data, 0 while sel is low
amp_lo      in                   amplitude loop near the bottom of its range
amp_hi      in                   amplitude loop near the top of its range
amp_set     in                   tank amplitude above the set-point comparator's target
phase_wide  in                   pfd phase window flag, the last cycle's phase beyond 500 ps
bias_en     out          0       bias block enable
aac_en      out          0       amplitude loop and oscillator enable
trim[3:0]   out          8       amplitude set-point code
band[4:0]   out          16      capacitor bank code, 31 is the highest frequency
cp_hold     out          1       pump off, vctrl driven to vpreset
locked      out          0       lock held, low while clk is stopped
lol         out          0       loss of lock seen since the last start
no_band     out          0       the target lies beyond band 0 or band 31
no_clock    out          0       no fbclk within 50 us of aac_en
==========  ===========  ======  ===================================================

amp_lo, amp_hi, amp_set and phase_wide are synchronised by two flip-flops. amp_lo and
amp_hi are alarms, and only AMP reads them, for their stability. The register port
leaves reset two clk cycles after rst_n rises, and a write in those cycles is
lost.

3. Sequence
-----------

The sequencer steps through the states below after reset or a restart. Its
timing is counted in clk cycles.

==========  =====  ==========================================  ===============================================
state       code   outputs                                     leaves when
==========  =====  ==========================================  ===============================================
BIAS        0      bias_en, cp_hold                            125 cycles (1 us)
AMP         1      bias_en, aac_en, cp_hold                    a 128-cycle window counts 112 to 144 fbclk
                                                               edges with amp_lo and amp_hi unchanged, or
                                                               6250 cycles (50 us) pass, to NO_CLOCK
TRIM        2      as AMP, trim searched                       four 128-cycle windows, five when no trial
                                                               bit is kept
SEARCH      3      as AMP, band searched                       the nearer band of the pair across the target
                                                               is chosen, or the target lies beyond band 0 or
                                                               band 31, to NO_BAND
CLOSE       4      bias_en, aac_en                             125 cycles (1 us)
LOCKED      5      bias_en, aac_en, locked once qualified      restart or reset only
NO_BAND     6      as AMP, no_band                             restart or reset only
NO_CLOCK    7      as AMP, no_clock                            restart or reset only
==========  =====  ==========================================  ===============================================

The trim search is a successive approximation over codes 0 to 15. It tries
code 8, then sets each lower bit in turn, and it keeps a trial bit when amp_set
reads high at the end of its window, because a higher code lowers the
amplitude. The kept code is the highest whose amplitude lies above the target.
Code 0 is never a trial, so when no bit is kept, code 0 gets one more window.
trim_miss is set when the kept code is 15 with amp_set high, or 0 with amp_set
low, since no code reaches the target then.

The band search holds the pump and counts fbclk over a 512-cycle window after
64 cycles of settling, so one count is 31.25 MHz at the oscillator and the
target count 512 is 16 GHz. A successive approximation from band 16 keeps each
trial band whose count lies below the target. It ends on a band b whose count
lies below the target and the band b + 1 above it, one of which has been
counted. The other is then counted, and the band whose count lies nearer the
target is kept. A tie keeps b. The search takes six windows (about 27.6 us).
When the last trial of band 31 still counts below the target, or band 0
counts above it, the logic parks in NO_BAND with the pump held.

From CLOSE on, the logic keeps the difference of the fbclk count and the clk
count since cp_hold was released, saturated at 12 bits. It is never cleared
until a restart. LOCKED takes the difference on entry as its reference.
locked is asserted after four 128-cycle windows in which the difference stays
within 1 of the reference and phase_wide is never sampled high. In LOCKED a
5-bit count rises on each clk cycle that samples phase_wide high and falls on
each that samples it low. lol is set, and locked cleared, as soon as the
difference moves by 2, the count reaches 16 or ref_lost is set. Both stay until a restart. The band and the trim never
change after SEARCH unless a restart is written.

4. Registers
------------

The registers below are 8 bits wide. Unlisted addresses read 0 and ignore
writes.

=======  ==========  ======  ===========  ==============================================
addr     name        access  reset        fields
=======  ==========  ======  ===========  ==============================================
0x0      CONTROL     w       0x00         bit 0 restart (write 1, reads 0)
0x1      STATUS      r       0x00         bits 2:0 state code
0x2      FLAGS       r       0x00         bit 0 locked, 1 lol, 2 no_band, 3 no_clock,
                                          4 trim_miss, 5 ref_lost
0x3      BAND        r       0x10         bits 4:0 band
0x4      TRIM        r       0x08         bits 3:0 trim
0x5      TARGET_LO   r/w     0x00         bits 7:0 of the target count
0x6      TARGET_HI   r/w     0x02         bits 1:0 are bits 9:8 of the target count
0x7      DIFF        r       0x00         count difference, signed, saturated at -128
                                          and 127
=======  ==========  ======  ===========  ==============================================

A restart returns the sequencer to BIAS with every code and flag at its reset
value, while the target count is kept. ref_lost is cleared only by a restart
or a reset, and FLAGS bit 0 reads the lock flip-flop before the watchdog's
gate. aac_en falls for the 1 us of BIAS, so
the oscillator starts again.
