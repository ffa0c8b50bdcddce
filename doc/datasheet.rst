pigeon-latch datasheet
======================

pigeon-latch is a 16 Gb/s NRZ receiver lane for ASAP7 at 0.7 V, with a
half-rate bang-bang CDR. It takes the differential signal from a board
stripline at two pads and delivers 16 lines at 2 GHz, with the word clock
``c4``, to the logic. Every block of its data and clock paths is a
hand-written transistor circuit. Resistors and capacitors are ideal with
the specification's spread, because the kit has none.

Operation
---------

The pads are terminated in 50 ohm to ``vcm``, which a divider holds at
about 0.72 of ``vdda``. The first CTLE takes its gates from the midpoint
of each termination leg, so it sees half of the pad swing. Two
source-degenerated CTLE stages, each with its own 2-bit boost code,
equalise the channel. Every code keeps the whole degeneration resistor and
switches only capacitance across it, so both stages have the same DC gain
of about 0.8 at every code and stay linear up to the full 450 mVppd input.
Each code bit is buffered by two inverters inside the stage, so the
stage's response does not depend on the drive of its code pins.
A limiting CML stage with an integrating offset loop is the lane's only
limiter and brings the signal to about 600 mVppd at the slicers. Four StrongARM slicers sample at half rate: D0 and D1 on the two
edges of ``clk_d``, E0 and E1 on the two edges of ``clk_e``, which lags by
half a UI. Each slicer has a 6-bit trim DAC on an auxiliary input pair. While
``cal`` is asserted the first CTLE is muted (its tails off and its
outputs shorted) and the gain stage's input is shorted, so the slicers see
their own offsets and no data while they are trimmed.
The trims also take in the front end's offset at the slicer inputs. They
cancel the offset that the data sees only while the offset loop stays
within its range with ``cal`` asserted (Limits and open items).
Two phase interpolators of 64 codes per 8 GHz period make ``clk_d`` and
``clk_e`` from the bench's quadrature phases. The edge decisions are
retimed onto the data clock, and four 1:4 demultiplexers bring every
stream to 2 GHz.

You set the phase of each interpolator with 16 unit lines and two sign
lines, which come straight from registers in the logic. A code is one
state of the 18 lines, and a line acts as soon as it arrives, because the
interpolator has no register of its own. The logic therefore changes one
line per update, under the rules and with the map from code to lines
given in "Block conventions", section "Interpolator control". A code step
then moves exactly one unit of tail current, and a skew between lines has
nothing to act on.

The demultiplexer lines change after the rising edge of ``c4`` and you
capture them on its falling edge. ``q0`` of a demultiplexer holds the
earliest of its four decisions. The edge lines lag the data lines by one
bit pair, so an edge decision belongs to the data decisions one pair
earlier in the stream. That holds while the data offset lies inside the
retime window, which covers -24 to +15 codes at every corner and wire
load, and the CTLE search keeps the offset from -22 to +14 (the logic
guide, section "Retime window").

Ports
-----

=========================  =========  ===============================================
Port                       Direction  Function
=========================  =========  ===============================================
``padp``, ``padn``         in         differential line input, AC-coupled on the board
``ic``, ``icb``            in         quadrature 8 GHz phase I and its complement
``qc``, ``qcb``            in         quadrature 8 GHz phase Q and its complement
``ctle1_1``, ``ctle1_0``   in         boost code of the first CTLE stage
``ctle2_1``, ``ctle2_0``   in         boost code of the second CTLE stage
``cal``                    in         mutes the first CTLE and shorts the gain stage's input for trim search
``pdt15`` .. ``pdt0``      in         data interpolator unit lines
``pdsi``, ``pdsq``         in         data interpolator sign lines (I, Q)
``pet15`` .. ``pet0``      in         edge interpolator unit lines
``pesi``, ``pesq``         in         edge interpolator sign lines (I, Q)
``td0_5`` .. ``te1_0``     in         trim codes of D0, D1, E0 and E1 (32 is zero)
``d0q3`` .. ``e1q0``       out        16 lines at 2 GHz
``c4``, ``c4b``            out        2 GHz word clock and its complement
``vdda``                   supply     front end
``vddc``                   supply     interpolators, clock buffers and divider
``vddd``                   supply     slicers, trim DACs, retime and demultiplexers
``vss``                    ground     shared by every block
=========================  =========  ===============================================

