Divider and demultiplexer failures
==================================

Dynamic flip-flops gave no operating point
------------------------------------------

The first cut of clkdiv, retime and demux4 used true single-phase clocked
(TSPC) flip-flops. With the clock held low at the operating point, their
precharged and clocked output nodes are set by leakage alone. On the testbench
with two demux4 blocks and a retime, ngspice found no operating point through
gmin stepping, source stepping or the transient start, and the divider on its
own converged with its divide-by-2 node at 0.42 V. All three blocks now use
static transmission-gate master-slave flip-flops with clocked keepers. Every
node is driven or held, and the operating point converges with every latch at
a rail.

Later, to cut the device count, demux4 and retime went back to TSPC flip-flops,
this time with a 100 Mohm leak to vss on every node that floats while the clock
holds, as the interpolator's flops have. With the leaks left out, a demux4 with
its clock held low again gave no operating point at ff (0 C). With them, the
operating point converges at every corner and wire load. clkdiv keeps its static
toggles, because its outputs must come in complementary pairs and c4 sets the
load edge of every demux4.

The load edge crowded the dclkb data at ss
------------------------------------------

The parallel register of demux4 is loaded on the rising edge of c4, which
follows a rising edge of dclk through the divider. In the first version the
load flip-flops took the shift register outputs directly. At tt the load edge
came 34 ps after the data transitions of the demux4 on dclk and 21 ps before
those of the demux4 on dclkb. Every delay stretches at ss, and at ss with
wire = 2 the gap on the dclkb side fell to 3 ps, less than the hold time of a
transmission-gate flip-flop. The taps to the load flip-flops then passed
through two minimum inverters, which delayed their transitions and left 22 to
24 ps before and 30 to 31 ps after the load edge at tt, and 30 ps and 20 ps at
ss with wire = 2. The TSPC demux4 that replaced it needs no tap delay, since
its own shift register is slower. Its transitions come 21 to 37 ps before the
load edge and 18 to 37 ps after it over the corners and wire loads.

The testbench first took each word as the four bits sampled before the c4
edge. That holds only while c4 lags dclk by less than half a period. At ss the
lag reaches 64 ps, and the check reported 37 false line errors on the demux4
on dclkb. The testbench now ends the word at the dclk edge that starts c4, or
at the dclkb edge before it.

Flip-flop clocks at mid-rail in the operating point
---------------------------------------------------

With dclk taken from clk_buf, the operating point of the first TSPC demux4
failed at tt. At the operating point the self-biased stages of clk_buf hold all
of its outputs at their trip point (0.337 V at tt), so the demux4's clock
inverter, of the same ratio, sat at its own trip point and left every flop clock
near mid-rail. The first inverter of the clock buffer in demux4 (2 and 4 fins)
and in retime (1 and 3 fins) now trips low, so the flop clock sits at vddd at the
operating point, which then converges at every corner. The low trip also brings
the sampling edge earlier, and the divider driver still sees the same number of
fins.

The static toggles of clkdiv give no operating point with dclk at mid-rail
either. The testbench therefore drives dclk and dclkb from its own inverters in
its main run, and uses clk_buf only in two small probe circuits that hold no
clkdiv.

Held-high output fell through the trip point
--------------------------------------------

When a TSPC flip-flop samples a 0 twice in a row, its output node qb holds high
into the next rising edge. The clock then opens the output stack while the
precharged node b is still high, and qb discharges until b falls. With minimum
devices in the b stack, qb fell to 0.26 V at tt, below the restoring inverter's
trip point of 0.337 V, so the restored output glitched. The b stack now has
three fins per device, b falls first, and the lowest held-high level at tt is
0.47 V. The testbench reports the worst held level of every restoring inverter
input against its trip point as ``dynamic_margin_mv``, which covers charge
sharing, clock feedthrough and leakage together and must stay above a tenth of
the supply. It is at least 102 mV (ss, wire = 2) in the runs at the four corners
and both wire loads and at ff with 105 C and 0.665 V.

Hold time of the first flip-flop
--------------------------------

