Lane logic
==========

The lane logic (``rtl/``, top module ``rx_logic``) turns the 16 demultiplexer
lines into 32-bit words at 500 MHz, recovers the clock with a bang-bang loop
that steers both interpolators, trims the four slicers, trains the CTLE codes
and checks PRBS7. It is synthesisable SystemVerilog, one module a file, and
compiles without warnings in Icarus Verilog 13 (``-g2012 -Wall``), Verilator 5
(``--lint-only -Wall``) and Yosys with ``read_slang``. Every file carries
``timescale 1ps/1fs`` so that it links with the real-number model.

Design
------

Clocks and reset
~~~~~~~~~~~~~~~~

Two clocks run in the logic. ``c4`` (2 GHz) comes from the lane, and
``word_clk`` (500 MHz) is bit 1 of a 2-bit counter on the rising edge of
``c4``, so one word clock spans four ``c4`` cycles. The counter bit leaves
through an AND gate with the synchronised reset, which holds the word clock
low in reset and gives the flow's generated clock a gate of its own.

``rst_n`` is asserted asynchronously. It is synchronised to ``c4`` by two
flops. The word-clock reset comes from a ``c4`` flop that the ``c4`` reset
sets and that clears at the next fall of ``word_clk``, and the word-domain
flops take it inverted. The flop is set rather than cleared so that its first
assertion is an edge even in a two-state simulator such as Verilator, where
every flop starts at zero and a reset held low from time zero never falls.
The word clock stands still during reset, so the word-domain flops depend on
that edge. Every flop of the design has a reset except the 16 line samples
on the falling edge of ``c4``, which the kit has no resettable flop for, and
which no output sees before they are refreshed, so every output is known as
soon as ``rst_n`` falls. When ``rst_n`` is low from time zero, the outputs take
their reset values at the first rising edge of ``c4``, in Icarus and in
Verilator alike, without any option for the initial values.

Capture
~~~~~~~

``rx_capture`` samples the 16 lines on the falling edge of ``c4`` and collects
four ``c4`` cycles, the earliest in the low bits. The half period from the
falling edge to the rising-edge flops has room for little but a flop at the
slow corner, so the samples are stored inverted (the kit's flops have only an
inverted output), take no reset, and enter a shift register that needs no
select. Within one ``c4`` cycle the
data decisions are placed in the order D0 q0, D1 q0, D0 q1, D1 q1 and so on to
D1 q3, and the edge decisions in the same order with E0 and E1. With
``pair_swap`` set, D1 and E1 come first in each pair. The word then holds 32
data bits d[0..31] (d[0] earliest, in bit 0) and 32 edge bits. Edge bit j is
the crossing between d[j-2] and d[j-1], because the retime stage delays the
edge decisions by one bit pair. Edge bits 0 and 1 therefore belong to the
previous word's d[30] and d[31]. ``rx_data`` is this data word, and
``rx_valid`` rises with the first word after reset and stays high.

Phase detector and loop
~~~~~~~~~~~~~~~~~~~~~~~

``bbpd`` applies the Alexander rule to all 32 crossings of a word. At a
crossing between unequal bits, an edge sample equal to the earlier bit votes
early (move the clock later, codes up) and one equal to the later bit votes
late (codes down). Equal neighbours give no vote. The word's vote is up when
early votes outnumber late ones, down in the opposite case and none on a tie.

While bring-up scans the data offset (states SCAN_MOVE, SCAN_SETTLE and
SCAN_WINDOW), ``bbpd`` takes its data bits from the checker's PRBS7 reference
instead of the data decisions. Near the edge of the eye the data decisions are
wrong, and a wrong decision turns the crossings on either side of it into
wrong votes. In the logic bench such votes moved the edge clock by several
codes, and when the scan stayed near the edge they made it slip by a whole UI.
The reference holds the bits that were sent, so the loop keeps tracking,
sinusoidal jitter included, wherever the data clock samples.

``cdr_loop`` holds the edge phase as 6 integer and 16 fraction bits of a code,
wrapping modulo 64 codes. For each word with a vote v of +1, 0 or -1 it
computes

- ``step = v * kp * 256 + freq``, clamped at +-65536 (one code),
- ``freq = freq + v * ki``, saturated at +-65535,
- ``phase = phase + step``.

All three are in units of 1/65536 code. The step takes the frequency as it
stood before the word's vote, which keeps the integral adder out of the path
from the vote to the interpolator lines. The clamp keeps the integer part of
the phase within one code of its last value. The edge target is that integer
part, or the edge override. The data target is the edge code that the edge
lines will stand for after the same update, minus 16, plus the signed data
offset, modulo 64, or the data override. Because the data target follows the
edge code and not the edge target, both interpolators walk the same way after
a phase load, and the data clock does not slip a whole period against the
edge clock. The edge encoder's own step is known late in the word clock, so
the data encoder judges the three targets that the step can give (one code
below, the same, one code above) and the step selects among them at the end.
Each encoder keeps its code in a register beside its lines, so no line count
lies in that path, and in simulation an assertion checks on every update that
the register and the lines stand for the same code.

The loop holds its phase and frequency while bring-up has not yet started it,
while the edge override is set, and while the edge code differs from the
integer part of the phase. That happens after a phase load, when the edge
override is released, and for one word after each sign update of the edge
interpolator.

While bring-up searches (states PAIR_WAIT to SCAN_WINDOW), ``cdr_loop``
measures its own dither. A smooth phase adds the frequency every word and
moves 1/16 of the way toward the loop phase, so it follows a frequency offset
but not the bang-bang dither. In every block of 8 words the loop takes the
spread, largest less smallest, of the edge code less the smooth phase, and it
averages the spreads with a weight of 1/64 per block. The first block of a
search loads the average. The figure is in 1/16 code, can be read in register
DITHER and holds when the search ends. At 200 ppm it contains the one-code
steps that follow the frequency offset as well as the dither.

Interpolator lines
~~~~~~~~~~~~~~~~~~

