Lane bench and integration
==========================

The lane was first closed on behavioural stand-ins of every block, since removed,
and then taken to transistors in four swaps: the front end (rx_term,
bias_gen, both CTLE stages and cml_gain), the slicers with their trim
DACs, the divider, retime and demultiplexers, and last the interpolators
with their clock buffers. The failures met on the way follow.

Stand-ins stalled the transient
-------------------------------

The first stand-ins were built from voltage-controlled voltage sources and
hard ``?:`` comparators, and ngspice stopped with a time step too small
a few nanoseconds into the run. The stand-ins now use transconductors into
resistors and ``tanh`` comparators, and the decks use Gear integration.
With them the stand-in lane carried 254 bits with no error through the
14 dB channel.

Pulse peak missed the eye centre
--------------------------------

The data code was first aimed at the peak of a one-UI pulse at the slicer
input. The limiting stage flattens the top of that pulse, so its peak lay
19 ps after the centre of the eye and the lane sampled 0.30 UI off centre,
though without errors at the typical corner. The bench now aims at the
midpoint of the pulse's two half-level crossings, which lay within 0.2 ps
of the eye centre in the same run, and the sampling offset fell to
0.02 UI.

Trims ignored the front end's residual offset
---------------------------------------------

The offset loop leaves its own integrator's offset, about 14 mV at the
gain stage's output for the lane's mismatch seed. Trimming each slicer to
zero left that offset in every decision. The bench now reads the residual
from the front end's operating point and trims each slicer's threshold
onto it, as the calibration does with ``cal`` asserted.

No operating point for the whole lane
-------------------------------------

With the clock buffers and the flip-flops in place, Newton iteration, gmin
stepping and source stepping all failed. Without a clock, the AC-coupled
self-biased inverters of ``clk_buf`` sit at mid level, so ``dclk`` does too,
and every flip-flop behind it is undecided. The fault was narrowed to
``clk_buf`` driving ``clkdiv`` and one ``retime``, each of which converges
alone. The lane and clock decks now take their operating point from a
2 ns transient (ngspice's ``optran``), started from the front end's own
operating point and the supply nodes, which are solved separately where
Newton iteration converges. The front end therefore starts settled,
including the slow nodes (``vcm`` and the offset loop), and the clock path
settles during the 2 ns.

Clock decks lost their bias
---------------------------

The first transient operating points of the clock decks started the bias
generator's nodes from their solved values but the supplies from zero.
The bias never recovered in the 2 ns, ``nb_pi`` sat near 0.27 V instead of
0.47 V, and ``clk_d`` stopped toggling. The supply nodes now start from
their solved values too.
