Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it, working concrete cases by hand. A second review of the plan added the
cases marked S1 to S5. The table keeps each failing case, its severity,
the fix or the reason for none, and the test or run that covers it. A row
of ``signoff/pending`` is named where the covering test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Model codes miss the transistor eye centre by 15 to 35 ps, because
       the interpolator, clock buffer and slicer delays and the front-end
       delay were left out.
     - Serious
     - The characterisation measures the delay from the bench I phase to
       each slicer's sampling instant per code with real loads, and the
       pulse delay from the driver to the slicer input per CTLE code pair.
       The model uses both, the logic trains on the model, and the lane
       bench runs the transistors on the codes that the logic found.
     - Rows ``sampling_centre``, ``model_agree_height`` and
       ``model_agree_width`` in the lane bench at every corner and wire
       load. All three are met since the front end became linear at every
       code (case V1 below).
   * - R2
     - An unregistered 6-bit code skews at a quadrant boundary, asks for a
       far code and puts a runt on ``clk_d`` that slips the divider.
     - Serious
     - First fixed with a code register in the interpolator behind a
       synchronised ``load``. That register and its decoder were then moved
       into the logic (case C1 below): the interpolator takes 16 unit lines
       and two sign lines, the logic changes at most one line per update,
       and a sign only while its pair carries no units.
     - Rows ``pi_code_step`` and ``pi_divider`` in the interpolator bench
       (``pi``, ``bench/pi.py``) at every corner and wire load: the data
       interpolator walks every code up and down with one line per update,
       an update every period and a seventh so that updates land at seven
       points of the output, with the real divider attached.
       ``bench/pi_lines.py`` keeps the rule-breaking cases: a binary-style
       jump from 31 to 32 with bits 20 ps apart loses 4 to 5 cycles and
       slips the divider 4 to 10 times.
   * - R3
     - A gain stage at 0.15 V of I·R neither limits nor amplifies, and a
       passive offset loop leaves 7 to 30 mV of CTLE offset at the slicers.
     - Serious
     - The gain stage runs at about 0.3 V of I·R with a gm-C integrating
       offset loop that shares its loads, and ``cal`` shorts its input while
       the loop stays closed.
     - Row ``offset_loop`` (bench ``cml``, deck ``bench/offset_loop.sp``) and
       the per-stage gains that bench ``ctle`` (``bench/ctle_ac.sp``)
       prints.
   * - R4
     - Duty error and static skew between ``clk_d`` and ``clk_e`` take the
       timing loss to 0.50 UI.
     - Serious
     - AC-coupled self-biased inverters in ``clk_buf``, equal slicer loads on
       both clocks, a separate divider driver, and a data offset set by
       bring-up.
     - Row ``clock_duty`` (bench ``pi``, both clocks over 64 codes, lane
       seed), and the logic bench's cases
       ``full_p200ppm`` and ``full_m200ppm``, whose search sets the data
       offset at the centre of the measured opening.
   * - R5
     - The sign-off run did not fit the CI time, and the lane needed 770
       bits to settle from a mid-level start.
     - Serious
     - No fault aims at a lane row, the driver holds zero differential
       through the operating point, and characterisation stays short.
     - The README records the CPU and wall time of each whole sign-off run.
   * - R6
     - The CTLE search could not move the data code, because the edge code
       followed it.
     - Serious
     - The loop's state is the edge phase, and the data code is the edge
       code minus 16 plus a data offset.
     - The logic bench's cases ``full_p200ppm`` and ``full_m200ppm`` (both
       pair orders): every pair's opening lies within 2 codes of the model's
       eye width for that pair, and the search picks the widest pair.
   * - R7
     - A 6-bit trim with a 3 mV cap cannot reach 90 mV.
     - Moderate
     - A 3.5 mV nominal step, at most 4 mV, and at least 90 mV of range at
       every corner.
     - Row ``slicer_trim_range`` in the slicer bench (``slicer``,
       ``bench/slicer.py``, 12 seeded samples) at every corner and wire
       load. The trim DAC was widened when that bench found the range short
       at ss at the gain stage's own common mode (slicer failure notes).
       The plan's 4 mV step is exceeded at tt and ff. The row
       ``slicer_trim_step`` holds it at every corner and stands out of
       reach after three recorded attempts (slicer failure notes).
   * - R8
     - 20 ps bench edges give 10 to 27 degrees of interpolator INL.
     - Moderate
     - The interpolator slows its phases to 40 ps or more at the unit pairs.
     - Rows ``pi_inl`` and ``pi_monotonic`` in the interpolator bench, both
       clocks and both edges' outputs, every corner and wire load.
   * - R9
     - The -12 dB return-loss budget was below what the pad allows.
     - Moderate
     - Budget of -11 dB against the -10 dB row.
     - Row ``return_loss`` (bench ``rl``, deck ``bench/return_loss.sp``).
   * - S1
     - Nothing drives the interpolators' ``load`` pin, so a code can be
       captured while its bits change.
     - Serious
     - The interface was changed so that no capture can see a code in
       mid-change: ``load`` is gone, and the logic's encoder changes one of
       the 18 control lines per update, so there is no multi-bit word to
       skew.
     - ``bench/pi_lines.py`` (the skewed multi-line case fails, the
       one-line sequence does not), the encoder's assertions in
       ``tb/unit_pi_encode.sv`` and ``tb/unit_rx_logic.sv``, and the logic
       bench.
   * - S2
     - Edge samples reach the logic one bit pair after the data, and a
       ``bbpd`` that pairs equal positions never locks.
     - Serious
     - The line order and latency are stated in the block conventions (edge
       lines lag the data by one bit pair).
     - The lane bench checks every edge sample between two equal bits at
       that latency (``edge_errors``). ``tb/unit_bbpd.sv`` checks the
       logic's alignment across the word boundary, and the logic bench
       locks on the model's edge lines from eight start codes.
   * - S3
     - Slicers trimmed before the offset loop settles keep about 70 mV of
       error.
     - Moderate
     - The loop corner lies between 1 MHz and 10 MHz. Bring-up must wait
       five time constants after each change of ``cal`` or CTLE code, and
       the model must hold the loop's time constant.
     - The logic bench checks the wait after every change of ``cal`` or a
       CTLE code in every case (shortest wait 310 word clocks against five
       time constants of 62), and the model holds the loop's time
       constant.
   * - S4
     - The 2 GHz boundary between the demultiplexers and the logic had no
       launch or capture edge.
     - Moderate
     - Lines launch on the rising edge of ``c4`` and are captured on its
       falling edge. The flow's input delays must come from the measured
       clock-to-output range of ``demux4``.
     - The lane bench samples every line on the falling edge of ``c4``. The
       flow's constraints (``flow/constraint.sdc``) give the lines input
       delays of 25 to 77 ps after the rising edge of ``c4``, around the
       clock-to-output range of ``demux4`` from the handoff bench
       (``bench/demux.py``) at tt, ss, ss_rc and ff at both wire loads, whose
       rows ``demux_tco_min`` and ``demux_tco_max`` hold that range inside
       the constraints, and the flow bench's rows
       ``flow_setup`` and ``flow_hold`` judge the routed logic with them at
       the slow and fast Liberty corners.
   * - S5
     - A change of data offset moves the data code many steps in one
       update and can glitch ``clk_d``.
     - Serious
     - The one-step limit applies to each final interpolator code, after the
       data offset and any override, and the logic bench asserts it.
     - ``tb/unit_cdr_loop.sv`` (a large data-offset change) and the logic
       bench, which checks every update of every case.

