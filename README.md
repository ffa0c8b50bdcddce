# pigeon-latch

pigeon-latch is a 16 Gb/s NRZ receiver lane with an on-chip bang-bang CDR
for ASAP7 at 0.7 V, designed at transistor level and simulated in ngspice.
Data enters at two pads, is equalised by two source-degenerated CTLE stages
that stay linear at every code, is limited by one CML stage, and is sampled at half rate by four StrongARM
slicers (two data, two edge) whose clocks come from two phase
interpolators. Each slicer feeds a 1:4 demultiplexer, so the logic receives
16 lines at 2 GHz. The logic (`rtl/`) captures the lines, runs the CDR loop,
trims the slicers, picks the CTLE codes and checks PRBS7, and goes through
the kit's stock OpenROAD flow (`flow/`) to a routed layout timed at the
slow and fast corners. A real-number
model (`model/`) of the lane, with parameters characterised from the
transistor blocks at each corner, lets the logic train before the
transistor lane runs on the codes it found.

```
 bench driver ── 50 Ω ── AC cap ── RLGC ladder ── T line ── pad ── rx_term ── ctle ── ctle ── cml_gain ──┬── strongarm D0 ── demux4 ──┐
 450 mVppd, 15 ps        board stripline, 14 dB at 8 GHz       150 fF  tapped 50 Ω  code b[1:0] ×2  offset loop, cal ├── strongarm D1 ── demux4 ──┤ 16 lines
                                                                                                       ├── strongarm E0 ── retime ── demux4 ──┤ at 2 GHz
 bench I, Q, Ib, Qb at 8 GHz ──┬── pi (data) ── clk_buf ── clk_d, clk_db ── D0, D1                     └── strongarm E1 ── retime ── demux4 ──┤
 50 Ω, 20 ps edges             │                  └────── dclk, dclkb ── clkdiv, retime, demux4                                          │
                               └── pi (edge) ── clk_buf ── clk_e, clk_eb ── E0, E1                          c4 (2 GHz word clock) ◄──────┘
```

## Results at a glance