Logic ports
-----------

The logic (top module ``rx_logic``) sits beside the lane in the ASIC's
core supply. It takes ``c4`` and the 16 demultiplexer lines, and drives
every control line of the lane. The lane logic guide gives each port in
full.

=========================================================  =========  ======================================================
Port                                                       Direction  Function
=========================================================  =========  ======================================================
``c4``                                                     in         2 GHz line clock from the lane
``rst_n``                                                  in         asynchronous reset, active low
``lines[15:0]``                                            in         demultiplexer lines, ``lines[4s + q]`` for slicer s (D0, D1, E0, E1)
``word_clk``                                               out        ``c4`` divided by 4, the logic's 500 MHz clock
``ctle1[1:0]``, ``ctle2[1:0]``                             out        CTLE boost codes
``cal``                                                    out        calibration mode of the front end
``trim_d0``, ``trim_d1``, ``trim_e0``, ``trim_e1``         out        6-bit trim codes, 32 is zero
``pi_d_unit[15:0]``, ``pi_d_sign[1:0]``                    out        data interpolator lines
``pi_e_unit[15:0]``, ``pi_e_sign[1:0]``                    out        edge interpolator lines
``code_d``, ``code_e``                                     out        codes that the interpolator lines stand for
``rx_data[31:0]``, ``rx_valid``                            out        recovered data word, d[0] earliest in bit 0
``reg_addr[5:0]``, ``reg_write``, ``reg_wdata[31:0]``      in         register port, synchronous to ``word_clk``
``reg_rdata[31:0]``                                        out        registered read data
``ready``, ``fault``                                       out        bring-up ended in DONE or in FAILED
=========================================================  =========  ======================================================

Registers
---------

The register port is synchronous to ``word_clk``. Addresses 0x00 to 0x06
and 0x22 can be written, and the rest are read-only. The lane logic guide
gives every field and reset value.

=============  ===============  ================================================================
Address        Name             Contents
=============  ===============  ================================================================
0x00           CONTROL          restart, pair order, search skips
0x01           CTLE             CTLE pair for calibration, acquisition and the skips
0x02           GAIN             loop gains ``kp`` and ``ki``
0x03           DATA_OFFSET      signed data offset, set by bring-up
0x04           CODE_OVERRIDE    data and edge code overrides
0x05           PHASE_LOAD       loads the loop phase and clears the frequency
0x06           TAU              offset-loop time constant in word clocks
0x07           WORDS            word clocks from reset or restart to DONE or FAILED
0x08           STATUS           bring-up state, flags, vote counts, CTLE codes
0x09           CODES            data code, edge code and loop phase
0x0A           FREQ             loop frequency
0x0B           ERROR_COUNT      PRBS7 errors since the last clear
0x0C           TRIM             trims at the slicers
0x0D           CAL_STATUS       calibration done and fail flags, steps per slicer
0x0E           SEARCH           best CTLE pair, its width and centre
0x0F           CHECK            errors of the final check
0x10 to 0x1F   OPENING          width and centre of the opening of each CTLE pair
0x20           PHASE            loop phase with its fraction
0x21           DITHER           the loop's measured dither
0x22           TRIM_OVERRIDE    trims for the slicers, with an enable
=============  ===============  ================================================================

Bring-up
--------

