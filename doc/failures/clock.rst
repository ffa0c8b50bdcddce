Clock path design failures
==========================

Buffer stuck on a weak input
----------------------------

The first ``clk_buf`` placed weak back-to-back inverters between the outputs of the two
self-biased inverters to pull ``clk`` and ``clkb`` into step. Those nodes carry only the
small coupled swing of the interpolator output, so the pair acted as a latch with
hysteresis, and ``clk`` toggled once every few periods instead of every period. The
cross-coupled pair now sits one stage later, on the full-swing nodes, where it only aligns
the edges.

Operating point fails with dynamic flops
----------------------------------------

The interpolator's code register and ``load`` synchroniser use true single-phase flops.
With them in place, ngspice could not find an operating point (gmin and source stepping
both failed), because several flop nodes float while the clock holds and a chain of
decoder gates then sits near mid-rail. Removing the flops let the operating point
converge, which located the cause. A 10 Gohm leak on the floating nodes was not enough,
since the off-state leakage of the FinFETs is larger and still left those nodes near
mid-rail at some codes. Each floating flop node now has a 100 Mohm path to ``vss``. That gives
every flop node a definite level at the operating point, and it droops a held node by less
than 1 mV in a period.

Register clock lost at ss
-------------------------

The first local clock was a five-transistor amplifier on ``outp`` and ``outn`` followed by
inverters. At ``ss`` (105 C) the interpolator output swing fell to 70 mV per side and the
amplifier output stayed below the trip point of the next inverter, so the register never
clocked and every code gave the same phase. The sweep showed this as a flat phase table.
The local clock now uses an AC-coupled self-biased inverter and a second inverter of the
same ratio, which follow the crossing at any level, and the divider ahead of the pairs
passes half of the phase swing instead of a third, which raised the output swing at
``ss`` to about 120 mV per side.

No operating point for the line bench
-------------------------------------

The line bench places seven interpolators, each with its own clock buffer,
divider and line sources, in one transient. ngspice found no operating
point for it: the Newton iteration, gmin stepping, source stepping and the
default transient operating point all failed, under KLU and under the
sparse solver. One case alone converged only by source stepping, after
gmin stepping had failed. The bench now skips the stepping and takes its
operating point from ngspice's transient operating point run for 0.5 ns at
1 ps steps (``optran 0 0 0 1p 0.5n 0``), which converges at every corner
that was run.