Trim DAC change
---------------

A first-cut tapped string with switch trees made the four static DACs half
of the lane's simulation time. The plan's ``trim_dac`` was changed to a
pair of R-2R ladders, and the change was reviewed by a reviewer who had no
part in it, given only the requirements, the plan and the change. Its
findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The leg drivers' on-resistance weights the MSB low, so the step at
       code 32 shrinks by about 9.4 Ron/R of a step and reverses at ss for
       Ron/R of 0.1.
     - Serious
     - Legs driven by nfin=2 inverters against R of 500 kOhm (Ron/R near
       1/100).
     - ``bench/slicer_offset.sp`` (step from codes 28 and 36 around 32,
       3.42 to 3.57 mV at tt, ss and ff), and the step per slicer that the
       lane bench prints. Row ``slicer_trim_range`` in the slicer bench.
   * - D2
     - Codes found on the model are off by the DNL at code 32 if the model
       keeps one step per slicer.
     - Moderate
     - The model must take all 64 DAC outputs per corner.
     - The characterisation writes 64 thresholds per slicer, and the logic
       bench checks each trim against the model's own table.
   * - D3
     - An inverter puts its leg high for a low bit, which reverses the code
       and sends calibration to a rail.
     - Minor
     - The trp ladder's legs follow the inverted bits and the trn ladder's
       the true bits, so a higher code moves the threshold up.
     - ``bench/slicer_offset.sp`` reads a positive step.
   * - D4
     - A fixed trn makes the trim drive single-ended, shifts the trim pair's
       common mode and bends the step at the code ends.
     - Moderate
     - trn comes from a second ladder on the complementary bits, with its
       termination to the other rail, so trp - trn is zero at code 32 and
       the common mode is constant.
     - ``bench/trim_dac_dc.sp``, an operating point at each of the 64 codes
       (common mode 0.522 V at every code at ss).
   * - D5
     - Resistor noise on trp and trn is not in any budget.
     - Moderate
     - 20 fF on each output. Calibration must wait ten output time
       constants (about 30 ns) after a code change, and the model must
       state this noise.
     - Calibration waits 20 word clocks after each trim change, and the
       logic bench checks it on every trim update. The model adds the
       comparator and front-end noise that its characterisation states.

