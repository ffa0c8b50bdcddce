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

Duty cycle read before the buffer had recovered
-----------------------------------------------

The first interpolator bench held each code for three periods and read the
duty cycle in the third. At ``ss``, wire 2 it gave 3.50 ps, above the
specification's 3.1 ps. The duty cycle at a held code was not the cause.
The interpolator's units are mirrors of ``l=40n`` devices, and their current
depends on their drain voltage, which sits lower on the pair that carries
more units. At ``ss``, wire 2 the unit drains were at 117 mV with all units
on one pair and at 160 mV with eight on each, and the interpolator drew
937 uA at code 0 against 1061 uA at code 8 (phase dividers included). Its
output level therefore moves by a few mV at every code step, by up to
7 mV where an empty pair takes its first unit. Each input of ``clk_buf`` is
AC-coupled on its own, so it takes such a step as an offset that moves the
rising and falling crossings apart until the self-bias recovers. With the
20 fF coupling capacitors the recovery took six periods at ``ss``, wire 2.
A sweep that held every code for eight periods, with the bench's circuit
and loads, found a worst duty error of 2.29 ps (``clk_db``, code 52) and an
INL of 5.8 degrees, and three periods after each one-code step the duty
error was still up to 1.2 ps larger than that, which is the figure that
the first bench read.

The coupling capacitors are now 6 fF. The input keeps 96% of the
interpolator's swing, against 100% before, the recovery is within 0.13 ps
three periods after a step, and the buffer's current is unchanged at 94 uA
at ``ss``, wire 2. The same eight-period sweep now gives a worst duty error
of 2.06 ps and an INL of 5.4 degrees there.

The interpolator bench (``bench/pi.py``) holds each code for four periods,
reads it in the last one, and fails when an edge still moves by more than
0.4 ps from the period before. With the 20 fF capacitors it refused the
sweep already at ``tt``, wire 1, where an edge still moved 3.0 ps a period
at code 1. With 6 fF it reads, at ``ss``, wire 2, a duty error of 2.05 ps,
an INL of 5.14 degrees and a smallest step of 3.84 degrees. At ``ff``,
wire 1, where both circuits pass, the duty error went from 1.90 to 1.70 ps,
the INL from 6.12 to 5.85 degrees, the smallest step from 2.47 to 1.95
degrees (within the bench's resolution of about 0.2 ps on each edge) and
the data buffer's current from 101 to 104 uA. Every figure here comes from
the schematic, in runs of the working tree.