Bring-up starts by itself when reset is released, and again from the bias
wait when CONTROL is written with the restart bit. It waits for the bias,
asserts ``cal`` and trims each slicer to the code whose threshold lies
nearest zero, releases ``cal``, starts the loop and lets it lock (finding
the demultiplexers' pair order on the way), then searches the 16 CTLE
pairs with the loop running. For each pair it steps the data offset each
way until the PRBS7 checker sees errors and keeps the pair with the widest
opening. It then sets that pair, moves the data offset to the centre of
the opening, and counts checker errors over 1024 word clocks. ``ready``
rises if the check passes and every slicer calibrated, and ``fault``
rises otherwise. Every change of ``cal`` or of a CTLE code is followed by
a wait of 5 tau (310 word clocks) for the offset loop. On the model, a
bring-up takes 36,600 to 37,900 word clocks (73 to 76 us) at every
corner and wire load (model bench, clean-clone run of ed7d547), and the lane logic
guide gives each state and its length.

Operating conditions
--------------------

=================  =====================================
Supply             0.7 V +-5 %, three domains, one ground
Temperature        0 to 105 C
Data rate          16 Gb/s NRZ
Channel            100 ohm stripline, 14 dB loss at 8 GHz
Input              450 mVppd into a matched load
=================  =====================================

Results
-------

The README holds the table of measured figures, each with the run that
made it. Every analog figure comes from the schematic or from the model,
and the logic's timing comes from its routed layout. The supply currents of the
blocks at the typical corner, from their own benches, are these. All are
schematic figures. The interpolator and clock-buffer currents come from the
clean-clone run of 125fec2. The others come from runs of their decks by hand
on earlier trees, whose exact commits were not recorded.

=============================  ==========  =======================================
Block                          Current     Run
=============================  ==========  =======================================
bias_gen and vcm divider       0.30 mA     ``bench/ctle_ac.sp``, tt
ctle, first and second stage   3.25 mA     ``bench/ctle_ac.sp``, tt
cml_gain with offset loop      2.53 mA     ``bench/ctle_ac.sp``, tt
pi, each                       1.00 mA     ``bench/pi.py``, tt, wire 1
clk_buf, each                  0.085 mA    ``bench/pi.py``, tt, wire 1
strongarm, each                0.04 mA     slicer bench with the earlier string DAC
clkdiv                         0.05 mA     earlier divider and demux deck, tt, wire 1
demux4, each                   0.036 mA    earlier divider and demux deck, tt, wire 1
=============================  ==========  =======================================

The divider and demultiplexer currents come from an earlier deck that fed
each block from its own supply. The handoff bench that replaced it feeds
them from the lane's shared supplies and does not separate them, and two of
the four demultiplexers have since had their first load-clock inverter cut
from three fins to one. The CTLE current was measured before each stage
gained its eight code-buffer devices, which draw no static current.
The lane's energy per bit over the compared bits, all three supplies
included, is given in the README for each run.

Lane bench with the loop closed
-------------------------------

The lane bench (``bench/lane.py --lane``) runs the whole transistor lane
with the CDR loop closed. The deck holds the logic's own capture, phase
detector, loop filter, interpolator encoders and PRBS7 checker from
``rtl/``, unchanged, in a small co-simulation top (``tb/lane_loop.sv``)
that ngspice runs through ``d_cosim`` and Icarus Verilog. The bring-up
cannot run on transistors, since its bias wait alone is 512 ns, so the
top loads the trained settings at reset: the edge code and data offset
that the logic found on the model, the data code that follows from them,
and the pair order. The loop tracks from the first word clock after
reset, which comes 2 ns into the run, before the first compared bit
reaches the slicers.

The bridges are these. The 16 demultiplexer lines, ``c4`` and the reset
enter the logic through ``adc_bridge`` at half the supply, 1 ps after
they cross. The 36 interpolator lines leave through ``dac_bridge`` and
swing between ``vss`` and ``vddc`` as the logic's output cells would
drive them. Each is a 0-100% ramp of the INVx1 cell's Liberty transition
at 0.72 fF, behind the cell's drive resistance from its delay slope
(5.17, 8.09 and 3.55 kohm at tt, ss and ff), into 0.15 fF per wire load.
The lines change one clock-to-output of the DFFHQNx1 flop (47, 69 and
34 ps) after the word clock. ``ss_rc`` takes the ss figures.

The data runs at +200 ppm against the bench clocks, so the loop tracks a
frequency offset over the compared bits, about 1.8 codes. The bench
compares 254 bits after 16 of settling. Beside the errors and the eyes it
prints these loop figures.

=================================  =============================================================
Figure                             Meaning
=================================  =============================================================
``sampling_offset_ui``             mean position of the data clocks' sampling instants from the
                                   nearest eye centre, the worse of the two clocks, row
                                   ``sampling_centre``
``sampling_edge_worst_ui``         the single sampling instant farthest from its eye centre
``code_data_low``, ``_high``       data code range over the compared bits
``loop_updates``                   edge code steps over the compared bits
``votes_early_share``              share of the edge samples that took the bit before the
                                   crossing, over the compared bits
``model_phase_error_codes``        mean data code, referred to the data's phase at its first
                                   bit, against the data code that the logic settled on over
                                   the model's training, row ``model_agree_phase``
``eye_width_d0_trimmed_ui``        slicer-input eye about D0's trimmed threshold (likewise the
                                   height, and D1), beside the judged eye about 0 V