The first shift flip-flop takes the slicer's latch output, which changes 12.4 ps
(ff, wire = 1) to 22.7 ps (ss, wire = 2) after the rising edge of clk_d at the
earliest. The divider driver lags the slicer driver by 0.7 to 1.4 ps. The TSPC
flip-flop must hold rising data until its b node has discharged, and its hold
time, from dclk at the demux4 pin, was 14.5 ps at tt, which left -0.7 ps of
margin. The stronger b stack brought it to 11.2 ps, 2.5 ps of margin at tt and
2.7 ps at ff. Two minimum inverters now delay d inside demux4, and the margin
is at least 10.0 ps (ff, wire = 1) over the corners, wire loads and the fast
process at 105 C. The testbench measures the hold time with clk_buf's divider
driver and the slicer's timing with both of its drivers, and prints the margin
as ``slicer_hold_margin_ps``.

The load setup margin fell under 10 ps on the lane's supplies
-------------------------------------------------------------

The first divider and demultiplexer deck gave each block its own ideal supply,
drove the retime from a fixed-phase source, loaded each line with 1 fF and
measured the load edge against the shift register's changes without the flop's
own setup and hold time. Its figures (18 ps before and 36 ps after the load edge
at ss, wire 2) set the flow's input delays, though the deck stood outside
sign-off. The bench that replaced it (``bench/demux.py``) takes the blocks and
their wiring from ``spice/lane.sp``, feeds them through the lane's bumps and
decoupling with the aggressor on ``vss``, drives the slicers from streams
behind 260 ohm, loads the lines as the lane bench does, and subtracts the setup
and hold time that a probe measures on each flop for rising and for falling
data. Over the corners a TSPC flop needs falling data 8 to 26 ps before its
clock edge, since node a rises through two series PMOS devices, and rising data
only within 5 ps of it.

With those times, the load flops of the two demux4 that shift on ``dclk`` had
9.3 ps of setup margin at tt, wire 2, 8.2 ps at ss_rc, wire 2, and 8.3 ps at ff,
wire 2, while their hold side had 70 ps and more. Their shift register changes
one clock-to-output after a ``dclk`` edge, and ``c4`` follows the same edge
through the divider, so both move with the corner. The demux4 on ``dclkb`` had
14.7 ps of hold margin at ss, wire 2, where ``c4`` rises 3.2 ps after the
``dclkb`` edge at the pins, and every word held D1 first at every corner.

The first inverter of the load clock buffer in ``demux4`` is now a parameter,
``lf``, and the two demux4 on ``dclk`` take 1 fin instead of 3. The weaker
stage moves their load edge 5 to 7 ps later, into the hold side that they have
to spare, and leaves the demux4 on ``dclkb`` as they were. The least setup
margin is now 13.0 ps (ff, wire 2) and the least hold margin 15.6 ps (ss,
wire 2). The lines of the two demux4 on ``dclk`` change that much later, and
the clock-to-output range over the corners and wire loads became 27.2 to
73.0 ps, against the 22.8 to 55.5 ps that the flow assumed. The flow's input
delays are now 25 and 77 ps, which the rows ``demux_tco_min`` and
``demux_tco_max`` hold. The figures come from the runs of the working tree of
d8be7ef, ``.venv/bin/python bench/demux.py --corner C --wire W`` at tt, ss,
ss_rc and ff, wire 1 and 2. The flow bench run by hand with the new delays on
the tree of 34beeb6 met timing with 35.0 ps of setup slack (slow) and 26.3 ps
of hold slack (fast) and no route violation, on the layout of the logic.

The model filed edge decisions one pair early above offset +16
----------------------------------------------------------------

A data offset o puts the edge clock 16 - o codes after the data clock, so from
o = +17 the edge sample comes before the data sample of its pair, and the
model, which files each edge decision under the latest data sample before it,
files it one pair earlier. The transistors file it as at offset 0 until the edge
slicer's output change crosses the ``dclk`` edge at the retime, at +20.5 to
+23 over the corners, and the retime's hold margin falls under 10 ps from +15
(tt, wire 1) upward. At the bottom, the setup margin falls under 10 ps below
-24 (ss, wire 2). The CTLE search stepped the data offset from -32 to +31, so
its last windows near the upper edge could see the model and the transistors
disagree. It now steps only from -22 to +14, inside the window at every corner
(logic guide, "Retime window"), and the rows ``retime_window_low`` and
``retime_window_high`` hold the window to that range. The logic's module tests
and the logic bench (28 cases) pass with the narrower range.