The worst figure of each group of rows over every corner and both wire
loads, from the clean-clone run of `.ci/run` of commit 7aa03df (the
datasheet's margin table gives every row). Transistor figures come from the
schematic with estimated wire loads, model figures from the real-number
model characterised from it, and the logic's timing from its routed
layout.

| figure | worst | limit | where | from |
|---|---|---|---|---|
| PRBS7 errors, transistor lane with the loop closed, +200 ppm, 254 bits at each of 8 points | 0 (every point), 0 edge errors | 0 | every corner and wire load | schematic |
| eye at the slicer input, slow corner | 133.9 mVppd, 0.764 UI | at least 60 mVppd, 0.45 UI | ss, wire 1 | schematic |
| energy per bit | 0.383 pJ/bit | at most 0.9 | tt, wire 2 | schematic |
| model against transistors, eye height / width | 3.3% / 1.9% | at most 20% | tt wire 2 / ff | model against schematic |
| sampling position from the eye centre, mean over the compared bits with the loop closed | 0.021 UI (worst single edge 0.055 UI) | at most 0.1 UI | ff, wire 2 (wire 1) | schematic |
| transistors' mean data code against the model's | 1.18 codes | at most 2 codes (own row) | tt, wire 2 | schematic against model |
| return loss to 8 GHz | -11.64 dB | at most -10 dB | ff, R and C at +20%, wire 2 | schematic |
| CTLE boost, code 3 / code 0 | 14.66 / -0.06 dB | at least 11 / at most 4 dB | ss | schematic |
| slicer offset after trim, trim range | 2.02 mV, 95.0 mV | at most 12 mV, at least 90 mV | tt, ss (wire 1) | schematic |
| trim step near code 32 (the plan's bar, out of reach) | 4.77 mV | at most 4 mV (own row) | ff, wire 2 | schematic |
| interpolator INL, duty error, code-step error | 5.85 deg, 2.05 ps, 2.93 ps | 15 deg, 3.1 ps, 5.9 ps | ff wire 1, ss wire 2, ss wire 2 | schematic |
| demultiplexer load setup / hold margin | 13.0 / 15.6 ps | at least 10 ps (own rows) | ff wire 2 / ss wire 2 | schematic |
| jitter tolerance errors, BER estimate | 0 of 200,000 bits, 1e-30 (floor) | 0, at most 1e-12 | every corner and wire load | model (the rate is an estimate) |
| logic bench failures, unknown outputs after reset | 0 of 28 cases, 0 | 0, 0 | typical parameters | logic on the model |
| setup / hold slack of the routed logic, 5% derate | 35.0 ps (slow) / 26.3 ps (fast) | at least 0 | ASAP7 slow and fast Liberty | layout of the logic |
| detailed-route violations | 0 | 0 | | layout of the logic |

## Results

Every figure below comes from the schematic: the hand-written transistor
netlists of `spice/`, simulated in ngspice with estimated wire loads, or
from the real-number model whose parameters the same netlists give. No
analog layout exists; the logic's routed layout is described in the
datasheet. The lane figures come from the clean-clone run of `.ci/run` of
commit 7aa03df (empty HOME, eight cores, SIGNOFF OPEN with the one row out
of reach). The CPU section below comes from the clean-clone run on the
tree of 7cdf4a9, which gave every row the same figure. The model, block,
handoff, logic and flow tables come from the clean-clone run of ed7d547.
The run of 7aa03df gave the same figure for every row of the configuration
outside the lane bench (the datasheet's margin table), but the model
bench's tables moved a little with the gain stage's table (front-end
failure notes): at tt, wire 1, bring-up took 37,838 word clocks instead of
37,742 and the peak-distortion eye read 348 mVppd instead of 355. Its
other columns in the table below are from ed7d547. Each run used mismatch
seed 1 (12 mV sigma on every input-pair device), PRBS7 from a seeded
generator, the bump and decoupling network, and the aggressor current on
the shared ground. The lane transient steps at 2 ps at most.

### Transistor lane with the loop closed

At every corner and wire load the lane bench (`bench/lane.py --lane`)
characterises the blocks, trains the logic on the model, and runs the
whole transistor lane on the CTLE codes and trims that the logic found,
with the CDR loop closed. The logic's own loop modules run in the deck
through `d_cosim` from the trained edge code, data offset and pair order,
and the data runs at +200 ppm against the bench clocks. Each row compares
254 bits after 16 of settling. The model columns are model figures, the
rest come from the transistors. The datasheet's section on the closed-loop
bench gives the bridges and the loop figures.

| corner, wire | CTLE codes | data, edge code at reset | data codes over the compared bits, updates | errors, edge errors | eye at slicer input | eye about D0 / D1 trimmed threshold | eye at CTLE output | model eye at slicer input | model error, height / width | sampling position, mean / worst edge | model's data code, transistors' mean less it | early edge samples | energy | CPU s (characterisation, model) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 1, 2 | 15, 31 | 13 to 15, 2 | 0 of 254, 0 of 126 | 374 mVppd, 0.868 UI | 0.896 / 0.896 UI | 133 mVppd, 0.880 UI | 385 mVppd, 0.880 UI | 2.8% / 1.4% | +0.005 / +0.027 UI | 14, +1.13 codes | 19% | 0.376 pJ/bit | 611 (77, 4) |
| tt, 2 | 1, 2 | 11, 27 | 11 to 12, 3 | 0 of 254, 0 of 126 | 372 mVppd, 0.868 UI | 0.896 / 0.896 UI | 133 mVppd, 0.880 UI | 385 mVppd, 0.872 UI | 3.3% / 0.4% | -0.003 / +0.046 UI | 11, +1.18 codes | 56% | 0.383 pJ/bit | 581 (77, 4) |
| ss, 1 | 0, 3 | 12, 28 | 11 to 12, 1 | 0 of 254, 0 of 126 | 134 mVppd, 0.764 UI | 0.888 / 0.872 UI | 68 mVppd, 0.800 UI | 137 mVppd, 0.768 UI | 2.1% / 0.5% | -0.006 / -0.027 UI | 12, +0.91 codes | 45% | 0.372 pJ/bit | 564 (73, 4) |
| ss, 2 | 2, 2 | 2, 18 | 0 to 2, 3 | 0 of 254, 0 of 126 | 191 mVppd, 0.828 UI | 0.904 / 0.900 UI | 99 mVppd, 0.848 UI | 196 mVppd, 0.840 UI | 2.2% / 1.4% | +0.007 / +0.039 UI | 2, +0.39 codes | 31% | 0.371 pJ/bit | 558 (81, 4) |
| ss_rc, 1 | 0, 2 | 41, 57 | 41 to 42, 1 | 0 of 254, 0 of 126 | 330 mVppd, 0.884 UI | 0.924 / 0.928 UI | 118 mVppd, 0.896 UI | 338 mVppd, 0.888 UI | 2.5% / 0.4% | -0.010 / -0.043 UI | 42, +0.30 codes | 75% | 0.271 pJ/bit | 606 (79, 4) |
| ss_rc, 2 | 2, 0 | 5, 21 | 3 to 5, 2 | 0 of 254, 0 of 126 | 328 mVppd, 0.888 UI | 0.932 / 0.932 UI | 118 mVppd, 0.900 UI | 339 mVppd, 0.896 UI | 3.2% / 0.9% | +0.009 / +0.030 UI | 4, +1.14 codes | 19% | 0.273 pJ/bit | 588 (76, 3) |
| ff, 1 | 0, 2 | 56, 8 | 54 to 56, 2 | 0 of 254, 0 of 126 | 432 mVppd, 0.832 UI | 0.872 / 0.868 UI | 120 mVppd, 0.840 UI | 442 mVppd, 0.848 UI | 2.3% / 1.9% | -0.019 / -0.055 UI | 56, +0.13 codes | 37% | 0.382 pJ/bit | 642 (77, 3) |
| ff, 2 | 0, 2 | 21, 37 | 21 to 22, 3 | 0 of 254, 0 of 126 | 431 mVppd, 0.832 UI | 0.872 / 0.864 UI | 120 mVppd, 0.844 UI | 442 mVppd, 0.848 UI | 2.6% / 1.9% | -0.021 / -0.052 UI | 22, +0.18 codes | 63% | 0.386 pJ/bit | 611 (77, 4) |

The specification asks for 0 errors, an eye of at least 60 mVppd and
0.45 UI at the slow corner, a sampling offset of at most 0.1 UI, at most
0.9 pJ/bit at the typical corner, and the model within 20% of the
transistors on eye height and width. Every point meets them. The sampling
position is the mean, over the compared bits, of each data clock's
sampling instants from the nearest eye centre with the loop running. It
is at most 0.021 UI (ff, wire 2), and the worst single edge, 0.055 UI
(ff, wire 1), stands beside it. With the codes tied, before the loop was
closed, the same figure read up to 0.091 UI (design review, case K4). The
project's own row `model_agree_phase` holds the transistors' mean data
code, referred to the data's phase at its first bit, within 2 codes of the
data code that the logic settled on over the model's training. It is at
most 1.18 codes (tt, wire 2), with the transistors later than the model at
every point. Over the 254 bits the data code spans 1 or 2 codes and the
loop steps 1 to 3 times, following the data's 1.8 codes of drift. The
early edge samples are the share of the edge samples over the compared
bits that took the bit before their crossing, between 19% and 75%. The
eye about each data slicer's trimmed threshold is the eye that the
slicers use; the judged eye is taken about 0 V. The model's height is at
most 3.3% off (tt and ss_rc, wire 2) and its width at most 1.9% (ff). The
CPU column gives each point's total with its characterisation and model
training in brackets, with the lock run sharing the machine. The edge
errors are judged by a row of the project's own (0 allowed), and every
point put D1 first in each line pair (`data_first` = 1), the order in
which the model runs. The lane transient took 9,711 to 9,718 time points
and 38,678 to 45,549 Newton iterations at a 2 ps step, as it did with the
codes tied (9,706 to 9,712 and 38,565 to 45,363).

### Lane at other mismatch draws

`make lane-seed CORNER=ss WIRE=1 SEED=3` runs the lane bench at one corner
with another mismatch draw (12 mV sigma on every input-pair device), into
`build/lane_ss_w1_seed3`. Two draws at ss, wire 1, with the loop closed,
gave these figures (schematic, run by hand on the tree of 98e42fe). Seed 3
is the draw whose second CTLE's output brought levels beyond the gain
stage's table at tt before the table took each side's own reach
(front-end failure notes).

| figure | seed 3 | seed 6 | seed 1 (the lane's) |
|---|---|---|---|
| CTLE codes, data and edge code at reset | 0, 3 and 12, 28 | 0, 3 and 13, 29 | 0, 3 and 12, 28 |
| errors, edge errors | 0 of 254, 0 of 126 | 0 of 254, 0 of 126 | 0 of 254, 0 of 126 |
| front end's offset at the slicer input | 21.9 mV | 10.3 mV | 13.7 mV |
| eye at slicer input, about 0 V | 129.9 mVppd, 0.680 UI | 132.4 mVppd, 0.800 UI | 133.9 mVppd, 0.764 UI |
| eye about D0 / D1 trimmed threshold | 0.876 / 0.868 UI (23.0 / 21.9 mV) | 0.880 / 0.872 UI (8.8 / 8.4 mV) | 0.888 / 0.872 UI (15.3 / 13.0 mV) |
| eye at the second CTLE's output, about 0 V | 66.4 mVppd, 0.356 UI | 67.2 mVppd, 0.808 UI | 67.9 mVppd, 0.800 UI |
| model eye at slicer input, error height / width | 132.6 mVppd, 0.704 UI, 2.0% / 3.5% | 135.6 mVppd, 0.800 UI, 2.4% / 0.0% | 136.8 mVppd, 0.768 UI, 2.1% / 0.5% |
| sampling position, mean / worst edge | -0.013 / -0.034 UI | +0.007 / +0.035 UI | -0.006 / -0.027 UI |
| data codes over the compared bits, transistors' mean less the model's | 11 to 12, +0.91 codes | 11 to 13, +1.15 codes | 11 to 12, +0.91 codes |
| CPU s (characterisation, model) | 425 (57, 36) | 390 (56, 4) | 596 (95, 4) |

With seed 3 the front end leaves 21.9 mV at the slicer input, and the eye
measured about 0 V is 0.680 UI wide where the slicers, trimmed onto that
offset, see 0.868 UI or more. The judged eye stays the one about 0 V, and
both meet the specification's 0.45 UI. Draw 8 stops the characterisation at
tt, wire 1, because its offsets rail the offset loop with `cal` asserted.
On a part with such offsets calibration raises no fail flag but trims the
slicers onto an offset that is gone once `cal` is released, so the trims
miss the offset that the data sees (datasheet, limits and open items).

### Lock on transistors

`make lock` runs the lane at `ss`, wire 1 with the loop closed from both
interpolators 16 codes (0.5 UI) past the trained codes, the data at
+200 ppm against the bench clocks, for 128 word clocks, and the model from
the same start with the same offset from the loop's start. The datasheet's
section on the lock run gives the rule for a settled loop, which is the
same for both. The transient came from `make lock` on the tree that became
98e42fe, and `bench/lock.py --evaluate` judged it again on the tree of
7aa03df with the same figures. Transistor figures are schematic, the
model's are model figures.

| figure | transistors | model |
|---|---|---|
| trained data and edge codes, start codes | 12, 28 and 28, 44 | the same |
| settled from word clock | 43 (86.1 ns) | 39 |
| PRBS7 checker locked from word clock | 26 | |
| errors after settling | 0 of 2,731 bits | 0 of 8,192 bits after the model bench's own lock |
| edge samples early of their crossing after settling | 29.6% | 32.1% |
| CPU | 7,292 s, with 129,121 time points and 520,756 Newton iterations over 256 ns | under 1 s |

Both loops first held near the start, where the edge clock sits at the
eye centre and the edge samples give no direction, then walked later,
against the data's drift, and then followed the drift down at 0.2 codes a
word. The transistors settled four word clocks after the model. Word clock by
word clock, the transistors' edge code lay 4 codes below to 1 code above
the model's over the run, and within 3 codes after settling. At +200 ppm the
proportional path carries the frequency offset until the integral has
built up, so after settling the edge clock tracks a little late of the
crossings and most edge samples fall late. The run shared the machine
with the clean-clone run of 7aa03df and other lane runs, so its CPU figure
is high against the lane points'.

![Lock at ss, wire 1](doc/plots/lock_ss.png)

### Transistor lane on the 17 dB channel

One run of the lane bench at `ss`, wire 1, on the 17 dB board channel
(`bench/lane.py --lane --corner ss --wire 1 --channel channel/channel_17db.sp`,
outside sign-off, commit 9fbea38, before the CTLE buffered its code bits and
not rerun since) characterised the blocks through that
channel, trained the logic on the model and ran the transistor lane on the
codes it found. The figures of the transistors and the model are these.

| figure | transistors | model |
|---|---|---|
| CTLE codes, data and edge code | 1, 3 and 45, 61 (found on the model) | |
| errors | 0 of 254 bits, 0 edge errors of 126 checked | |
| eye at slicer input | 124 mVppd, 0.764 UI | 140 mVppd, 0.808 UI (13.2% / 5.8% off) |
| eye at the second CTLE's output | 62.7 mVppd, 0.796 UI | 70.4 mVppd, 0.832 UI (12.4% / 4.5% off) |
| sampling offset | 0.032 UI | |
| energy | 0.370 pJ/bit | |
| vddc ripple away from the clock harmonics | 2.67 mVpp | 2.81 mVpp |

### Model with the real logic

The model bench (`bench/model.py`) characterises the blocks in its own run
folder, trains the logic on the model, and runs jitter tolerance (0.3 UIpp
of 4 MHz sinusoidal jitter at +200 and at -200 ppm, with the vddc ripple
away from the 8 GHz harmonics through the interpolator's worst delay per mV
over its 64 codes), lock from all 64 interpolator codes with the
trained trims preset through the logic's TRIM_OVERRIDE register, the
17 dB channel, and one seeded case in Icarus and Verilator. The ripple
comes from the characterisation at the bench's own corner: the bump and
decoupling network's transfer impedances to on-die vddc less vss, driven
by the aggressor's current and by the interpolator's supply current, with
the lines at the 8 GHz harmonics removed, because those only shift the
phase. Jitter tolerance applies it as one tone at its strongest line with
the record's peak as amplitude. The model runs with D1 first in each line
pair, the order that the transistor lane delivers. Every figure
in this table is a model figure. The error rate is an estimate from the
model's statistical eye at the trained codes, with the slicer and
front-end noise of the characterisation, 0.5 ps rms of assumed random
jitter, and 0.11 UI of assumed loop dither and untracked jitter plus the
supply-induced jitter as a bound either side, floored at 1e-30. The peak-distortion eye superposes the linear pulses at their
worst and passes the levels through the CTLE chain's static compression
and the gain stage's transfer, as the model does.

| corner, wire | CTLE codes | trims D0 D1 E0 E1 | ready, lock (word clocks) | PRBS7 eye at slicer input | peak-distortion eye | supply-induced jitter | jtol errors | log10 BER estimate | worst lock from any code | 17 dB errors | simulator mismatches | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 1, 2 | 35 32 36 36 | 37742, 1063 | 385 mVppd, 0.880 UI | 355 mVppd, 0.812 UI | 0.15 ps (1.69 mV peak, -0.092 ps/mV) | 0 of 200000 | -30.0 | 50 (start 14) | 0 of 100000 | 0 of 1000 words | 64 (41) |
| tt, 2 | 1, 2 | 35 32 36 36 | 37581, 1026 | 385 mVppd, 0.872 UI | 352 mVppd, 0.812 UI | 0.27 ps (1.69 mV peak, -0.159 ps/mV) | 0 of 200000 | -30.0 | 53 (start 11) | 0 of 100000 | 0 of 1000 words | 68 (45) |
| ss, 1 | 0, 3 | 36 32 37 37 | 36661, 1041 | 137 mVppd, 0.768 UI | 123 mVppd, 0.724 UI | 0.20 ps (1.49 mV peak, -0.132 ps/mV) | 0 of 200000 | -30.0 | 50 (start 12) | 0 of 100000 | 0 of 1000 words | 64 (41) |
| ss, 2 | 2, 2 | 36 32 37 37 | 37880, 1023 | 196 mVppd, 0.840 UI | 186 mVppd, 0.804 UI | 0.20 ps (1.49 mV peak, -0.135 ps/mV) | 0 of 200000 | -30.0 | 52 (start 34) | 0 of 100000 | 0 of 1000 words | 63 (40) |
| ss_rc, 1 | 0, 2 | 35 32 36 37 | 37146, 1064 | 338 mVppd, 0.888 UI | 286 mVppd, 0.800 UI | 0.20 ps (1.37 mV peak, -0.145 ps/mV) | 0 of 200000 | -30.0 | 44 (start 9) | 0 of 100000 | 0 of 1000 words | 64 (41) |
| ss_rc, 2 | 2, 0 | 35 32 36 37 | 36646, 1023 | 339 mVppd, 0.896 UI | 288 mVppd, 0.800 UI | 0.23 ps (1.37 mV peak, -0.166 ps/mV) | 0 of 200000 | -30.0 | 45 (start 5) | 0 of 100000 | 0 of 1000 words | 66 (42) |
| ff, 1 | 0, 2 | 35 32 35 36 | 37744, 1022 | 443 mVppd, 0.848 UI | 357 mVppd, 0.732 UI | 0.18 ps (2.13 mV peak, -0.083 ps/mV) | 0 of 200000 | -30.0 | 47 (start 23) | 0 of 100000 | 0 of 1000 words | 66 (43) |
| ff, 2 | 0, 2 | 35 32 35 36 | 37459, 1066 | 443 mVppd, 0.848 UI | 356 mVppd, 0.736 UI | 0.16 ps (2.13 mV peak, -0.076 ps/mV) | 0 of 200000 | -30.0 | 47 (start 21) | 0 of 100000 | 0 of 1000 words | 63 (41) |

The lock column of the ready pair is the training case's lock time, which
now includes the pair-order search that finds D1 first. The CPU column
gives the characterisation in brackets.

### Blocks and logic

| figure | value | limit | run |
|---|---|---|---|
| logic bench, failures over 28 cases (lock from eight start codes, calibration with a slicer beyond the trim range, calibration with PRBS7 at the pads, CTLE search, centring, PRBS7 at 0 and +-200 ppm, each in both pair orders) | 0 | 0 | logic bench in the same run |
| outputs unknown after reset, Icarus | 0 | 0 | same run |
| worst setup / hold slack of the routed logic, each Liberty corner alone, 5% derate | 35.0 ps (slow, `c4` paths) / 26.3 ps (fast, `c4` paths) | at least 0 | flow bench in the same run (datasheet, "Logic timing and layout") |
| detailed-route violations of the logic's stock flow | 0 | 0 | same bench |
| core utilization of the logic's floorplan | 47% | at most 60% (own row) | same bench |
| CTLE boost, both stages, code 3 / code 0 | 14.66 dB / -0.06 dB at ss | at least 11 dB / at most 4 dB | ctle bench in the same run (ss and ss_rc, both wire loads) |
| second CTLE's eye with the code pins tied through 1 kohm and driven ideally, ff, codes 0 and 2 | 119.9 and 119.7 mVppd (0.21%), 0.852 UI at both | within 2% | `make ctle-drive` by hand on the tree of ee26def |
| 8 GHz gain at ss: CTLE 1 (from the taps), CTLE 2, gain stage | 2.08, 1.79, 2.04 | | same run |
| return loss, DC to 8 GHz, worst of 32 points | -11.64 dB (ff, wire 2, R and C at +20 %) | -10 dB | return-loss bench in the same run |
| offset shift between `cal` asserted and released | 0.033 mV at most (ss) | 3 mV | offset-loop bench in the same run |
| 1 dB compression input at the pads, pads to the second CTLE, worst of 16 code pairs | 615 mVppd (ff, wire 1); 800 mVppd, the sweep's end, at ss and ss_rc | at least 450 mVppd (own row) | front-end bench in the same run |
| rise of the loop's residual with both CTLE stages at three sigma (51 mV), codes 0,0 and 3,3 | 0.28 mV at most (ss, wire 1) | 3 mV (own row) | same bench |
| data left at the slicer inputs under `cal`, PRBS7 at full swing at the pads, codes 2,2 and 3,3 | 0.33 to 0.71 mVppd (worst ss_rc, wire 1) | 2 mVppd (own row) | cal-leak bench in the same run |
| timing losses inside the eye | 0.219 UI, of which 0.006 UI supply-induced (0.125 ps/mV over 2.81 mVpp) | inside 0.45 UI | `make budget` at ss, wire 1, with the model bench figures of the clean-clone run of a959972, before the interpolator bench, the clock buffer's change and the CTLE's code buffers (not rerun) |

### Slicers and interpolators

The slicer bench (`bench/slicer.py`) measures the four slicers, each with
its own trim DAC, for mismatch seeds 1, 2 and 3 (12 samples at 12 mV sigma)
with the inputs at the gain stage's own output common mode, and trims each
as the logic's calibration does, to the code whose threshold lies nearest
zero. The interpolator bench (`bench/pi.py`) sweeps both interpolators
with their clock buffers over 64 codes with the lane's mismatch seed,
holding each code four periods, walks the data interpolator's code up and
down through every code with one line per update and the divider
attached, and repeats the data sweep with vddc 30 mV higher. The rows are
the specification's: trimmed offset at most 12 mV, trim range at least
90 mV, INL at most 15 degrees, smallest step at least 0, duty error at
most 3.1 ps, code-step error at most 5.9 ps and no divider slip. Raw
offset and delay per mV are reported.

[]
| corner, wire | slicer raw / trimmed offset | trim range | trim step near 32 | INL | smallest step | duty error | code-step error, divider slips | delay per mV of vddc | CPU s (slicer, pi) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 46.7 / 2.02 mV | 109.0 mV | 3.52 to 4.15 mV | 3.23 deg | 3.05 deg | 0.89 ps | 1.76 ps, 0 | -0.104 ps/mV | 32, 86 |
| tt, 2 | 46.7 / 2.02 mV | 110.5 mV | 3.49 to 4.31 mV | 3.02 deg | 3.19 deg | 0.63 ps | 2.01 ps, 0 | -0.110 ps/mV | 32, 86 |
| ss, 1 | 47.3 / 1.71 mV | 95.0 mV | 2.72 to 3.57 mV | 5.06 deg | 3.93 deg | 1.98 ps | 2.59 ps, 0 | -0.132 ps/mV | 40, 78 |
| ss, 2 | 47.3 / 1.78 mV | 96.0 mV | 2.95 to 3.62 mV | 5.14 deg | 3.84 deg | 2.05 ps | 2.93 ps, 0 | -0.136 ps/mV | 31, 87 |
| ss_rc, 1 | 47.3 / 1.69 mV | 97.5 mV | 3.03 to 3.72 mV | 2.86 deg | 4.24 deg | 1.27 ps | 2.18 ps, 0 | -0.152 ps/mV | 35, 81 |
| ss_rc, 2 | 47.3 / 1.73 mV | 97.0 mV | 3.18 to 3.66 mV | 4.47 deg | 3.58 deg | 1.24 ps | 2.34 ps, 0 | -0.166 ps/mV | 35, 81 |
| ff, 1 | 46.7 / 1.61 mV | 123.5 mV | 3.86 to 4.42 mV | 5.85 deg | 1.95 deg | 1.70 ps | 1.32 ps, 0 | -0.074 ps/mV | 35, 146 |
| ff, 2 | 46.7 / 1.67 mV | 123.0 mV | 3.98 to 4.77 mV | 5.13 deg | 2.95 deg | 1.45 ps | 1.26 ps, 0 | -0.092 ps/mV | 35, 83 |

Every point meets every row. The smallest trim range is 95.0 mV (ss,
wire 1, seed 3 D0 toward code 63), a margin of 5 mV, after the trim DAC was
widened (slicer failure notes). The duty error is at most 2.05 ps (ss,
wire 2), with the clock buffer's coupling capacitors at 6 fF (clock failure
notes). The trim step near code 32 reaches 4.77 mV at ff, wire 2, above
the plan's 4 mV. The row `slicer_trim_step` holds that bar and stands in
`signoff/pending` as out of reach, after three recorded attempts to centre
the trim DAC on the gain stage's common mode (slicer failure notes).
The interpolator bench at ff, wire 1 took 146 CPU s because its sweeps
and supply run stalled at a 10 ps step and were repeated at 7 ps, and its walk at 4 ps.

### Handoff to the logic

The handoff bench (`bench/demux.py`) runs the four slicers with their trim
DACs at code 32, both clock buffers, the divider, both retimes and the four
demultiplexers as `spice/lane.sp` wires them, on the lane's bump and
decoupling network with the aggressor on `vss`. The slicers take data
streams of 300 mVppd through 260 ohm and the clock buffers take the bench
phases through 50 ohm with 20 ps edges. A probe measures the setup and hold
time of each kind of flop for rising and falling data. The handoff runs
5 ns and reads every word after the bumps settle, and a sweep moves the
edge clock one code a period against the data clock over data offsets
-32 to +31 (E0 on whole codes, E1 on half codes). The margins are taken
after each flop's own setup or hold time. Every point divides, delivers
every word, retimes every edge decision and puts D1 first.

| corner, wire | clock-to-output after c4 | load setup / hold margin | c4 after the dclk edge | retime window | pair changes from (E0, E1) | first flop hold margin | dynamic node margin | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 35.4 to 42.4 ps | 20.8 / 28.4 ps | 43.0 ps | -32 to +15 | +21, +20.5 | 16.4 ps | 162 mV | 64 |
| tt, 2 | 41.6 to 52.4 ps | 15.3 / 26.5 ps | 48.9 ps | -28.5 to +17 | +21, +22.5 | 23.0 ps | 145 mV | 65 |
| ss, 1 | 47.8 to 57.8 ps | 29.8 / 15.7 ps | 57.6 ps | -28.5 to +18.5 | +23, +22.5 | 21.3 ps | 136 mV | 63 |
| ss, 2 | 56.8 to 73.0 ps | 17.2 / 15.6 ps | 66.2 ps | -24 to +19 | +23, +22.5 | 29.9 ps | 125 mV | 61 |
| ss_rc, 1 | 44.2 to 53.3 ps | 23.4 / 22.4 ps | 52.4 ps | -30 to +16.5 | +21, +22.5 | 18.6 ps | 145 mV | 65 |
| ss_rc, 2 | 52.2 to 66.6 ps | 15.5 / 19.7 ps | 60.5 ps | -24.5 to +18.5 | +23, +22.5 | 26.9 ps | 130 mV | 64 |
| ff, 1 | 27.2 to 33.1 ps | 18.9 / 33.7 ps | 34.7 ps | -32 to +16.5 | +21, +20.5 | 14.1 ps | 186 mV | 73 |
| ff, 2 | 32.1 to 40.4 ps | 13.0 / 35.6 ps | 38.8 ps | -32 to +16.5 | +21, +20.5 | 16.8 ps | 165 mV | 62 |

The rows of the project's own hold the load setup and hold margins at
10 ps at least, the clock-to-output range inside the flow's input delays
(25 to 77 ps), and the retime window around the CTLE search's data offsets
(-22 to +14). The tightest are the load setup margin at ff, wire 2
(13.0 ps), the clock-to-output's least at ff, wire 1 (27.2 ps against 25),
and the window's top at tt, wire 1 (+15 against +14). The probe at ff,
wire 1 stalled at a 2 ps step and was repeated at 1 ps.

### CPU time

CPU time is recorded from the clean-clone run of `.ci/run` on the tree
of commit 7cdf4a9. It had the machine to itself and gave every row of the
margin table the same figure as the run of 7aa03df. It took 48 min 37 s
of wall time and 14,458 CPU s (241 CPU-minutes) by GNU time, set-up and
unit tests included, on eight cores. `signoff run --release` took 2,270 s
for the benches and 424 s for the faults. Its CPU seconds per bench were
these, beside the run of 7aa03df, which shared the machine with the lock
run's transient, and the run of ed7d547, which had the machine to itself
and ran the lane with the codes tied.

| bench | CPU seconds, 7cdf4a9 | CPU seconds, 7aa03df | CPU seconds, ed7d547 |
|---|---|---|---|
| lane, each point (characterisation and model training included) | 550 to 630 | 558 to 642 | 300 to 354 |
| lane, characterisation alone | 71 to 91 | 73 to 81 | 47 to 56 |
| model, each point | 124 to 146 | 135 to 156 | 63 to 68 |
| slicer bench, each point | 48 to 61 | 53 to 62 | 31 to 40 |
| interpolator bench, each point | 158 to 309 | 179 to 343 | 78 to 146 |
| handoff bench, each point | 110 to 140 | 135 to 162 | 61 to 73 |
| cal-leak bench, each point | 27 to 34 | 37 to 48 | 17 to 19 |
| logic bench and reset test | 102 | 127 | 50 |
| flow bench, once, on four threads | 3,728 | 4,602 | 2,109 |

The flow and slicer benches, whose work has not changed since ed7d547,
cost 1.5 to 1.8 times their figures of that run, so the machine set much
of the rise. A change of cost is judged by ngspice's counts, which the
benches print. The lane transient with the loop closed took 9,711 to
9,718 time points, 38,678 to 45,549 Newton iterations and 3,731 equations
at a 2 ps step in the runs of 7cdf4a9 and 7aa03df alike, against 9,706 to
9,712, 38,565 to 45,363 and 3,585 with the codes tied. A 9 ns window of
the tt deck run beside the same deck with the codes tied gave 4,513 and
4,509 time points and 212 and 209 CPU s, so the loop logic adds no
measurable cost. The plan's budgets are 12 CPU-minutes per lane point
with at most 2 of characterisation, and 180 CPU-minutes for a whole run.
In the recorded run every lane point fits (9.2 to 10.5 CPU-minutes, 1.2
to 1.5 of characterisation), and the whole run does not (241 CPU-minutes
against 180). The run of ed7d547 took 133. No lane transient stalled.

## Running it

You need ngspice 45, the ASAP7 kit under `PDK_ROOT`, Python 3, Icarus
Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, and the `signoff` command. Two commands do all the set-up and
the runs:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, then characterises the blocks, trains the logic on the model and runs the whole transistor lane on the codes it found, at the typical corner (`CORNER=ss WIRE=2` pick another point) |
| `make test` | runs the unit tests, the logic's module tests and synthesis check, then `signoff run signoff/lane.toml --release` whole (the logic's flow included), then prints `signoff/pending` |

Other targets run one part: `make model` (the model bench at one
corner), `make logic` (the logic bench and the reset test), `make flow`
(the logic through the stock OpenROAD flow and its timing at the slow and
fast corners, into `build/flow`), `make plots` (the datasheet's plots
from a lane run at ss, wire 1, a logic bench case and the flow's layout),
`make budget`
(the loss, boost and timing budget, at `ss` unless `CORNER` is given),
`make channel` (regenerates the channel models and their plot),
`make lane-seed CORNER=ss WIRE=1 SEED=3` (the lane bench with another
mismatch draw), `make lock` (the lock run on transistors at ss, wire 1,
from codes half a UI off, beside the model, and its plot
`doc/plots/lock_ss.png`),
`make ctle-drive` (the second CTLE's eye at ff, codes 0 and 2, with the code
pins tied through 1 kohm as the lane ties them and driven ideally, failing
beyond 2% apart) and `make layout-hold-fault` (plants the hold-multicycle
slip of the constraints in a copy of the tree under `build/`, runs the
whole flow there and judges whether the hold row catches it). A block
deck runs at one corner with
`.venv/bin/python bench/run_deck.py bench/ctle_ac.sp --corner ss --wire 1 --dir build/ctle`,
which writes the corner header and the cells beside the deck, as
`signoff` does for its own runs, and prints every figure of the deck.
The lane and model benches take `--channel channel/channel_17db.sp` to
run another board channel. The cal-leak, slicer, interpolator and handoff benches run at one corner with
`.venv/bin/python bench/slicer.py --corner ss --wire 1 --dir build/slicer`
(likewise `bench/cal_leak.py`, `bench/pi.py` and `bench/demux.py`). `make crossed` runs every
block bench once at the crossed corners of `bench/crossings.toml`, outside
sign-off, and writes the datasheet's table of them. `make model-bin`
builds the model around the logic once, and every bench that finds the
model's sources unchanged uses that build (`make lane`, `make model` and
`make test` make it first).

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. `make test` runs
it with `--release`, which lets nothing stay open except a row recorded as
out of reach with three attempts. One row is, `slicer_trim_step`, so the
release run ends in `SIGNOFF OPEN`. The configuration
is `signoff/lane.toml`, which includes `signoff/lane.limits.toml`, an exact
copy of the specification's locked limits, and adds rows of the project's
own: the front end's compression and three-sigma offset residual
(`fe_compression`, `fe_residual`), the data left at the slicers under `cal`
(`cal_leak`), the lane's edge errors and pair order (`edge_errors`,
`pair_order`), the plan's trim step (`slicer_trim_step`, at most 4 mV,
out of reach), and the handoff from the slicers to the logic in the
handoff bench (`bench/demux.py`): words, retime, divider and pair order
(`demux_words`, `demux_retime`, `demux_divide`, `demux_pair_order`), the
load setup and hold margins inside each `demux4` (`demux_load_setup`,
`demux_load_hold`, at least 10 ps), the clock-to-output range held inside
the flow's input delays (`demux_tco_min`, `demux_tco_max`), and the retime
window held around the CTLE search's offsets (`retime_window_low`,
`retime_window_high`). The four planted faults are an off-by-one in the
slicer calibration's time-out that leaves a failed slicer unflagged (logic
bench), the CTLE's degeneration capacitors cut
(model bench), the split termination legs at 50 ohm each (return-loss
bench) and the core utilization of the logic's floorplan written as 450
for 45 (flow bench, row `flow_utilization`).