=================================  =============================================================

The logic's trace of every word clock (codes, votes, checker lock and
errors) is written to ``loop_trace.txt`` in the run folder. The bench
fails if the logic did not start at the trained codes, if the trace is
missing or garbled, or if the phase detector voted on no crossing.

Lock on transistors
-------------------

``make lock`` runs the lane at ss, wire 1 with both interpolators started
16 codes (0.5 UI) from the trained codes and the data at +200 ppm, for
128 word clocks, and the model from the same start with the same offset
applied from the loop's start. The loop has settled at the first word
of 16 in which the PRBS7 checker stays locked with no bit wrong and the
edge code, referred to the data's phase, spans at most 3 codes, so that
the codes no longer walk but only dither. The model is judged by the same
rule on its own trace. The errors after lock are the bench's own
comparison of every bit that reaches the slicers after that word. The
bench also prints the share of early edge samples after that word. At
+200 ppm the proportional path carries the frequency offset until the
integral has built up, over some hundreds of word clocks, so the edge
clock tracks a little late of the crossings and most samples fall late.
The README records the run.

Margins at both wire loads
--------------------------

Nothing analog is drawn on ASAP7, so every row is run with the 0.15 fF
wire load of each local net (wire 1) and with twice that load (wire 2),
which stands in for layout. The table gives, for every row of the
specification and of the project's own configuration, the worst figure at
each load with the corner where it falls, the margin to the limit at the
worse of the two, and whether the figure comes from the schematic, the
model or both. A reported row has no limit. The logic's rows run once,
with no wire load of the analog kind: the logic bench on the model, and
the flow rows on the routed layout of the logic. The table comes from the
clean-clone run of ``.ci/run`` of commit 7aa03df, in which every lane point
ran with the loop closed. The one negative margin
is the plan's trim step, ``slicer_trim_step``, which stands out of reach.

.. include:: margins.rst

Crossed corners
---------------

The locked corners pair slow process with low supply and fast process
with high supply. Each block bench was also run once, outside sign-off
(``make crossed``), at four crossings that the specification's ranges
allow: slow process at 0 C and 0.735 V (``ss_cold_high``), fast process
at 105 C and 0.665 V (``ff_hot_low``), slow process with every resistor
and capacitor at 0.8 (``ss_rc_low``) and fast process with both at 1.2
(``ff_rc_high``). The passive crossings keep the temperature and supply of
the locked corner of the same process, where the front end, the slicers
and the interpolators are at their weakest (ss, 105 C, 0.665 V) or
strongest (ff, 0 C, 0.735 V). The crossings are defined in
``bench/crossings.toml``, and each runs at wire 1. The table comes from one
``make crossed`` on the working tree of dab3ba4 (schematic), with the CTLE's
code buffers, the handoff bench and its rows. The flow bench runs at no
SPICE corner and is left out.