Interpolator control and lean flip-flops
----------------------------------------

The lane's transient was five times over its CPU budget, and every device
costs the same at every Newton iteration whether it switches or not. The
plan was changed in three blocks: the interpolator takes 16 unit lines and
two sign lines from the logic's registers in place of a 6-bit code, ``load``
and its own register and decoder; the demultiplexer's flip-flops become
true single-phase-clock dynamic flip-flops; and each trim DAC bit drives
its two ladder legs through two inverters in a chain. The change was
reviewed by a reviewer who had no part in it, given only the requirements,
the plan with its earlier findings, and the change. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The device cut alone (1,825 to about 1,009 devices) leaves a lane
       point at 20 to 30 CPU-minutes, against 12.
     - Serious
     - The cut goes with a change of the transient's numerics (smooth
       bench sources without breakpoints, 2 ps maximum step), and the CPU
       is measured on the whole lane.
     - The README's CPU record of the last whole runs: with the unloaded
       ``c2b`` net given its wire load and a 2 ps step, every lane point
       fitted 12 CPU-minutes in the first of five runs and missed by up to
       28% in the others, whose CPU time for the same work was higher;
       ``lane-cpu`` stays pending (lane failure notes).
   * - C2
     - A dynamic flip-flop's floating node has no DC path, and ngspice
       found no operating point for a generic one at 0 C.
     - Serious
     - Every dynamic node gets a DC path, and the demultiplexer bench runs
       at all four corners and both wire loads.
     - The handoff bench (``bench/demux.py``) converges and decodes every
       line at every corner and wire load (row ``demux_words``), and at the
       crossed corners of ``make crossed``, the fast process at 105 C
       among them, with a 100 Mohm leak on each floating node.
   * - C3
     - Charge sharing and clock feedthrough, not leakage, pull a held
       dynamic node toward the restoring inverter's trip point (0.39 V at
       ss, wire 2, in a generic cell).
     - Moderate
     - The clock device sits next to the output in the last stage, and the
       criterion is the worst voltage at each restoring inverter's input.
     - The same bench prints that voltage: at least 102 mV from the trip
       point (ss, wire 2), also at the fast process with 105 C.
   * - C4
     - The rule against changing several control lines at once lives only
       in the logic, and a restart from code 40 to code 0 would change ten
       lines in one word, flipping the sign of a pair that carries 8 units.
     - Moderate
     - The encoder and the model's interpolator assert the rules on every
       update, reset sets the lines of the start code, and a restart walks
       the code one step at a time.
     - ``tb/unit_pi_encode.sv`` (every code to every code) and the logic
       bench, which counts violations of the line rules on every update of
       every case.
   * - C5
     - An extra word at each quadrant boundary, or an extra register after
       the loop, adds 0.7 to 1.9 codes of tracking error at 200 ppm with
       0.3 UIpp of 4 MHz jitter.
     - Moderate
     - The encoder's line register is the loop's code register, and a sign
       changes only when the target lies beyond the boundary.
     - ``tb/unit_rx_logic.sv`` at +200 and -200 ppm with 0.3 UIpp of 4 MHz
       jitter, and the logic bench's cases at +200 and -200 ppm.
   * - C6
     - The dynamic flip-flop's hold time is longer than the static one's,
       and the first shift flip-flop is clocked by another driver than its
       slicer.
     - Minor
     - The hold margin is measured with real clock edges.
     - The handoff bench prints the hold margin from each slicer to its
       first flip-flop with real clock edges (``first_hold_margin_ps``, at
       least 14.1 ps at ff, wire 1, on the tree of d8be7ef), with a
       two-inverter delay kept on the input.