Each interpolator takes 16 unit lines t0 to t15 and two sign lines si and sq
from its own encoder (``pi_encode``), whose register drives them on
``word_clk``. This line register is the loop's code register, so a vote
reaches the lines at the next word clock with no stage in between. A high unit
line steers its unit to the Q pair, si high makes the I pair negative and sq
high makes the Q pair negative. Code c = 16 q + f, with quadrant q from 0 to
3 and f from 0 to 15, puts n units on the Q pair and the rest on the I pair,
with t_k high for every k below n.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 8 8

   * - Quadrant
     - Codes
     - Units on Q (n)
     - si
     - sq
   * - 0
     - 0 to 15
     - f
     - 0
     - 0
   * - 1
     - 16 to 31
     - 16 - f
     - 1
     - 0
   * - 2
     - 32 to 47
     - f
     - 1
     - 1
   * - 3
     - 48 to 63
     - 16 - f
     - 0
     - 1

The I pair carries no units at codes 16 and 48, and the Q pair none at codes
0 and 32, so the sign of the empty pair does not matter there. ``code_d`` and
``code_e`` are decoded from the lines.

Each update, one per word clock, changes at most one of the 18 lines. Inside a
quadrant one unit line moves the code one step toward its target, the short
way round the 64 codes, and up when the target is exactly 32 codes away. A
sign line changes only while its pair carries no units before and after, and
only when the target lies beyond that quadrant boundary, so the code passes a
boundary in two updates. Going up from 15 to 17, t15 rises (code 16), si rises
(still code 16) and t15 falls (code 17). Going down from 17 to 15, t15 rises
(code 16), si falls and t15 falls (code 15). In both directions a unit brings
the code onto the boundary, the sign changes, and the next unit takes it
beyond. A code that stops on a boundary keeps the sign it arrived with, and a
code that dithers around a boundary therefore costs no sign update.

The slew limit is one code per word inside a quadrant and 16 codes in 17 words
across a boundary. The loop needs about 0.45 code per word at 200 ppm with
0.3 UIpp of 4 MHz jitter (0.20 from the frequency offset and 0.24 from the
jitter's slope). When the edge encoder spends a word on a sign, the edge code
is one step behind the phase and the loop holds for that word. The data code
takes its own sign updates at its own boundaries and catches up when the edge
code stands still. Each final code still moves at most one step per update,
and not at all in a sign update.

Reset sets the lines of the start codes at once, each with the signs of its
own quadrant. With the default ``START_CODE`` of 16 they are:

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 16

   * - Interpolator
     - Code
     - Unit lines
     - {si, sq}
   * - data
     - 0
     - 0x0000
     - 00
   * - edge
     - 16
     - 0xFFFF
     - 10

A restart of bring-up leaves the codes where they are. A phase load, an
override or a change of data offset walks them one update at a time.

In simulation each encoder asserts the line rules on every update. At most one
line changes, a sign changes only with no units on its pair before and after
and only while the code differs from its target, and the unit lines stay a
thermometer. The checks sit in an ``ifndef SYNTHESIS`` block, which Yosys'
``read_slang`` leaves out. A failure prints an error and adds to the encoder's
``violations`` count, which the testbenches check at the end. Verilator stops
at the first failure, and Icarus goes on.

Offset calibration
~~~~~~~~~~~~~~~~~~

``offset_cal`` trims the four slicers at once while ``cal`` is asserted. Every
trim starts at 32. One step of the search takes 53 word clocks: 20 to let the
trim DACs settle, 32 to count each slicer's 16 decisions per word (512
decisions), and one to update. The capture takes at most 3 word clocks, so
every decision counted was made at least 17 word clocks (34 ns) after the last
trim change, more than the 30 ns that the DACs need. A slicer that decided 1
more than 256 times has its threshold too low, and its trim goes up by one,
otherwise down. A slicer is done when exactly 256 of its decisions were 1, or when the
wanted direction reverses after a move. After a reversal the code whose count
was closer to 256 is kept. A slicer that has not finished at its 40th update
times out, keeps its trim (at 0 or 63 when the offset is beyond the trim
range) and raises its own fail flag, while the others go on. Calibration ends
when every slicer is done or failed, at most 40 steps (2120 word clocks) after
it starts.

PRBS7 checker
~~~~~~~~~~~~~

``prbs7_check`` predicts each received bit from the received bits seven and
six before it (x^7 + x^6 + 1) and counts every bit that differs. The checker
is self-synchronising, so one flipped bit gives exactly 3 errors. A word of 32
zeros predicts itself but cannot occur in PRBS7, so it counts 32 errors.
Inverted PRBS7 fails on every bit. The first word after reset only fills the
history. The error count (register ERROR_COUNT) saturates at 2^32 - 1 and is
cleared by a write. Lock is set after 4 consecutive error-free words and lost
after a word with 8 or more errors.

The checker also keeps a PRBS7 reference, which continues the sequence from
its own last seven bits and gives the 32 bits due in the present word. It
takes the last seven bits of every received word without errors, so it
follows the bit alignment of the lane, and it runs on by itself while
bring-up scans, so that wrong words do not reach it.

Bring-up
--------

Bring-up starts by itself when reset is released. You can change registers
during the bias wait, or change them at any time and then write CONTROL with
the restart bit set, which starts bring-up again from the bias wait with the
new settings. The steps, their state codes (register STATUS) and their lengths
follow. tau is register TAU (reset 62), so 5 tau is 310 word clocks.

.. list-table::
   :header-rows: 1
   :widths: 6 16 50 28

   * - Code
     - State
     - Action
     - Word clocks
   * - 0
     - BIAS_WAIT
     - waits for the bias, loop held, ``cal`` low
     - 256
   * - 1
     - CAL_SETTLE
     - asserts ``cal`` and sets the CTLE pair of register CTLE
     - 5 tau
   * - 2
     - CAL_TRIM
     - runs the offset calibration, or ends at once with TRIM_OVERRIDE
       enabled
     - 53 n + 1, n at most 40
   * - 3
     - CAL_RELEASE
     - releases ``cal``
     - 5 tau
   * - 4
     - ACQUIRE
     - starts the loop and lets it lock, and inverts ``pair_swap`` after an
       attempt that ends without checker lock
     - 1024 per attempt, at most 4 attempts
   * - 5
     - PAIR_WAIT
     - sets the next CTLE pair and walks the data offset to the scan start
     - 5 tau
   * - 6
     - SCAN_MOVE
     - steps the data offset and waits for the data code to follow
     - one per code and 2 more, one more when the edge code moved the same
       way and one more when the data code passed a quadrant boundary
   * - 7
     - SCAN_SETTLE
     - lets the new sampling point reach the checker
     - 8 per offset
   * - 8
     - SCAN_WINDOW
     - counts the parts of 8 words without checker errors at one offset
     - 32 per offset
   * - 9
     - FINAL_WAIT
     - sets the widest pair
     - 5 tau
   * - 10
     - CENTRE_MOVE
     - walks the data offset to the centre of its opening
     - one per code and per quadrant boundary passed, plus 2
   * - 11
     - CHECK_SETTLE
     - lets the sampling point settle
     - 8
   * - 12
     - CHECK
     - counts checker errors at the chosen codes
     - 1024
   * - 13
     - DONE
     - ``ready`` high, loop running
     -
   * - 14
     - FAILED
     - ``fault`` high, loop running
     -