.. include:: crossings.rst

No block stopped working or missed a row at any crossing. The tightest
figures are the chain's compression input at ``ff_hot_low`` (457.1 mVppd
against 450), the return loss at ``ff_rc_high`` (-11.64 dB, the same as the
locked ``ff`` corner with R and C at +20%), the trim range at ``ss_rc_low``
(95.0 mV, the same as ``ss``, because the slicer bench's thresholds do not
depend on capacitance) and the retime window's top at ``ss_cold_high``, ``ff_hot_low`` and ``ff_rc_high``
(+16.5 against the search's +14). The crossed corners therefore add no row
to the configuration.

Plots
-----

Each plot is drawn by a committed script in ``doc/plots/`` from a
simulation, and its caption names the run.

.. image:: plots/channel_loss.png
   :width: 480px

Insertion loss of the 14 dB and 17 dB board channels, each as the
target and as the fitted RLGC model (``channel/make_channel.py --plot``).

.. image:: plots/eyes_ss.png
   :width: 640px

Differential slicer input, v(xlane.sp) less v(xlane.sn), folded over two
UI on the 254 compared bits at ss, wire 1. Left, the transistor lane
(schematic) with the loop closed from data code 12 on CTLE codes 0 and 3
that the logic found on the model, the data at +200 ppm: 133.9 mVppd and
0.764 UI, 0 errors in 254 bits. Right, the model's eye from the training
run inside the same bench run: 136.8 mVppd and 0.768 UI. Run: the lane
bench at ss, wire 1, by hand on the tree of 98e42fe, drawn by
``doc/plots/eyes.py``.

.. image:: plots/bathtub.png
   :width: 480px

Model estimate of log10 BER for the data slicers D0 and D1 against the
sampling offset from the peak-distortion eye's centre, at ss, wire 1, from
the parameters characterised in the same lane bench run and the model
bench's assumptions: 3.77 mV rms of noise at the slicer, 0.5 ps rms of
random jitter and 7.07 ps of bounded jitter either side, floored at 1e-30.
The rate stays below 1e-12 from -0.16 to +0.17 UI (D0) and from -0.17 to
+0.17 UI (D1). The dots are the trained sampling points. It is an
estimate from the model, not a count of errors. Drawn by
``doc/plots/bathtub.py``.

.. image:: plots/lock_ss.png
   :width: 640px

Lock on transistors at ss, wire 1 (``make lock``): data and edge codes
against word clocks from the loop's start, both interpolators started
16 codes past the trained codes 12 and 28, the data at +200 ppm. Solid,
the transistor lane (schematic) with the logic's loop closed through
``d_cosim``; dashed, the model from the same start with the offset applied
from the loop's start. The lower panel gives the PRBS7 errors per word.
The grey lines mark the logic's checker lock on the transistors (word 26)
and the model bench's own lock, 64 clean words with E0 within 4 codes of
the crossings (word 96). By the lock bench's common rule the transistors
settled at word 43 and the model at 39, with 0 errors after. Run: the
transient of ``make lock`` on the tree that became 98e42fe, judged by
``bench/lock.py --evaluate`` on the tree of 7aa03df, drawn by
``doc/plots/lock.py``.

.. image:: plots/training.png
   :width: 600px

Bring-up of the logic bench case ``full_0ppm_d1first`` on the model with
the typical corner's committed parameters: interpolator codes, CTLE codes,
PRBS7 errors per word counted by the logic's own checker, and the
bring-up state, against word clocks. Bring-up reached DONE at word clock
37,619 on CTLE codes 2 and 1, data code 45 and edge code 61. Run:
``tb/run_logic.py --trace full_0ppm_d1first`` by hand on the tree of
a1ad70f, with the CTLE search's offsets from -22 to +14, drawn by
``doc/plots/training.py``.

Logic timing and layout
-----------------------

The logic goes through the kit's stock OpenROAD flow (``flow/flow.sh``, run
by the flow bench ``bench/flow.py``) on the ASAP7 platform. Yosys reads
the SystemVerilog with its built-in ``read_slang`` and maps it on the slow
Liberty corner (0.63 V, 100 C). The flow repairs timing at the slow and
the fast corner (0.77 V) together, with hold repaired 10 ps past zero, and
the flow bench then times the routed layout with its extracted parasitics
at each corner alone, with a derate of 5% on every delay, early and late.
``c4`` is constrained at its own 2 GHz and the word clock at 500 MHz,
divided by four from it. The demultiplexer lines launch on the rising
edge of ``c4`` and the logic captures them on its falling edge, and their
input delays (25 to 77 ps) lie 2.2 ps below and 4 ps above the
clock-to-output range of ``demux4`` from the handoff bench
(``bench/demux.py``) at tt, ss, ss_rc and ff at both wire loads, 27.2 to
73.0 ps on the working tree of d8be7ef. The rows ``demux_tco_min`` and
``demux_tco_max`` fail if that range leaves the constraints. The register port and the data outputs are given a third of the
word period each side, and the CTLE codes, ``cal`` and the trims, which
change only while bring-up waits hundreds of words, are false paths.

