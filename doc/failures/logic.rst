Logic flow failures
===================

Loop filter missed the word clock at slow
-----------------------------------------

The first pass of the stock flow (synthesis on the slow Liberty, the
platform's own settings) left the word clock 3.73 ns short at the
floorplan's wire-load estimate: 5.69 ns of arrival at
``u_loop.data_on_target`` against 1.96 ns required. The path ran from the
loop gains through the integral adder and its saturation, the proportional
adder and its saturation, the phase adder, the edge encoder (which counted
its 16 unit lines to find the present code), the data target's adder, the
data encoder and a compare, all in one word clock. The platform maps every
adder to full-adder cells, so each adder was a ripple chain that ABC could
not restructure.

Four changes brought the same path inside the period. The flow leaves
adders to Yosys and ABC (``ADDER_MAP_FILE`` empty). Each encoder keeps its
code in a register beside its lines, so no line count lies in the path (a
simulation assertion checks that the register and the lines agree on every
update). The proportional step takes the frequency register as it stood
before the word's vote, so the integral adder is out of the path, and the
integral part of a step is one word older than before. The data encoder
judges each of the three targets that the edge code's own step can give
and selects one at the end, so the data lines follow the edge code in the
same word as before. At the same floorplan estimate the path then had
0.33 ns to spare, and the routed figures are in the datasheet.

Two other cuts were tried and dropped. Registering the step moved the
dither figure of one-code dither to 21 sixteenths of a code, outside the
15 to 18 that ``tb/unit_cdr_loop.sv`` expects, because its first block,
which loads the average, then saw the smooth phase unsettled. Taking the
data target from the registered edge code put the data lines one word
behind the edge lines, and the CTLE search in ``tb/unit_rx_logic.sv``
then measured an opening of 3 codes at pair 0, where the lane's eye less
noise gives 8.3.

Clock-tree builder aborted
--------------------------

The first clock tree stopped with signal 11 in the builder's set-up. The
generated word clock stood on the inverter after the divider's flop,
which the flow's clock-inverter repair clones. The word clock now leaves
the divider through an AND with the synchronised reset, so the generated
clock has a gate of its own, and the builder runs.

The builder then skipped the word clock as already buffered, because the
flow had put a port buffer on its net for the ``word_clk`` output, and
the 932 word-domain flops got no tree. The flow now leaves the ports
unbuffered (``DONT_BUFFER_PORTS``).

Timing-driven placement aborted
-------------------------------

Global placement in its timing-driven mode stopped on an assertion in
OpenSTA (``RequiredCmp::requiredsSave``) with both corners loaded, twice,
once with XOR2 and XNOR2 cells held out of synthesis. The same repair run
alone on the same placement finished. The flow now places by wire length
(``GPL_TIMING_DRIVEN`` off) and repairs timing after placement and after
the clock tree.

Layout fault cost a second flow
-------------------------------

The layout fault planted a hold multicycle of 1 on the c4 to word-clock
crossing. Row ``flow_hold`` sees that slip only after the clock tree, the
hold repair and detailed routing, so sign-off ran the whole flow twice,
once in the flow bench and once in the fault. In the clean-clone run of
``.ci/run`` of commit eb6ea20 the flow bench took 4,951 CPU s and the fault
6,544 CPU s, of the 20,759 CPU s (346 CPU-minutes) of the whole
``signoff run``. The plan's budget is 180 CPU-minutes.

The fault now writes the core utilization as 450 for 45. The floorplan
then gives 1,319 um² of cells a core of 276 um², and the stock flow's
global placement stops at its first step (``3_1_place_gp_skip_io``) with
GPL-0301, utilization 534.6% above 100%. A bench that stops with the flow
is no catch for sign-off, which counts a failed run as a crash, so the
flow bench now runs synthesis and the floorplan first, prints the
floorplan's core utilization for row ``flow_utilization`` (at most 60%,
the target density of global placement), and does not place a floorplan
past that density. The clean tree's floorplan fills 47% of its core. With
the patch applied to a copy of the working tree of 7921c35, the bench read
476% and stopped after 82 CPU s (80 s of wall time, ``FLOW_CORES=2``),
against the 6,544 CPU s of the old fault.

With the new fault in place of the old, the run of eb6ea20 would have
cost about 14,280 CPU s (238 CPU-minutes). This figure is worked out from
the CPU record and was not run. The flow bench alone still keeps the whole
run over the plan's budget.

The hold-multicycle slip is kept and runs outside sign-off with
``make layout-hold-fault``. The target plants it in a copy of the tree
under ``build/``, runs the flow bench there, and counts the slip as caught
when ``flow_hold`` is below 0, or when the flow stops with a resizer error
in a stage that repairs hold (clock tree or global route). Any other
result fails the target.

Its one run, on commit 0904aa7 with ``FLOW_CORES=2``, caught the slip:
the routed layout's hold slack was -243.4 ps at the slow corner and
-124.3 ps at the fast corner, with setup slack of 11.9 and 147.4 ps and no
route violation. The run took 2,732 CPU s by GNU time (of which detailed routing 1,632) and
25 minutes 49 seconds of wall time. The figures are those of the layout of the logic.
