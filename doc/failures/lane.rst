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

Lane over its CPU budget
------------------------

A lane point cost 42 to 53 CPU-minutes against 12. A 3 ns window of the
lane deck at tt (mismatch seed 1, 1 ps maximum step, after the 2 ns
transient operating point) gave this profile, from ngspice's own counters:

=====================================  =================================
time points                            3,949 (0.76 ps apart on average)
Newton iterations                      13,066 (3.3 per point)
CPU                                    324 s, 84% of it in device loads
cost of one iteration                  24.8 ms, about 11.5 us per device
factor and solve                       11%
transient operating point (2 ns)       4,404 iterations, 106 CPU s
=====================================  =================================

Every BSIM-CMG device is evaluated at every iteration, switching or not,
so a block costs its device count: the interpolators 704 of 1,825 devices
(39%, most in their static code register and decoder), the
demultiplexers 672 (37%), the trim DACs 144 (8%) and everything else 305.

The points were set less by truncation error than by breakpoints. Every
corner of a PWL or PULSE source is a breakpoint, after which ngspice cuts
the step to a tenth and the integration order to one, and the bench's
clocks, driver and aggressor put eleven of them in each UI. A 2 ps
maximum step with those sources saved 29% of the iterations. Loosening
tolerances did little or harm: ``reltol`` of 2e-3 saved 3%, ``vntol``
and ``abstol`` 2%, and ``trtol`` of 20 took 60% of the points away but
moved the slicer input by 360 mV.

Sources that step over a linear corner without a breakpoint stalled the
transient ("time step too small") within 0.3 ns once both the supply and
the ground bumps were in place, and so did a 4 ps step. The stall needs
the slicers, the clock path and both bumps together, and it follows a
fast edge by a few picoseconds; the iteration limit, a shunt resistance, a
gyrator in place of each bump inductor and a damping resistor across it
changed nothing. The bench sources now have tanh edges with the 10-90%
time of the ramps they replace, and no breakpoints. With them a 1.5 ps
step runs, and 1.75 ps and 2 ps still stall on some corners, so the lane
bench reruns once at 1 ps if a transient stalls and prints the step it
used.

The cut, with its measured effect at tt:

- the interpolator's register and decoder moved into the logic, the
  demultiplexer's flip-flops made dynamic and the trim DAC's drivers
  chained (1,825 to 979 devices, reviewed as cases C1 to C6 of the design
  review);
- smooth bench sources and a 1.5 ps maximum step (the eye and sampling
  offset against a 1 ps run of the same point are below);
- 16 bits of settling in place of 64 (the eye, errors and sampling offset
  of a finished run were the same to 0.1 mV whether the compared window
  started after 16 or 64 bits), data from 100 ps, and a 0.7 ns tail;
- only the vectors that are read back are saved;
- the codes come from the model's characterisation (about 60 to 75 CPU s)
  in place of the lane bench's own slicer searches and clock decks (about
  450 CPU s).

Whole run over its budget after the model joined
------------------------------------------------

With the model bench, the logic trained on the model inside each lane
point and the CTLE fault on the model bench, a clean-clone run used about
10,970 CPU s (183 CPU-minutes) and 1,993 s of wall time for ``signoff run``
on eight cores, against 180 CPU-minutes and 30 minutes; two more runs of
the same benches used 175 and 187 CPU-minutes and 1,873 s and 2,095 s. The
largest single share is the lane at ``ff``, wire 1, whose transient stalls
at a 1.5 ps step and is repeated at 1 ps (1,468 to 1,629 CPU s against 751
to 916 s at the other points); it also sets the run's wall time. The model
bench under the fault adds 1,520 to 1,760 CPU s and the model bench itself
1,368 to 1,571 s.