Before placement the flow bench reads the floorplan's core utilization,
which must stay at most 60%, the target density of global placement (row
``flow_utilization``). A floorplan past it is not placed. The routed
figures below come from the flow bench in the clean-clone run of
``.ci/run`` of commit ed7d547 (the same figures as the run of 125fec2 and
as a run by hand of the flow bench on four threads on the tree of 34beeb6,
with the same logic and constraints). Each corner was timed with only its own Liberty loaded.

=====================================  ===============  ===============  ==========
Figure                                 slow (0.63 V)    fast (0.77 V)    Limit
=====================================  ===============  ===============  ==========
setup slack, ``c4`` paths              35.0 ps          145.6 ps         0
setup slack, word clock paths          56.2 ps          1070.1 ps        0
recovery slack, reset trees            85.3 ps          319.5 ps         0
hold slack, ``c4`` paths               62.9 ps          26.3 ps          0
hold slack, word clock paths           71.4 ps          31.8 ps          0
removal slack, reset trees             184.1 ps         78.7 ps          0
detailed-route violations              0                                 0
core utilization of the floorplan      47%                               60%
=====================================  ===============  ===============  ==========

The tightest setup path is a ``c4`` path launched on its falling edge at
the slow corner, and the tightest hold path a ``c4`` path at the fast
corner. Besides fill, the layout holds 11,356 cells (1,065 flops, 1,051
tie cells for the unused set and reset pins, 587 tap cells), 1,370 um2 of
cell area on a 56.9 um square die at 49% utilisation. The flow took
2,120 CPU s in that run on four threads, of which detailed routing took
1,490 CPU s (6 minutes 39 seconds of wall time) and global routing 268 CPU s.

The layout fault of sign-off writes the core utilization as 450 for 45,
and the flow bench stops on its floorplan (476%). A slip in the
constraints, the hold multicycle of the ``c4`` to word-clock crossing
written as 1, needs the whole flow to show, so it runs outside sign-off
with ``make layout-hold-fault``. Its one run, on commit 0904aa7 before the
last logic change, gave a hold slack of -243.4 ps at the slow corner and
-124.3 ps at the fast corner on the routed layout, so the slip is caught.

.. image:: plots/layout.png
   :width: 320px