The demultiplexers can deliver D1's decision ahead of D0's in each line pair,
and the order can differ between corners. Bring-up finds the order by itself.
At the end of each acquisition attempt of 1024 word clocks it goes on if the
checker is locked, and otherwise inverts ``pair_swap`` and tries again, while
the loop keeps running. After the fourth attempt without lock it ends in
FAILED with the cause "checker not locked". The order found stays in register
CONTROL, so a restart begins with it, and STATUS bit 11 shows the order in
use. Calibration counts each slicer's own lines, so it does not depend on the
order.

Every change of ``cal`` or of a CTLE code is followed by a wait of 5 tau
before the next trim or measurement, and ``cal`` and the CTLE codes never
change while STATUS bit ``measuring`` is high (states CAL_TRIM, SCAN_WINDOW
and CHECK). The loop keeps running through the whole search.

The search takes the 16 CTLE pairs in order, pair index p = 4 ctle1 + ctle2.
It judges one data offset per window of 32 words, in four parts of 8 words,
and takes 43 word clocks per offset. For each pair it starts at the centre of
the widest opening found so far (0 for the first pair) and steps the data
offset up until a part of a window holds a checker error or the offset
reaches +14. This is the first probe of the upper edge. Three more probes each start
two codes below the offset where the first one ended, but not below the
start, and step up in the same way. Each of them also ends after a clean
window one code above that offset. A probe that ends at offset o with k clean
parts puts the edge at o + k/4, and one that ends with a clean window at
o + 1. The search then walks back to one below the start and probes the lower
edge four times in the same way, stepping down to -22 at most, where k clean
parts at o put the edge at o - k/4. The range from -22 to +14 keeps the edge
decisions inside the retime window (below). The upper edge R and the lower edge L are the means of
their four probes, in 1/16 code. The opening is R - L - 1 plus the dither
figure of the loop, rounded to whole codes, and its centre is (R + L) / 2
rounded to the nearest code, halves down. When every part fails at the start
offset, the opening is 0 codes wide and centred on the start, and the pair
takes no more probes.

A window sees a narrower eye than the lane has, for three reasons, and the
search corrects each of them. The data clock moves within a window by the
bang-bang dither and, at a frequency offset, by the one-code steps that follow
it. A window fails at the extreme of that motion, so the dither figure, which
is the mean spread of the edge code in 8 words, is added to the opening. At
200 ppm the bit grid also slides about 6.5 codes past the interpolator codes
within a window, so a window that fails on any error sees the worst
alignment. The clean parts of the last window give the share of the
alignments at which that offset is still open. Finally, the offset where a
single probe ends varies by about one code from probe to probe, and the four
probes average this out.

Bring-up keeps the first of the widest pairs, sets it, waits 5 tau, walks the
data offset to its centre, and checks 1024 words. It ends in DONE when that
check has no error and the checker is locked and no slicer failed
calibration, otherwise in FAILED. It also ends in FAILED, without the check,
when no pair has an opening or when no acquisition attempt locks.

With CONTROL bit ``ctle_skip`` set, the search measures only the pair of
register CTLE. With bit ``centre_skip`` set, bring-up skips the search, sets
the pair of register CTLE after ACQUIRE, waits 5 tau and checks at the data
offset of register DATA_OFFSET.

In run 2 of the table under Verification, where the openings were 5 to 19
codes wide, a whole bring-up took 28,851 word clocks, and in the logic bench
(run 7) it took 36,737 to 38,885. The longest possible one, with the slowest
calibration, lock only at the fourth acquisition attempt and every pair open
over the whole range of the search, is about 56,000 word clocks: 256 + 310 +
2121 + 310 + 4096 for reset, calibration and acquisition, 16 times about 2970
for the search, and 310 + 53 + 8 + 1024 for the final pair and the check.
Each pair then takes 310 for the pair wait, 37 windows for the first probes,
6 later probes of at most 4 windows and the walk back to the start.

Retime window
~~~~~~~~~~~~~

Each edge decision reaches the logic through a ``retime`` on the data clock, so
the data pair that it is filed under depends on where the edge slicer's output
changes against the ``dclk`` edges. A data offset o puts the edge clock
16 - o codes after the data clock, 1.95 ps a code. Up to o = +16 the edge
sample follows the data sample of its pair, and from +17 on it comes before
it. The model files each edge decision under the latest data sample before
it, so from +17 on it files the decision one pair earlier. The transistors
file it as at offset 0 for longer, until the slicer's output change crosses
the ``dclk`` edge at the retime.

The divider and demultiplexer bench (``bench/demux.py``) measures this with
both edge slicers, their trim DACs at code 32, on a real ``clk_e`` from the
edge ``clk_buf``, and both retimes on ``dclk`` and ``dclkb`` from the data
``clk_buf``, on the lane's supplies with the aggressor. Its edge clock runs
one code a period fast, so each edge decision meets the next offset, and E0
sweeps the whole codes from -32 to +31 while E1 takes the half codes between.
The decisions have full swing and alternate, so that each retime output names
the decision it holds. The table gives the first offset above 0 at which a
decision is no longer filed as at offset 0 (rising decisions are then filed
one pair earlier, and falling ones are lost), and the window around offset 0
in which every decision of both slicers is filed as at offset 0 with at least
10 ps of setup and of hold at the retime, after the retime flop's own setup
and hold time for that data direction. No decision changes pair below 0 down
to -32. All figures are schematic figures from the runs of the working tree of
d8be7ef, ``.venv/bin/python bench/demux.py --corner C --wire W``.