Three attempts were recorded. First, the model reads its parameters at
run time, so each bench builds it once, which took the model bench from
240 to 159 CPU s at ``tt`` and saved about 10 CPU-minutes over a run with
the fault. Second, the ``ff``, wire 1 deck of that run was repeated at
1.5 ps with ``abstol`` 10 pA, ``vntol`` 5 uV, ``chgtol`` 1 fC, ``maxord`` 2
and ``trtol`` 5: the first three and ``maxord`` stalled at 9.50 ns (11.50 ns
with ``chgtol``), and ``trtol`` 5 lost the transient operating point.
Third, the steps and the supply network were varied: maximum steps of
1.25 ps and 1.6 ps stalled at 9.00 ns and 1.50 ns, and so did 50 fF on
every bump node and the bump resistor moved to the board side of the
inductor. Every stall fell about 2.9 ps after a multiple of 0.5 ns, the
period of ``c4``, with ngspice naming ``vdda_bump``, and only a 1 ps step
had carried that point through. The fourth attempt found the cause, in the
next section: a net without its wire load. With that load and a 2 ps step,
a clean-clone run of ``.ci/run`` (commit "Lane: wire load on c2b") used
8,114 CPU s in all (135 CPU-minutes, set-up and unit tests included) and
23 minutes 47 s of wall time, of which ``signoff run`` took 882 s for the
benches and 346 s for the faults. No lane transient stalled; each lane
point used 586 to 688 CPU s with 76 to 101 s of characterisation, and each
model bench 162 to 185 CPU s. The next clean-clone run (commit "Trim
override register in the logic", the same lane decks) gave the same lane
figures but took about a fifth more CPU time for the same work: 10,296
CPU s in all (172 CPU-minutes) and 1,101 s and 472 s of ``signoff run``,
still within the whole run's budget, but 744 to 820 CPU s per lane point
with 119 to 146 s of characterisation, over 12 and 2 CPU-minutes. Two more
clean-clone runs of the same lane decks used 156 and 165 CPU-minutes
summed over the benches and faults of ``signoff run``, 24.6 and 26.0
minutes of its wall time, and 704 to 779 and 682 to 832 CPU s per lane
point. A fifth run, of a commit that changed only documents, used 183
CPU-minutes and 29 minutes of ``signoff run`` and 809 to 924 CPU s per
lane point: the same work took from 0.72 to 0.91 times its CPU time in the
four before it. Both budgets keep too little margin for that spread, so
``run-cpu`` and ``lane-cpu`` stay in ``signoff/pending``; the next cuts to
weigh are the fault's eight model benches (1,300 to 1,909 CPU s, a sixth of
the run) and the lane's repeated characterisation (76 to 154 CPU s a
point).

The linear front end added the front-end and cal-leak benches and a
supply-offset sweep of every interpolator code to the characterisation.
The clean-clone run of commit a959972 used 193 CPU-minutes summed over
the benches and faults of ``signoff run`` and 29.5 minutes of its wall
time, and 765 to 869 CPU s per lane point with 132 to 210 s of
characterisation. Its lane transients took the same work as before by
ngspice's counts (about 9,710 time points and 3545 equations), so the
growth lies in the characterisation: the supply sweep takes 3041 time
points where the code-0 run took 449, and the front end's runs took about
85 CPU s at ``ss`` against 50 at ``tt``. Every front-end operating point
also took gmin stepping, because Newton iteration from nothing diverges
(ngspice reports a NaN at the driver and at the bias generator's reference
node), and gmin stepping took 280 to 8,700 iterations per operating point
at ``ss``.

The front-end deck now goes straight to source stepping at every
operating point (100 to 440 iterations each) and starts its DC sweeps from
Newton. The CTLE chain is swept at the two end code pairs only, at a
100 uA step, because the codes switch only capacitance and the 16 earlier
sweeps agreed to 2 nV at ``ss`` and ``ff``; the characterisation fails if
the two end pairs differ by more than 0.5 mV. One 32-fin gate load per
side stands for the four slicers. The deck went from 112,155 to 16,131
Newton iterations at ``ss`` (60,883 to 17,484 at ``tt``), and the
characterisation from 179 to 109 CPU s at ``ss``, 125 to 109 s at ``tt``
and 158 to 117 s at ``ff``. Every entry of the parameter file stayed
within 0.5% or 0.1 mV, and the model bench at ``ff``, wire 1, trained the
same codes with the same eye (444.1 mVppd, 0.848 UI), all from
``model/characterise.py`` and ``bench/model.py`` runs on the schematic in
the working tree.

The slicer and interpolator benches joined the configuration with two
more cuts. The model around the logic is built once by ``make model-bin``
before the run, and every bench that finds the model's sources unchanged
uses that build, which saves the 50 CPU s of a Verilator build in each of
the 24 lane and model benches of a run (a planted fault that touches a
model source changes the digest and builds its own). With the front-end
deck's cut above and ``bench/front_end.sp`` taking source stepping for its
loop's operating points (38.6 to 9.1 CPU s at ``ss`` with the residuals
within 1 uV), the clean-clone run of commit 5785c0e used 9,241 CPU s
(154 CPU-minutes) summed over the benches and faults of ``signoff run``
and 26.6 minutes of its wall time, with lane points of 541 to 597 CPU s
and characterisations of 72 to 79 CPU s, inside every budget, and the
slicer and interpolator benches at 52 to 68 and 154 to 302 CPU s a point.
``lane-cpu`` and ``run-cpu`` left ``signoff/pending``.