Review of the first lane
------------------------

The first lane that landed was reviewed on a clean-clone sign-off run,
with every block's netlist and the typical lane's waveforms read and trial
decks for its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A lane point costs 42 to 48 CPU-minutes against 12, so the whole run
       cannot finish in CI's time on two cores.
     - Serious
     - The CPU cut recorded in the lane failure notes: fewer devices
       (interpolator register and decoder moved into the logic, dynamic
       demultiplexer flip-flops, chained trim DAC drivers), smooth bench
       sources at a 2 ps step, 16 bits of settling, the codes from the
       model's characterisation, and the characterisation's own cuts.
     - The README's CPU record of each clean-clone run, and ``lane-cpu``
       and ``run-cpu`` in ``signoff/pending`` while a point or the whole
       run is over its budget.
   * - L2
     - The slicer-input eye height is set by the limiter, so the height row
       cannot show a loss of equalisation.
     - Moderate
     - The lane and the model also measure the eye at the second CTLE's
       output, where the signal is linear.
     - The lane bench prints both eyes for the transistors and the model
       at every corner and wire load (README, lane table).
   * - L3
     - The lane runs on codes that the bench computed, so nothing shows that
       the logic can find them.
     - Serious
     - The lane runs on the codes that the logic found on the model at the
       same corner.
     - Rows ``sampling_centre``, ``model_agree_height``,
       ``model_agree_width`` and ``pair_order`` in the lane bench.
   * - L4
     - ``clock_duty`` misses at ss, wire 2 (3.50 ps against 3.1 ps in a
       block run without mismatch).
     - Moderate
     - The clock buffer's coupling capacitors went from 20 fF to 6 fF, so
       the buffer recovers within three periods from the interpolator's
       level step at each code change (clock failure notes). The earlier
       figure was read three periods after a step, before that recovery.
     - Row ``clock_duty`` in the interpolator bench (``pi``,
       ``bench/pi.py``) at every corner and wire load, with the lane's
       mismatch seed and each code held four periods.

Review of the trained lane
--------------------------