======  =========  ==========================  ================
corner  wire       pair changes from (E0, E1)  window
======  =========  ==========================  ================
tt      1          +21, +20.5                  -32 to +15
tt      2          +21, +22.5                  -28.5 to +17
ss      1          +23, +22.5                  -28.5 to +18.5
ss      2          +23, +22.5                  -24 to +19
ss_rc   1          +21, +22.5                  -30 to +16.5
ss_rc   2          +23, +22.5                  -24.5 to +18.5
ff      1          +21, +20.5                  -32 to +16.5
ff      2          +21, +20.5                  -32 to +16.5
======  =========  ==========================  ================

The hold margin is least at the top of the window and shrinks by about 2 ps a
code above it, to between -0.9 and 5.4 ps at the last offset filed as at
offset 0. A margin below 0 on a decision that was still taken means that the
probe's hold time, taken with another data edge, is a little pessimistic
there. The setup margin is least at the bottom, where the edge sample lies
1.5 UI after the data sample. The window's narrowest ends are -24 (ss,
wire 2) and +15 (tt, wire 1).

The search therefore steps the data offset only from -22 to +14
(``SCAN_BOTTOM`` and ``SCAN_TOP`` in ``bringup``), inside the window at every
corner, and the model is unchanged: over that range it files every edge
decision as the transistors do. Inside the range the retime's least hold
margin is 13.6 ps (tt, wire 1, E0 at +14) and its least setup margin 16.1 ps
(ss, wire 2, E1 at -21.5). The data eye lies between -16 and +16, where
the data clock meets the crossings, and the widest opening in the logic bench,
29 codes centred on 0 against a model eye of 27.9 codes, differs from the
model's eye no more than the narrower ones do. The rows ``retime_window_low`` and ``retime_window_high`` fail
when the window no longer covers the range. A decision of a small input, as
at a crossing in the lane, reaches the retime later than these full-swing
decisions, which widens the hold side and narrows the setup side, and the
bottom of the range lies 2 codes inside the window for that reason.

Starting from a given code
~~~~~~~~~~~~~~~~~~~~~~~~~~

Parameter ``START_CODE`` of ``rx_logic`` (default 16) sets the edge phase and
edge code after reset, and the data code starts 16 codes lower. At any time,
a write to register PHASE_LOAD loads the phase with the written code and
clears the frequency. The codes then walk there one update at a time while
the loop holds, and the loop resumes once the edge code has arrived.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Port
     - Direction
     - Width
     - Function
   * - ``c4``
     - in
     - 1
     - 2 GHz line clock from the lane
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``lines``
     - in
     - 16
     - demultiplexer lines, ``lines[4s + q]`` for slicer s (D0, D1, E0, E1) and line q
   * - ``word_clk``
     - out
     - 1
     - ``c4`` / 4, the logic's 500 MHz clock
   * - ``ctle1``, ``ctle2``
     - out
     - 2 each
     - CTLE boost codes, 0 flat, 3 most boost
   * - ``cal``
     - out
     - 1
     - shorts the gain stage's input during calibration
   * - ``trim_d0``, ``trim_d1``, ``trim_e0``, ``trim_e1``
     - out
     - 6 each
     - trim codes, offset binary, 32 is zero, a higher code moves the threshold up
   * - ``pi_d_unit``
     - out
     - 16
     - data interpolator unit lines, bit k is t_k
   * - ``pi_d_sign``
     - out
     - 2
     - data interpolator sign lines {si, sq}
   * - ``pi_e_unit``
     - out
     - 16
     - edge interpolator unit lines, bit k is t_k
   * - ``pi_e_sign``
     - out
     - 2
     - edge interpolator sign lines {si, sq}
   * - ``code_d``, ``code_e``
     - out
     - 6 each
     - codes that the data and edge lines stand for, for status only
   * - ``rx_data``
     - out
     - 32
     - recovered data word, d[0] earliest in bit 0
   * - ``rx_valid``
     - out
     - 1
     - ``rx_data`` holds a new word, high every word clock after the first
   * - ``reg_addr``
     - in
     - 6
     - register word address
   * - ``reg_write``
     - in
     - 1
     - write strobe, sampled on the rising edge of ``word_clk``
   * - ``reg_wdata``
     - in
     - 32
     - write data
   * - ``reg_rdata``
     - out
     - 32
     - registered read data, one word clock after ``reg_addr``
   * - ``ready``
     - out
     - 1
     - bring-up ended in DONE
   * - ``fault``
     - out
     - 1
     - bring-up ended in FAILED

``ready`` and ``fault`` are never high together. A slicer that failed
calibration makes bring-up end in FAILED even when the final check passed.
All outputs are registered. ``word_clk`` comes from a ``c4`` flop through a
gate, and every other output belongs to the ``word_clk`` domain.

Registers
---------

The register port is synchronous to ``word_clk``. A write takes effect at the
rising edge where ``reg_write`` is high, and ``reg_rdata`` shows the register
that ``reg_addr`` named at the previous rising edge. Unused bits read 0 and
reserved write bits are ignored. Addresses 0x00 to 0x06 are read-write, the
rest are read-only.