Transient stalled on an unloaded divider output
-----------------------------------------------

The stall of the last section was traced in short decks of the ``ff``,
wire 1 lane (2.2 ns after the transient operating point), which stalled
between 0.12 and 1.9 ns with maximum steps of 1.6 and 2 ps. The linear
solver and Newton iteration were ruled out first: Sparse and KLU, pivot
thresholds of 0.1 and 1, an absolute pivot threshold of 1e-8 and 1e-4, an
iteration limit of 40, device bypass off, a larger ``gmin``, 1 pF from
``vss`` to the board and ngspice without its HSPICE compatibility mode
all stalled at the same time point as before or at another. The node that
ngspice names is only the first unconverged node in its order: with the
lane's nodes numbered first it named ``padp``, so every node was
unconverged, and the last time point took 1,414 Newton iterations.

Writing every node at the stall pointed at the divider. In three of four
stalls the node that moved most in the last step was the divide-by-2
toggle's output, and ``c2b`` fell by 439 to 539 mV within one step.
``c2b`` is the complement of ``c2``, which nothing outside ``clkdiv``
uses, and it was the only net of the lane without its wire load:
``spice/lane.sp`` loaded ``c2`` but not ``c2b``, against the rule that
every net carries ``{0.15f*wire}`` exactly once. Its only capacitance was
the intrinsic charge of its own driver, and from some states of that
driver Newton iteration found no solution at any step.

Fix: ``c2b`` carries its wire load in ``spice/lane.sp``, as ``c2`` does,
and ``tests/test_netlists.py`` counts the wire loads on every net of
every block and of the lane (it finds the missing one on the earlier
netlist). With the load alone, the five short decks that had stalled ran
through, and the whole ``ff``, wire 1 lane bench ran at a 2 ps maximum
step without a stall: 0 errors in 254 bits, 703.0 mVppd and 0.672 UI at
the slicer input and a sampling offset of 0.082 UI, against 703.3 mVppd,
0.672 UI and 0.080 UI at 1 ps before the fix (schematic, ``make lane
CORNER=ff``, on an otherwise idle machine). The transient took 9,713 time
points and 450 CPU s, and the whole point 593 CPU s with its
characterisation and the model training. The lane bench now steps at
2 ps and falls back to 1.5 ps and then 1 ps if a transient stalls, and
prints the step it used. Backward Euler (``maxord`` 1) at 2 ps still
stalled a short deck, at an edge slicer's regeneration; the benches use
Gear integration of order 2.

Closed loop lost its operating point
------------------------------------

With the loop logic in the deck through ``d_cosim``, the transient
operating point ran twice and the second run ended with every node at NaN
and a time step too small, at 2, 1.5 and 1 ps alike. XSPICE alternates
analog and event solutions until no event output changes. The bridges'
outputs change once the first analog solution is in, and the next pass
falls back on a fresh transient operating point from the last solution,
which finds none with the flip-flops at mid level. The lane deck now sets
``noopalter``, so the operating point is taken in one pass. The logic
takes its reset at time 0 and its lines start at the trained codes, so
nothing depends on a second pass. A 2.5 ns and a 9 ns window of the tt
deck with the logic and with the old ties beside it gave the same time
points (1,258 and 4,513 against 4,509) and Newton iterations within 0.7%.

Closed loop hung at a code step
-------------------------------

The first whole tt run with the loop closed stopped advancing at
14.01 ns, one word clock after a code step, and spun in the Icarus shim
of ``d_cosim`` for many minutes. The logic then sent all 36 interpolator
lines through one output port, and the shim passes a port of at most
32 bits. A line change above the 32nd bit was lost (the data line of the
code step at 8 ns), and one in the upper bits of the first word sent the
shim's bit scan into a loop that never ends. A 30 ns deck with the logic
alone and pulse sources on its inputs hung the same way. The co-simulation
top now sends the data and edge lines through two ports of 18 bits, and
the same deck ran to its end in 3.4 CPU seconds. The lines now also
change one clock-to-output of the logic's DFFHQNx1 flops (34 to 69 ps)
after the word clock rather than ``d_cosim``'s 1 ps, as the routed
logic's lines would.