The flow bench (`bench/flow.py`) runs `flow/flow.sh` to the floorplan
first and prints the floorplan's core utilization for the row
`flow_utilization` (at most 60%, the target density of global placement).
A floorplan past that density is not placed. Otherwise the script takes the
logic through the rest of the stock flow and times the routed layout at
the slow and fast Liberty corners alone with a 5% derate, and the bench
prints the worst setup and hold slack and the router's violations for the
rows `flow_setup`, `flow_hold` and `flow_route`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `lane.sp` on top |
| `bench/` | block decks (the front-end deck `front_end.sp` among them), the lane bench (`lane.py`), the model bench (`model.py`), the cal-leak, slicer, interpolator and handoff benches (`cal_leak.py`, `slicer.py`, `pi.py`, `demux.py`), the CTLE drive comparison (`ctle_drive.py`), the flow bench (`flow.py`), the crossed corners (`crossings.toml`, `crossed.py`) and the measurements (`measure.py`) |
| `channel/` | the board channel generator and the generated 14 dB and 17 dB models |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's OpenROAD flow: its settings, constraints, script and timing script |
| `model/` | the real-number model, its characterisation, its runner and the committed typical-corner parameters |
| `tb/` | the logic's module tests, the logic bench, the reset test and the model bench's top |
| `budget/` | the loss, boost and timing budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, benches, model runner and budget, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated margin and crossed-corner tables (`margins.py` writes the first from a sign-off run), the logic's guide, block conventions, the design review table, design failure notes, and the plots with the scripts that draw them (`doc/plots/`) |

## Packages

The benches use numpy, and the channel generator and the budget numpy,
scipy, scikit-rf and matplotlib. `make setup` installs them from PyPI into
`.venv` at the exact versions of `requirements.txt` (numpy 2.5.5, scipy
1.18.1, scikit-rf 2.3.0, matplotlib 3.11.2 and pytest 9.2.0, with the
packages that they pull in), the versions of the recorded clean-clone run,
so a fresh machine computes with the same numerics.
