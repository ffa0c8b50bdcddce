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

The load edge crowded the dclkb data at ss
------------------------------------------

The parallel register of demux4 is loaded on the rising edge of c4, which
follows a rising edge of dclk through the divider. In the first version the
load flip-flops took the shift register outputs directly. At tt the load edge
came 34 ps after the data transitions of the demux4 on dclk and 21 ps before
those of the demux4 on dclkb. Every delay stretches at ss, and at ss with
wire = 2 the gap on the dclkb side fell to 3 ps, less than the hold time of a
transmission-gate flip-flop. The taps to the load flip-flops now pass through
two minimum inverters, which delays their transitions and leaves 22 to 24 ps
before and 30 to 31 ps after the load edge at tt, and 30 ps and 20 ps at ss
with wire = 2.

The testbench first took each word as the four bits sampled before the c4
edge. That holds only while c4 lags dclk by less than half a period. At ss the
lag reaches 64 ps, and the check reported 37 false line errors on the demux4
on dclkb. The testbench now ends the word at the dclk edge that starts c4, or
at the dclkb edge before it.