The lane trained by its logic on the model was reviewed on a clean-clone
sign-off run, with the eyes at the slicer input and at the second CTLE's
output read at all four corners, every front-end netlist, the logic's
calibration, and the model's gain stage and interpolator. The plan change
that answers findings V1 to V5 was then read against the budgets by one
reviewer who had no part in it (W1 to W4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The logic picks ``ctle1`` = 0, where the first CTLE is flat with a
       DC gain of 2.7 and limits near 429 mV, so the equaliser works on a
       clipped signal. The lane's width is 0.684 UI at tt against 0.844 at
       ss, the model's width is 28 to 39% off at six points, and the
       offset loop has only 7 to 16 mV of first-stage range at code 0.
     - Serious
     - Every code keeps the whole 400 ohm degeneration resistor and
       switches capacitance only, the first CTLE takes its gates from the
       termination taps, and ``vcm`` moves to 0.72 vdda. The chain is
       linear to at least 615 mVppd at the pads, and the loop absorbs
       three sigma of both stages at every code (front-end failure notes).
     - Rows ``fe_compression`` and ``fe_residual`` (bench ``fe``, deck
       ``bench/front_end.sp``) at every corner and wire load, and
       ``model_agree_width`` and ``sampling_centre`` in the lane bench.
   * - V2
     - ``cal`` shorts the gain stage's input through about 20 ohm and
       leaves 90 to 160 mVppd of data at the slicers, inside which a ones
       count stays near one half at every trim. The model passes no signal
       under ``cal``.
     - Serious
     - ``cal`` also mutes the first CTLE (tails off, outputs shorted). The
       characterisation measures the pad-to-slicer response under ``cal``
       and the model passes the data through it.
     - Row ``cal_leak`` (bench ``leak``, ``bench/cal_leak.py``, PRBS7 at
       full swing at the pads, codes 2,2 and 3,3) at every corner and wire
       load, and the logic bench's case ``cal_prbs7`` in both pair orders.
   * - V3
     - The model applies the vddc ripple at exactly 8 GHz once per clock
       period, so every edge sees the same phase of it and the loop tracks
       it out. The figure was one lane point's, copied into the model
       bench, and the delay per mV was taken at one code.
     - Serious
     - The characterisation computes the ripple away from the 8 GHz
       harmonics at its own corner from the supply network's impedance,
       the aggressor's current and the interpolator's supply current, and
       measures the delay per mV at every code. The model applies that
       ripple through the worst delay per mV in jitter tolerance and in
       the error-rate estimate, and the budget uses the same method.
     - Rows ``model_jtol`` and ``model_jtol_ber``. The lane bench prints
       its measured ripple away from the harmonics beside the model's
       figure (``vddc_ripple_off_harmonic_mvpp``, ``model_vddc_ripple_off_harmonic_mvpp``).
   * - V4
     - No row judges the edge samples, which are the CDR's only input, and
       the model always ran D0 first while the transistors put D1 first.
     - Moderate
     - A row of the project's own judges ``edge_errors``, and the model
       runs in the transistors' pair order and prints it.
     - Rows ``edge_errors`` and ``pair_order`` (the lane's ``data_first``
       against the model's ``d1_first``) in the lane bench at every corner
       and wire load.
   * - V5
     - CPU seconds of the same work vary 0.72 to 1.04 times between runs on
       these machines, so a budget placed by rerunning CI cannot be judged.
     - Moderate
     - CPU is recorded once, from the clean-clone run at the end of a
       piece of work, and a change of cost is judged by ngspice's counts.
     - Every deck prints its time points, Newton iterations and equations,
       and the lane and leak benches print theirs. The README records the
       one run. ``lane-cpu`` and ``run-cpu`` stay pending on it.
   * - W1
     - At a DC gain of 1 the first stage runs out of headroom near
       270 mVppd at 0.665 V whatever its degeneration.
     - Serious
     - The first stage sees half of the pad swing through the termination
       taps, and ``vcm`` sits at 0.72 vdda. With the tap alone it still
       left saturation at 426 mVppd at ff.
     - Row ``fe_compression``.
   * - W2
     - A flat code that keeps its resistor fails the 11 dB boost row unless
       the DC gain stays near 0.8 per stage at every code.
     - Serious
     - The DC gain is 0.79 to 0.90 per stage at ss at every code, and the
       flat code leaves no switched capacitance across the resistor.
     - Rows ``ctle_boost_top`` and ``ctle_boost_low`` (14.7 and -0.1 dB at
       ss in the front-end runs of the redesign).
   * - W3
     - The model bench cannot take the lane's ripple, because benches share
       no results and the network's peak impedance changes over the
       corners.
     - Moderate
     - The characterisation finds the ripple at its own corner. The network
       as the lane bench builds it peaks at 1.4 to 2.0 ohm at 0.70 to
       0.86 GHz for current drawn from vddc, because vss is shared.
     - The model bench's printed ripple at every corner and wire load.
   * - W4
     - Time points and iterations miss a change of device count.
     - Minor
     - The equation count is printed with them.
     - ``bench/spicerun.py`` reads all three from every lane and leak run,
       with tests in ``tests/test_spicerun.py``.
   * - K1
     - The interpolator bench's edge times follow the installed numpy. A
       clean clone failed its unit tests with numpy 2.5.5 (steps of 1.906
       and 2.000 ps where 1.953 ps is right) and passed with 2.4.6. Each
       crossing came from the roots of a cubic fitted through four
       samples, kept by a test on the imaginary part. On a straight edge the
       cubic and square terms are rounding noise, so the root that was kept,
       and where it lay, followed the library's floating-point path.
     - Serious
     - The cubic through the four samples is solved by bisection inside
       the bracketing step, where it passes through both samples exactly,
       and the linear crossing is kept where the cubic departs from the line
       by less than a millionth of the step's swing. ``make setup`` installs
       the exact versions in ``requirements.txt``.
     - ``tests/test_pi.py``: square waves on grids shifted by fractions of
       a step, a level that lands on a sample, and a tanh edge whose
       crossing is known, each to 0.02 ps. The file passes with numpy
       2.4.6 and 2.5.5 alike on Python 3.13.5.
   * - K6
     - The CTLE's code switches hung straight on the code pins. The lane
       ties the pins through 1 kohm, as the logic's output cells drive them,
       while the boost bench, the front-end benches and the model's
       characterisation drove them from ideal sources. With the front end
       alone at ff, codes 0 and 2, the second CTLE's eye read 120.4 mVppd,
       0.852 UI with ideal drive and 100.8 mVppd, 0.804 UI through 1 kohm,
       which was the whole of the model's 17.9% height error at ff.
     - Serious
     - Two inverters on ``vdda`` inside the cell buffer each code bit, the
       second driving the switch gates with about 40 ohm, so an off gate
       holds at ``vss`` at 8 GHz. Every bench that sets the codes ties the
       pins through 1 kohm as the lane does. The two drives now agree
       within 0.25% at ff (119.7 and 119.9 mVppd), and the model's height
       error is 2.8% at ff and 2.6% at tt (lane bench at wire 1).
     - Rows ``model_agree_height`` and ``model_agree_width`` at every
       corner and wire load, and the boost rows in the ``ctle`` bench,
       whose deck ties the codes as the lane does. ``make ctle-drive``
       (``bench/ctle_drive.py``, outside sign-off) runs the front end alone
       at ff, wire 1, codes 0 and 2 with both drives and fails beyond 2%;
       on the tree of ee26def it gave 119.9 and 119.7 mVppd (0.21%) and
       0.852 UI at both.
   * - K3
     - D1's demultiplexer shifts on ``dclkb`` but loads its word on ``c4``
       from ``dclk``, and at ss, wire 2 ``c4`` rose 1.8 ps after the
       ``dclkb`` edge at the pins, in a deck that gave each block an ideal
       supply and was not in sign-off, though the flow's input delays came
       from it. The edge clock moves against ``dclk`` by 1.95 ps per code of
       data offset, and no bench measured where an edge decision changes
       the data pair that it is filed under. The model files each edge
       decision under the latest data sample, with no window.
     - Moderate
     - The handoff bench (``bench/demux.py``) runs in sign-off on the
       lane's bump network with the aggressor, a real edge slicer and a
       real ``clk_e``. It found the load setup margin of the two
       demultiplexers on ``dclk`` at 8.2 to 9.3 ps at wire 2, so their
       first load-clock inverter is now one fin (``lf=1``), which moves the
       load edge 5 to 7 ps later. Decisions change pair from offset +20.5
       to +23 and never below 0, so the CTLE search now steps the offset
       from -22 to +14, inside the window at every corner, where the model
       and the transistors file every decision alike.
     - Rows ``demux_load_setup`` and ``demux_load_hold`` (at least 10 ps,
       D1 and E1 against ``dclkb`` included), ``demux_tco_min`` and
       ``demux_tco_max`` (inside the constraints' 25 to 77 ps), and
       ``retime_window_low`` and ``retime_window_high`` (the window covers
       the search's -22 to +14), with ``demux_words``, ``demux_retime``,
       ``demux_divide`` and ``demux_pair_order``, at every corner and wire
       load. The demultiplexer failure notes and the logic guide's section
       on the retime window give the figures.
   * - K2
     - The loop was never closed on transistors. The lane tied each
       interpolator line to a supply through 1 kohm at the code that the
       logic found on the model, so no code step, dither, sign change or
       frequency offset met data on transistors. ``edge_errors`` counts
       only edge samples between equal bits, where there is no crossing,
       so it could not see an edge clock off the crossing, and the balance
       of early and late edge samples, which sets the real loop's lock
       point, was measured nowhere.
     - Serious
     - The lane deck holds the product's capture, phase detector, loop
       filter, interpolator encoders and PRBS7 checker, unchanged, through
       ``d_cosim`` and Icarus (``tb/lane_loop.sv``). They start from the
       trained edge code, data offset and pair order at reset, and track
       from the first word clock. The lines swing between ``vss`` and
       ``vddc`` through the drive, edge and clock-to-output of the
       routed logic's cells at the corner. Every lane point runs with the
       loop closed and the data at +200 ppm against the bench clocks. The
       bench prints the early and late edge samples, the code range and
       the number of updates. A lock run (``make lock``) starts both
       interpolators 16 codes from the trained codes at ss, wire 1, with
       the model beside it from the same start and frequency offset. In
       the runs of the tree of 98e42fe by hand at all eight points, the
       transistors' mean data code lay 0.13 to 1.18 codes from the
       model's, with 0 errors.
     - The lane rows at every corner and wire load from the closed-loop
       run, the project's row ``model_agree_phase`` (at most 2 codes), and
       the lock run recorded in the README.
   * - K4
     - ``sampling_centre`` was judged at a static code, 0.091 UI at tt,
       wire 2 against 0.1 UI, while the running loop dithers by at least
       one code (0.031 UI) either way.
     - Moderate
     - ``sampling_centre`` takes the mean position of each data clock's
       sampling instants against the nearest eye centre over the compared
       bits, with the loop closed, and the worse of the two clocks. The
       bench prints the worst single edge and the data code's range beside
       it, and the budget's dither item holds each point's code range
       (1 or 2 codes in the runs of 98e42fe, against the model's
       5.42 codes that set the item).
     - Row ``sampling_centre`` from the closed-loop run at every corner
       and wire load, and the budget's ``cdr_dither`` item.
   * - N1
     - With the offset loop railed under ``cal``, calibration trims the
       slicers onto an offset that releasing ``cal`` removes, unflagged.
     - Moderate
     - None in the circuit yet; the datasheet states it.
     - No test or run yet.