The routed logic, drawn from the final GDS of the same flow run (the
clean-clone run of 125fec2) by ``doc/plots/layout.py``.

Changes from the 5 Gb/s design
------------------------------

The starting point is the 5 Gb/s transceiver of "A 5-Gb/s 156-mW
Transceiver with FFE/Analog Equalizer in 90-nm CMOS Technology" (sections
"Structure of Transceiver" and "Structure of Receiver"). Its receiver has
one CTLE with 6 to 8 dB of peaking set by a 2-bit switch, a limiting
amplifier with offset cancellation, one full-rate slicer and a 1:8
demultiplexer, and its clock comes from an off-chip clock recovery
circuit. Four things change at 16 Gb/s on ASAP7.

On-chip CDR
  The 5 Gb/s receiver recovers its clock off chip. Here two phase
  interpolators driven by the logic's bang-bang loop place the sampling
  clock, because a switch or accelerator ASIC has no room for an external
  recovery circuit on every lane and the lane must train itself.

Half-rate clocking
  A full-rate slicer at 16 Gb/s would need a 16 GHz clock and a 31 ps
  window in which to resolve. Sampling on both edges of an 8 GHz clock
  gives each StrongARM 62.5 ps and halves the clock power.

Two CTLE stages
  The channel loses 14 dB at 8 GHz, about twice what one degenerated
  stage can boost on ASAP7 with enough gain left at the slow corner. Two
  stages, each with its own 2-bit code, reach the boost with gain to spare.

Slicer trim
  The 5 Gb/s design relies on its amplifier's offset loop alone. With 12 mV
  of threshold offset sigma on each ASAP7 input device and a slow-corner
  eye of tens of millivolts, each slicer needs its own offset trim, so a
  6-bit trim DAC drives an auxiliary pair in every StrongARM.

Limits and open items
---------------------

Every row of the specification is met at every corner and wire load in
the clean-clone run of ``.ci/run`` of commit 7aa03df, which runs
``signoff run --release``, the flow rows on the routed logic included, and
the four planted faults are caught. One row of the project's own is not.
The plan's trim step near code 32 (row ``slicer_trim_step``, at most 4 mV)
reaches 4.15 and 4.31 mV at tt and 4.42 and 4.77 mV at ff (wire 1 and 2),
although the specification's rows on the trimmed offset and the trim range
are met. The step follows the gap between the gain stage's output common
mode and the trim DAC's centre. Three attempts to centre the DAC on the
slicer inputs, each recorded in the slicer failure notes, did not bring
the step under 4 mV with 90 mV of range at ss, so the row stands in
``signoff/pending`` as out of reach and the release run ends in
``SIGNOFF OPEN``, with every other check passed.

Two figures outside the rows are open. The clean-clone run on the tree of
7cdf4a9, alone on the machine, cost 241 CPU-minutes against the plan's 180
for a whole run (README, CPU time). Its flow and slicer benches, whose
work has not changed since the run of ed7d547 (133 CPU-minutes), cost 1.5
to 1.8 times their figures there, and the lane transient's ngspice counts
are those of the run of 7aa03df. The characterisation also stops at tt,
wire 1 for mismatch draw 8 (not the lane's), with "loop sweep does not
show a high-pass corner": with ``cal`` asserted the offset loop's
integrator output sits at 1.08 mV, so the loop is railed and its sweep is
flat. The front end has no fix for it yet. On a part with such offsets
calibration still ends without a fail flag in ``CAL_STATUS``, but it trims
the slicers onto the offset that the railed loop leaves at their inputs
under ``cal``. That offset is gone once ``cal`` is released and the loop
returns to its range, so the trims do not cancel the offset that the data
sees. Draws 1, 3, 6, 7, 9 and 10 pass the characterisation at tt with the
present gain-stage table (2, 4 and 5 were run only before it changed, and
passed), and draws 3 and 6 run the whole lane at ss without an error
(README).