.. list-table::
   :header-rows: 1
   :widths: 8 15 12 10 55

   * - Address
     - Name
     - Field
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - 0
     - 0
     - restart bring-up, written 1, reads 0
   * -
     -
     - 1
     - 0
     - ``pair_swap``, D1 and E1 first in each pair, inverted by bring-up
       after an acquisition attempt without checker lock
   * -
     -
     - 2
     - 0
     - ``ctle_skip``, search only the pair of register CTLE
   * -
     -
     - 3
     - 0
     - ``centre_skip``, no search, use registers CTLE and DATA_OFFSET
   * - 0x01
     - CTLE
     - 3:0
     - 0xA
     - CTLE pair for calibration, acquisition and the skips, ctle1 in
       bits 3:2 and ctle2 in bits 1:0
   * - 0x02
     - GAIN
     - 7:0
     - 64
     - ``kp``, proportional gain in 1/256 code per vote (64 is 0.25 code)
   * -
     -
     - 15:8
     - 32
     - ``ki``, integral gain in 1/65536 code per word per vote
   * - 0x03
     - DATA_OFFSET
     - 5:0
     - 0
     - signed data offset, -32 to 31 codes, reads sign-extended, written by
       bring-up while it searches and centres
   * - 0x04
     - CODE_OVERRIDE
     - 5:0
     - 0
     - data code override value
   * -
     -
     - 8
     - 0
     - data code override enable
   * -
     -
     - 21:16
     - 0
     - edge code override value
   * -
     -
     - 24
     - 0
     - edge code override enable, holds the loop
   * - 0x05
     - PHASE_LOAD
     - 5:0
     - 0
     - a write loads the loop phase with this code and clears the frequency,
       reads the last code written
   * - 0x06
     - TAU
     - 7:0
     - 62
     - offset-loop time constant in word clocks
   * - 0x07
     - WORDS
     - 19:0
     - 0
     - word clocks from reset or restart to DONE or FAILED, saturating
   * - 0x08
     - STATUS
     - 3:0
     - 0
     - bring-up state code
   * -
     -
     - 4, 5
     - 0
     - ``ready``, ``fault``
   * -
     -
     - 6
     - 0
     - ``measuring``, a trim or checker window is counting
   * -
     -
     - 7
     - 0
     - checker lock
   * -
     -
     - 8
     - 0
     - ``cal``
   * -
     -
     - 9
     - 0
     - loop tracking (running, and the edge code at the phase)
   * -
     -
     - 10
     - 1
     - data code equals its target
   * -
     -
     - 11
     - 0
     - ``pair_swap`` in use
   * -
     -
     - 15:12
     - 0
     - fault cause: calibration fail (bit 12), no opening (13), check errors
       (14), checker not locked (15)
   * -
     -
     - 19:16
     - 0xA
     - CTLE codes driven, ctle1 in bits 19:18
   * -
     -
     - 25:20, 31:26
     - 0
     - late and early votes of the last word
   * - 0x09
     - CODES
     - 5:0, 13:8
     - 0, 16
     - codes that the data and edge lines stand for
   * -
     -
     - 21:16
     - 16
     - integer part of the loop phase
   * - 0x0A
     - FREQ
     - 31:0
     - 0
     - loop frequency, signed, 1/65536 code per word
   * - 0x0B
     - ERROR_COUNT
     - 31:0
     - 0
     - checker errors, saturating, a write clears it
   * - 0x0C
     - TRIM
     - 5:0, 13:8, 21:16, 29:24
     - 32 each
     - trims of D0, D1, E0 and E1 at the slicers: the calibration's, or
       TRIM_OVERRIDE's while it is enabled
   * - 0x0D
     - CAL_STATUS
     - 3:0, 7:4
     - 0
     - done and fail flags, D0 in bits 0 and 4 up to E1 in bits 3 and 7
   * -
     -
     - 13:8 to 31:26
     - 0
     - updates taken by D0, D1, E0 and E1 (6 bits each)
   * - 0x0E
     - SEARCH
     - 6:0, 13:8
     - 0
     - width and signed centre of the widest opening so far
   * -
     -
     - 19:16, 23:20
     - 0
     - its pair, and the pair being measured
   * -
     -
     - 24
     - 1
     - scanning upward
   * - 0x0F
     - CHECK
     - 15:0
     - 0
     - errors of the final check window, saturating
   * - 0x10 to 0x1F
     - OPENING
     - 6:0, 13:8, 15
     - 0
     - width, signed centre and measured flag of pair p at address 0x10 + p
   * - 0x20
     - PHASE
     - 21:0
     - 0x100000
     - loop phase, 6 integer and 16 fraction bits of a code
   * - 0x21
     - DITHER
     - 7:0
     - 0
     - dither figure of the loop in 1/16 code, measured while bring-up
       searches
   * - 0x22
     - TRIM_OVERRIDE
     - 5:0, 13:8, 21:16, 29:24
     - 0
     - trims of D0, D1, E0 and E1 for the slicers while bit 31 is set
   * -
     -
     - 31
     - 0
     - enable: the slicers take these trims, and bring-up starts no
       calibration, so CAL_TRIM ends at once; cleared, the slicers take the
       calibration's trims again. Set it before a bring-up starts (in reset's
       bias wait or before a restart): a calibration already running goes on
       against the written trims

One unit of FREQ is 1/65536 code per word, which is 0.0149 ppm. A data rate
200 ppm below the rate of the bench clock needs a FREQ of about +13,400, and
the saturation at 65,535 is about 980 ppm. Each vote moves the phase by
``kp`` / 256 code plus FREQ, and FREQ by ``ki``.

Timing exceptions
-----------------

The flow must know three crossings between ``c4`` and ``word_clk``, each of
which is arranged to have at least half a word clock:

- The lines launch on the rising edge of ``c4`` and are captured on its
  falling edge, and the captured lines reach the assembly flops half a ``c4``
  cycle later.
- The assembled word changes at the ``c4`` edge where ``word_clk`` falls and is
  taken at the next rise of ``word_clk``, 1 ns later.
- The word-clock reset is released at a fall of ``word_clk``, 1 ns before its
  next rise.

The interpolator lines leave the logic from ``word_clk`` flops and are not
timed against the interpolators' clocks. An update changes one line, so
wherever it lands in the interpolator's period the phase moves by one code at
most.

Verification
------------

You run the checks from the project root:

.. code-block:: console

   mkdir -p build/logic
   verilator --lint-only -Wall --top-module rx_logic rtl/*.sv
   iverilog -g2012 -Wall -s rx_logic -o build/logic/rx_logic.vvp rtl/*.sv
   iverilog -g2012 -Wall -s unit_bbpd -o build/logic/unit_bbpd.vvp tb/unit_bbpd.sv rtl/*.sv
   vvp -n build/logic/unit_bbpd.vvp
   python3 tb/run_reset.py --require-zero
   python3 tb/run_reset.py --require-zero --simulator verilator
   tb/synth_check.sh
   python3 tb/run_logic.py

The other module tests (``unit_prbs7_check``, ``unit_cdr_loop``,
``unit_pi_encode`` and ``unit_rx_logic``) build and run like ``unit_bbpd``.
Each prints a PASS or FAIL line per check, then its count of checks and
failures, and exits non-zero when a check failed. ``tb/run_reset.py`` prints
``reset_unknown_outputs``, the number of outputs that held an x or z bit at any
sample, as its last figure. It exits with 2 when it cannot run, and with
``--require-zero`` also with 1 when an output was unknown or off its reset
value. With ``--simulator verilator`` it runs the same test two-state, where
every flop starts at zero, so an output that stays at zero instead of taking
its reset value while ``rst_n`` is low from time zero counts as off its reset
value. ``tb/synth_check.sh`` runs a generic Yosys synthesis without a Liberty
file and prints the cell count, and fails on any error.

``unit_pi_encode`` checks the encoder against a decoder of its own, built from
the quadrant table. It walks every code to every code, with each boundary code
entered from both sides, and requires each walk to take exactly its distance
plus one update per boundary passed. It also checks the line sequences across
the four boundaries and the 63/0 wrap in both directions, a code that stops on
a boundary, a target that turns back after a sign update, targets 31 and 32
codes away, a seeded wandering target and a reset. Its monitor checks the line
rules on every update apart from the encoder's assertions. ``unit_cdr_loop``
runs the loop with both encoders, including the slew of 16 codes in 17 words
at full speed and a phase load 34 codes away while the data code is still
walking. It also measures the dither figure of a still clock, of one-code
dither and of two-code dither, which must come out at 0, at 15 to 18 and at
30 to 36 sixteenths of a code. ``unit_prbs7_check`` checks that the reference
matches the bits sent over words with flipped bits and an inverted word, that
after a slip of one bit it takes the new alignment from the first word
without errors (two words off the reference), and that while it runs on it
keeps the old alignment (every word off).

``unit_rx_logic`` closes the loops around a behavioural lane in the
testbench: a PRBS7 stream with a frequency offset and sinusoidal jitter, a
hard eye whose width depends on the CTLE pair and is widest at pair 9
(0.64 UI), a data skew of +0.1 UI (an expected centre of -3 codes), and
slicers with a fixed offset, a 3.5 mV trim step and 4 mVpp of noise while
``cal`` is asserted. The lane decodes the lines into codes with its own table.
The testbench checks the line rules, the one-step rule and the 5 tau waits at
every edge, and that the lines change only at the rise of ``word_clk``. It
measures the tracking over 2000 words after bring-up in the +200 ppm and
-200 ppm cases. The edge error is the distance of the edge clock from the
nearest data crossing, and the data point is the distance of the data clock
from the eye centre, both without the lane's random noise. The data point must
stay inside the eye less that noise (0.02 UI), and the loop must wait only for
sign updates and never reach the step clamp. After the full search it compares
the opening of every pair with the lane's eye less its noise of 0.02 UI on
each side, which must agree within 2 codes, and reads the dither figure,
which must lie between 0.5 and 3 codes. Two cases check the search for the
pair order: a lane with D1 first where ``pair_swap`` is left at 0, which
must end in DONE with ``pair_swap`` set after exactly one change, and a lane
whose eye is shut, which must end in FAILED with the cause "checker not
locked" alone after exactly three changes. Its figures come from that
behavioural lane, not from the real-number model, which is the subject of the
logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Run
     - Check
     - Result
   * - 1
     - Verilator lint, Icarus compile, both with ``-Wall``
     - no warnings
   * - 2
     - ``unit_rx_logic`` (Icarus 13), full search at +200 ppm with 0.3 UIpp
       at 4 MHz
     - DONE after 28,851 word clocks, pair 9 with a 19-code opening centred
       at -3, every opening within 1.32 codes of the lane's eye less noise,
       dither figure 21 (1.31 codes), trims within one code of the slicer
       offsets, no error in 2000 words after bring-up
   * - 2
     - same test, E1 offset +150 mV, ``ctle_skip``
     - E1 timed out after 40 updates at trim 63, D0, D1 and E0 done,
       FAILED with cause calibration after 7248 word clocks
   * - 2
     - same test, ``centre_skip`` at -200 ppm with 0.3 UIpp at 4 MHz from
       code 50, then ``pair_swap`` on a lane with D1 first
     - DONE after 3402 word clocks with no error in 2000 words, and DONE
       with correct trims
   * - 2
     - same test, phase loads 4 to 60 codes from lock at -200 ppm with jitter
     - error-free for 64 words after at most 182 word clocks
   * - 2
     - same test, D1 first with ``pair_swap`` left at 0, then the eye shut
     - DONE after 4744 word clocks with ``pair_swap`` set after one change,
       then FAILED with the cause "checker not locked" after three changes
   * - 2
     - same test, line rules, one-step rule and 5 tau waits
     - 0 violations over 58,778 updates with 26,087 code changes and 1150
       sign changes, no encoder assertion failed, 36 checks and 0 failures
   * - 3
     - ``unit_rx_logic`` built with Verilator 5 (``--binary --timing``)
     - output identical to run 2, 0.6 CPU seconds for the run against 78 in
       Icarus
   * - 4
     - ``unit_bbpd``, ``unit_prbs7_check``, ``unit_cdr_loop``,
       ``unit_pi_encode``
     - 72, 17, 33 and 21 checks, 0 failures, ``unit_pi_encode`` with 4352
       walks and 177,022 updates
   * - 5
     - ``tb/run_reset.py``, then with ``--simulator verilator``
     - ``reset_unknown_outputs = 0``, ``reset_value_mismatches = 0`` in both,
       against 9 mismatches two-state with the word-clock reset of the
       previous revision, which was cleared rather than set
   * - 6
     - ``tb/synth_check.sh`` (Yosys 0.69, generic gates)
     - 7887 cells, 1028 flops, 0 warnings
   * - 7
     - ``tb/run_logic.py``, the logic bench around the real-number model at
       tt, wire 1 (Verilator 5), then ``tb/run_reset.py`` (Icarus 13)
     - ``failures = 0`` of 26 cases, ``reset_unknown_outputs = 0``,
       ``cpu_seconds = 98.7``, as detailed under Logic bench

The tracking figures of run 2 follow, in codes. The eye half-opening of the
lane at pair 9 is 10.24 codes.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Case
     - Edge error rms
     - Edge error range
     - Data point range
     - Boundary passages (held words)
     - Words at the step clamp
   * - +200 ppm
     - 0.89
     - -2.24 to 2.31
     - -2.04 to 2.53
     - 26
     - 0
   * - -200 ppm
     - 0.89
     - -2.73 to 2.24
     - -2.98 to 2.44
     - 25
     - 0

The step clamp never engaged, so the loop never asked for more than one code
per word, and the slew limit cost one held word at each boundary passage.
In an earlier run of the same testbench, before the search took its present
form, and with windows of 20,000 words, the rms edge error was 0.85 and
0.88 codes, against 0.82 and 0.83 codes on a copy of the logic in which a sign
moved together with its unit, which breaks the line rules. That comparison was
not repeated.

The module tests were also run on copies of the logic with a deliberate slip,
and each slip was caught. A swapped vote sign or an edge stream shifted by one
bit fails ``unit_bbpd``, a wrong PRBS tap fails ``unit_prbs7_check``, and a
wait of 4 tau fails the 5 tau check of ``unit_rx_logic``. The reset test counts
one unknown output when the reset of register TAU is removed, and five when the
sign lines lose their reset. An encoder that moves a sign together with its
unit fails ``unit_pi_encode`` and ``unit_rx_logic``, both in their own line
checks and in the encoder's assertions, which failed 9211 and 730 times in
Icarus and stopped ``unit_pi_encode`` in Verilator at the first such update.
An encoder that sets the sign of a boundary while the code stays at its target
fails ``unit_pi_encode``, and a data target taken from the edge target instead
of the edge code fails the phase-load check of ``unit_cdr_loop``, where the
two codes walked 28 steps in opposite directions. A reference that also takes
its bits from words with errors fails ``unit_prbs7_check`` at the inverted
word and after the slip, one that ignores ``flywheel`` fails its check of the
running reference, and a dither figure read one bit too low, so twice too
large, fails ``unit_cdr_loop`` with 35 and 66 sixteenths for one-code and
two-code dither.

Logic bench
~~~~~~~~~~~

The logic bench (``tb/logic_bench.sv``) closes the logic's loops around the
real-number model. Its top module instantiates ``rx_model``, which wraps the
real ``rx_logic`` in the model of the channel, CTLE, gain stage, slicers,
interpolators and demultiplexers with the parameters of the typical corner and
wire load 1. You run it from the project root:

.. code-block:: console

   python3 tb/run_logic.py

The runner builds the bench once with Verilator (``--binary --timing``), runs
each case as a run of its own with a fixed seed, and then runs
``tb/run_reset.py`` in Icarus. It prints every check as a PASS or FAIL line
with its figures, a verdict line per case and a table of the cases, and ends
with ``failures`` (the number of cases that failed), ``cpu_seconds`` and
``reset_unknown_outputs``. The log of each case is kept in
``build/logic_bench`` (in ``SIGNOFF_DIR`` when that is set), and the bench is
built there from nothing on every run. The runner exits with 2 when it cannot
build or run, when the reset test gives no figures, or when a case's output is
missing, garbled or short of the checks that its kind must make, and such a
case counts as failed. With ``--require-pass`` it also exits with 1 when a
case failed or an output was unknown after reset.

Every case runs twice, once with the model's demultiplexers delivering D0
first and once D1 first (model plusarg ``d1_first``), and bring-up must find
the order by itself both times. The pads are idle while ``cal`` is asserted
except in ``cal_prbs7``, where the model passes the data through the front
end's measured response under ``cal``. No case applies sinusoidal jitter, so tracking
with 0.3 UIpp at 4 MHz is covered only by ``unit_rx_logic``.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Case
     - Settings
     - Checks
   * - ``lock_start``\ N
     - 0 ppm, search skipped at the register codes (CTLE pair 10, data offset
       0), start code N written to PHASE_LOAD during the bias wait. N is 16
       first, then every 8 codes from the edge code where that case settled.
     - DONE with the lane's pair order, lock within 1024 word clocks of the
       loop's start or of the last change of pair order, no PRBS7 error from
       lock to 3000 word clocks after DONE
   * - ``full_0ppm``
     - 0 ppm, full bring-up
     - DONE with the lane's pair order, every trim within one code of the
       model's, all 16 pairs measured, data offset at the chosen centre with
       the chosen pair driven, no error in the final check of bring-up nor in
       the 4096 words after DONE
   * - ``full_p200ppm``, ``full_m200ppm``
     - +200 ppm, -200 ppm, full bring-up
     - as ``full_0ppm``, and every measured pair's opening within 2 codes of
       the model's eye width, and a chosen pair whose model eye is within
       1 code of the widest
   * - ``cal_e1_p200mv``, ``cal_d0_m200mv``
     - 0 ppm, +200 mV on E1 or -200 mV on D0, beyond the trim range of
       the committed typical parameters (ends at -141 mV on E1 and +121 mV
       on D0), search at the register pair
     - FAILED with the calibration cause, the slicer beyond the trim range
       failed after exactly 40 updates at the rail toward its offset, the
       other three done within one code of the model's trims
   * - ``cal_prbs7``
     - 0 ppm, full bring-up with PRBS7 at the pads while ``cal`` is asserted
       (model plusarg ``cal_data``)
     - as ``full_0ppm``, and the parameters hold the front end's measured
       response under ``cal`` at the calibration pair

Every case also makes these checks over its whole run:

- While ``rst_n`` is low from time zero, the outputs hold their reset values
  (the lines of codes 0 and 16, trims of 32, ``cal`` low, CTLE codes 2 and 2).
  Verilator starts every flop at zero, so this fails when the word-domain
  flops miss their reset.
- S5: at every rising edge of ``c4``, each interpolator's lines are decoded
  with the bench's own quadrant table, and the code may move by one step at
  most.
- S1 and C4: at most one of the 18 lines changes per update, the unit lines
  stay a thermometer, and a sign changes only while its pair carries no units
  before and after. The bench counts its own violations, those of the model's
  interpolators and those of the logic's encoders, and all must be 0.
- S3: ``cal`` and the CTLE codes never change while STATUS bit ``measuring``
  is high, and every measurement starts at least 310 word clocks after the
  last change. That is 5 tau with register TAU, and more than five times the
  model's slowest offset-loop time constant (79.3 ns with ``cal``, 40 word
  clocks, so 200).
- D5: ``offset_cal`` counts no word within 18 word clocks of a trim change,
  16 for the DACs' 30 ns and 2 for the capture of the decisions.

Lock is 64 consecutive words in which the bench's own PRBS7 check finds no
error and every sample of the model's E0 lies within 4 codes of a data
crossing. A bit's pulse is centred at the slicers half a UI plus the
front-end delay of the pair in force after its launch, and the crossings lie
half a UI either side. Error-free words alone do not make lock, because the
model's eye is wide enough to give them long before the loop arrives. The trim
that the model calls for is the code whose threshold, with the slicer's extra
offset, lies nearest the slicer input with ``cal`` asserted and the offset loop
settled. Beyond the trim range, calibration must end at the rail toward it.

The model's eye width per CTLE pair comes from the parameter file
(``eye_width_codes``), where the characterisation writes it. For each data
slicer the slicer input is built as the model builds it: the pulse at the gain
stage input, positive for a one and negative for a zero, summed over a
repeated PRBS7 period, plus the pair's settled residual offset, through the
gain stage's transfer. The threshold is that of the trim code nearest the
settled input with ``cal``. A sampling instant passes when every bit clears the
threshold by one sigma of the slicer's total noise, its own and the front
end's through the gain stage's small-signal gain. With D0 and D1 at their own
sampling delays per data code, a code is open when both pass, and the width is
the longest run of open codes, averaged over the alignment of the bit grid in
0.25 ps steps across one UI. At tt, wire 1 it ranges from 0 codes (pair 0)
to 29.60 codes (pair 2). The eye's edges are steep, so one sigma more or less
moves a width by about 0.1 code.

The results of run 7 follow. Each figure comes from the model. The two
calibration-failure rows come from a later run of ``tb/run_logic.py`` on the
typical parameters of the widened trim DAC, whose range brought a 150 mV
offset on E1 back within reach, so those cases now set 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Case
     - Result
     - Figures (D0 first, D1 first)
   * - ``lock_start``\ N, N = 16, 20, 28, 36, 44, 52, 60, 4
     - PASS
     - The first case settled at edge code 12, so the starts include 16 and
       32 codes away. Lock after 0 to 265 word clocks from the loop's start
       with D0 first (the longest from 60, 16 codes away), and 4 to 68 word
       clocks after the one change of pair order with D1 first. No PRBS7
       error in 5117 to 5382 words after lock, edge sampling error -1.81 to
       2.80 codes.
   * - ``full_0ppm``
     - PASS
     - DONE after 37,223 and 38,885 word clocks, trims 35, 32, 36 and 37 as
       the model calls for, pair 2 with a 30-code opening centred at 0, no
       error in the final check nor in 4143 words after DONE. The openings
       lie 0 to +1.58 and -0.53 to +1.58 codes from the model's eye, which
       this case does not check.
   * - ``full_p200ppm``
     - PASS
     - DONE after 37,098 and 37,341 word clocks at pair 2 (model eye 29.60
       codes, the widest) with a 30-code opening centred at 0, no error after
       DONE, openings -0.86 to +0.91 and -0.17 to +1.00 codes from the
       model's eye
   * - ``full_m200ppm``
     - PASS
     - DONE after 36,737 and 37,508 word clocks at pair 2 with a 30-code
       opening centred at 0, no error after DONE, openings -0.20 to +0.91
       codes from the model's eye in both
   * - ``cal_e1_p200mv``
     - PASS
     - E1 failed after 40 updates at trim 0, the others done at 35, 32 and
       36, FAILED with cause calibration after 7788 and 8672 word clocks
   * - ``cal_d0_m200mv``
     - PASS
     - D0 failed after 40 updates at trim 63, the others done at 32, 36 and
       37, FAILED with cause calibration after 7603 and 8493 word clocks
   * - every case
     - PASS
     - reset values, S5, S1 and C4 with 0 violations (up to 21,422 updates
       per case), S3 with the shortest wait 310 word clocks, D5 with the
       shortest settling 20 word clocks

The eye-width check of R6 failed at +200 and -200 ppm with the previous
revision of the search, which took one window of 32 words per offset, ended
each direction at the first window with an error and reported R - L - 1. With
the present parameter file its openings lay +0.80 to -3.42 codes from the
model's eye, and 2 to 8 of the 16 pairs missed by more than 2 codes in each
of the four cases. A window that fails on any error finds each edge at the
extreme of the data clock's motion within it, which the bench measured from
the model's D0 sampling instants at 2.70 to 2.77 codes peak to peak at +200
and -200 ppm and at 1.42 to 1.48 codes at 0 ppm.

The remedies were compared with the same bench and the previous parameter
file, whose D1 and E1 sampling delays near code 0 differed by up to 3.9 ps.
Windows of 16, 64 or 96 words, error thresholds of 3 to 30 errors, and a
proportional gain of 32, 16 or 8 during the search each left pairs more than
2 codes off in at least one of the four cases. The lower gains reduced the
motion only to about 2 codes, because at 200 ppm the one-code steps and the
interpolators' INL remain, and 0.3 UIpp of jitter at 4 MHz needs the gain of
64 to be tracked. Adding the dither figure to a single scan, evaluated on the
recorded windows, left an rms spread of 0.7 to 1.0 codes and 2 to 6 misses in
120 pairs on other seeds. Longer windows and repeated probes at the edge then
showed that the windows there disturbed the loop. Their wrong data decisions
made the phase detector move the edge clock by several codes, and in some
runs the loop slipped by a whole UI, which gave openings up to 14 codes too
small. In 48 runs of the full cases with the search described here, the
present parameter file and other seeds, the edge clock spread more than
6 codes within 2125 of 30,120 windows when the phase detector used the data
decisions, in 46 of 31,645 when the votes of words with errors were dropped,
and in none of 31,637 with the PRBS7 reference. Holding the loop from the
first error in a window removed the disturbances as well, but it stopped the
loop tracking sinusoidal jitter. In ``unit_rx_logic`` the openings of pairs 1
to 3 then fell to 0 to 3 codes, and they fell the same way when the votes of
words with errors were dropped.

On 8 further runs of each of the six full cases with seeds 898 to 1021, both
pair orders included, the openings lay -0.9 to +1.5 codes from the model's eye
at +200 and -200 ppm (mean +0.33, rms spread 0.41) and 0 to +1.8 codes at 0 ppm
(mean +0.67). No pair was more than 2 codes off among the 720 measured, pair 0
left out, and no other check failed. These runs are not part of
``tb/run_logic.py``.

The bench was also run on a copy of the project with
``tests/faults/logic_cal_timeout.patch`` applied, which makes the calibration
time-out compare the update count with 40 instead of 39. The slicer beyond
the trim range then ends its search without its fail flag and bring-up ends in
DONE, so the four calibration cases failed and the runner gave
``failures = 4``, all other cases passing.

The runner took 98.7 CPU seconds in run 7, of which 69.7 went to building
the bench, 111.2 in a repeat with the same output while the module tests ran
beside it, and 102.5 with the planted fault.

The logic has not been through the OpenROAD flow or a timing analysis. The
longest word-clock path is expected in ``cdr_loop``, from the vote through the
integral and proportional sums and the phase to the edge encoder's next code,
and from there through the data target to the data lines. The phase
detector's input now also comes from the checker's reference, whose bits are
XOR chains up to five deep from the reference register, ahead of the vote
counts.
