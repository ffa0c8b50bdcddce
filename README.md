# pigeon-latch

pigeon-latch is a 16 Gb/s NRZ receiver lane with an on-chip bang-bang CDR
for ASAP7 at 0.7 V, designed at transistor level and simulated in ngspice.
Data enters at two pads, is equalised by two source-degenerated CTLE stages
that stay linear at every code, is limited by one CML stage, and is sampled at half rate by four StrongARM
slicers (two data, two edge) whose clocks come from two phase
interpolators. Each slicer feeds a 1:4 demultiplexer, so the logic receives
16 lines at 2 GHz. The logic (`rtl/`) captures the lines, runs the CDR loop,
trims the slicers, picks the CTLE codes and checks PRBS7. A real-number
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

## Results

Every figure below comes from the schematic: the hand-written transistor
netlists of `spice/`, simulated in ngspice with estimated wire loads, or
from the real-number model whose parameters the same netlists give. No
layout exists. The lane, model, block and logic figures come from the
clean-clone run of `.ci/run` of commit a959972 ("Committed typical-corner
parameters from the characterisation with the 30 mV supply raise"; empty
HOME, eight cores, SIGNOFF OPEN). Each run used mismatch seed
1 (12 mV sigma on every input-pair device), PRBS7 from a seeded generator,
the bump and decoupling network, and the aggressor
current on the shared ground. The lane transient steps at 2 ps at most.

### Transistor lane on the logic's codes

At every corner and wire load the lane bench (`bench/lane.py --lane`)
characterises the blocks, trains the logic on the model, and runs the
whole transistor lane on the CTLE codes, trims and interpolator codes that
the logic found. Each row compares 254 bits after 16 of settling. The
model columns are model figures, the rest come from the transistors.

| corner, wire | CTLE codes | data, edge code | errors, edge errors | eye at slicer input | eye at CTLE output | model eye at slicer input | model error, height / width | sampling offset | energy | vddc ripple off the harmonics, lane / model | CPU s (characterisation, model) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 1, 2 | 11, 27 | 0 of 254, 0 of 126 | 347 mVppd, 0.860 UI | 121 mVppd, 0.872 UI | 380 mVppd, 0.888 UI | 9.5% / 3.3% | 0.074 UI | 0.379 pJ/bit | 3.05 / 3.05 mVpp | 790 (132, 56) |
| tt, 2 | 1, 2 | 42, 58 | 0 of 254, 0 of 126 | 343 mVppd, 0.860 UI | 121 mVppd, 0.872 UI | 380 mVppd, 0.880 UI | 10.8% / 2.3% | 0.020 UI | 0.383 pJ/bit | 2.99 / 3.05 mVpp | 782 (136, 56) |
| ss, 1 | 0, 3 | 11, 27 | 0 of 254, 0 of 126 | 134 mVppd, 0.764 UI | 68 mVppd, 0.792 UI | 136 mVppd, 0.768 UI | 1.5% / 0.5% | 0.011 UI | 0.373 pJ/bit | 2.57 / 2.81 mVpp | 825 (176, 55) |
| ss, 2 | 2, 2 | 0, 15 | 0 of 254, 0 of 126 | 183 mVppd, 0.844 UI | 94 mVppd, 0.868 UI | 195 mVppd, 0.840 UI | 6.3% / 0.5% | 0.024 UI | 0.369 pJ/bit | 2.56 / 2.81 mVpp | 765 (171, 57) |
| ss_rc, 1 | 0, 2 | 8, 24 | 0 of 254, 0 of 126 | 317 mVppd, 0.868 UI | 113 mVppd, 0.884 UI | 339 mVppd, 0.896 UI | 6.9% / 3.2% | 0.035 UI | 0.271 pJ/bit | 2.45 / 2.50 mVpp | 869 (207, 56) |
| ss_rc, 2 | 0, 2 | 5, 21 | 0 of 254, 0 of 126 | 317 mVppd, 0.868 UI | 113 mVppd, 0.884 UI | 339 mVppd, 0.896 UI | 6.8% / 3.2% | 0.018 UI | 0.274 pJ/bit | 2.42 / 2.50 mVpp | 867 (210, 55) |
| ff, 1 | 0, 2 | 22, 38 | 0 of 254, 0 of 126 | 376 mVppd, 0.784 UI | 101 mVppd, 0.796 UI | 444 mVppd, 0.848 UI | 18.0% / 8.2% | 0.021 UI | 0.382 pJ/bit | 3.47 / 3.70 mVpp | 842 (139, 56) |
| ff, 2 | 0, 2 | 50, 3 | 0 of 254, 0 of 126 | 385 mVppd, 0.784 UI | 101 mVppd, 0.796 UI | 444 mVppd, 0.848 UI | 15.5% / 8.2% | 0.089 UI | 0.386 pJ/bit | 3.58 / 3.70 mVpp | 796 (140, 55) |

The specification asks for 0 errors, an eye of at least 60 mVppd and
0.45 UI at the slow corner, a sampling offset of at most 0.1 UI, at most
0.9 pJ/bit at the typical corner, and the model within 20% of the
transistors on eye height and width. Every point meets them. The sampling
offset is at most 0.089 UI (ff, wire 2), a margin of 0.011 UI to its
limit. The model's height is furthest off at ff (18.0% at wire 1 and
15.5% at wire 2, a margin of 2 points), where the logic picked CTLE codes
0 and 2 and the model's eye at the second CTLE's output is 20% higher
than the transistors'. The edge errors are
judged by a row of the project's own (0 allowed), and every point put D1
first in each line pair (`data_first` = 1), the order in which the model
runs. The ripple column is on-die vddc less vss away from the 8 GHz
harmonics over the compared bits, beside the model's figure for the same
corner from its own characterisation.

### Transistor lane on the 17 dB channel

One run of the lane bench at `ss`, wire 1, on the 17 dB board channel
(`bench/lane.py --lane --corner ss --wire 1 --channel channel/channel_17db.sp`,
outside sign-off, commit 9fbea38) characterised the blocks through that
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
| tt, 1 | 1, 2 | 35 32 36 37 | 37620, 1025 | 380 mVppd, 0.888 UI | 349 mVppd, 0.816 UI | 0.13 ps (1.69 mV peak, -0.079 ps/mV) | 0 of 200000 | -30.0 | 48 (start 12) | 0 of 100000 | 0 of 1000 words | 238 (128) |
| tt, 2 | 1, 2 | 35 32 36 37 | 38011, 1038 | 380 mVppd, 0.880 UI | 342 mVppd, 0.816 UI | 0.15 ps (1.69 mV peak, -0.089 ps/mV) | 0 of 200000 | -30.0 | 51 (start 9) | 0 of 100000 | 0 of 1000 words | 233 (124) |
| ss, 1 | 0, 3 | 36 32 37 38 | 37199, 1028 | 136 mVppd, 0.768 UI | 122 mVppd, 0.724 UI | 0.19 ps (1.49 mV peak, -0.125 ps/mV) | 0 of 200000 | -30.0 | 53 (start 43) | 0 of 100000 | 0 of 1000 words | 274 (164) |
| ss, 2 | 2, 2 | 36 32 37 38 | 36579, 1023 | 195 mVppd, 0.840 UI | 184 mVppd, 0.800 UI | 0.21 ps (1.49 mV peak, -0.138 ps/mV) | 0 of 200000 | -30.0 | 58 (start 31) | 0 of 100000 | 0 of 1000 words | 278 (170) |
| ss_rc, 1 | 0, 2 | 36 32 37 37 | 37339, 1038 | 339 mVppd, 0.896 UI | 288 mVppd, 0.800 UI | 0.19 ps (1.37 mV peak, -0.142 ps/mV) | 0 of 200000 | -30.0 | 44 (start 8) | 0 of 100000 | 0 of 1000 words | 302 (198) |
| ss_rc, 2 | 0, 2 | 36 32 37 38 | 36804, 1023 | 339 mVppd, 0.896 UI | 288 mVppd, 0.800 UI | 0.20 ps (1.37 mV peak, -0.150 ps/mV) | 0 of 200000 | -30.0 | 44 (start 4) | 0 of 100000 | 0 of 1000 words | 313 (203) |
| ff, 1 | 0, 2 | 35 32 36 36 | 37062, 1038 | 444 mVppd, 0.848 UI | 360 mVppd, 0.736 UI | 0.17 ps (2.13 mV peak, -0.078 ps/mV) | 0 of 200000 | -30.0 | 48 (start 22) | 0 of 100000 | 0 of 1000 words | 237 (130) |
| ff, 2 | 0, 2 | 35 32 36 36 | 38075, 1035 | 444 mVppd, 0.848 UI | 354 mVppd, 0.736 UI | 0.14 ps (2.13 mV peak, -0.067 ps/mV) | 0 of 200000 | -30.0 | 49 (start 52) | 0 of 100000 | 0 of 1000 words | 251 (142) |

The lock column of the ready pair is the training case's lock time, which
now includes the pair-order search that finds D1 first. The CPU column
gives the characterisation in brackets.

### Blocks and logic

| figure | value | limit | run |
|---|---|---|---|
| logic bench, failures over 28 cases (lock from eight start codes, calibration with a slicer beyond the trim range, calibration with PRBS7 at the pads, CTLE search, centring, PRBS7 at 0 and +-200 ppm, each in both pair orders) | 0 | 0 | logic bench in the same run |
| outputs unknown after reset, Icarus | 0 | 0 | same run |
| CTLE boost, both stages, code 3 / code 0 | 14.66 dB / -0.14 dB at ss | at least 11 dB / at most 4 dB | ctle bench in the same run (ss and ss_rc, both wire loads) |
| 8 GHz gain at ss: CTLE 1 (from the taps), CTLE 2, gain stage | 2.08, 1.79, 2.04 | | same run |
| return loss, DC to 8 GHz, worst of 32 points | -11.64 dB (ff, wire 2, R and C at +20 %) | -10 dB | return-loss bench in the same run |
| offset shift between `cal` asserted and released | 0.033 mV at most | 3 mV | offset-loop bench in the same run |
| 1 dB compression input at the pads, pads to the second CTLE, worst of 16 code pairs | 615 mVppd (ff, wire 1); 800 mVppd, the sweep's end, at ss and ss_rc | at least 450 mVppd (own row) | front-end bench in the same run |
| rise of the loop's residual with both CTLE stages at three sigma (51 mV), codes 0,0 and 3,3 | 0.28 mV at most (ss, wire 1) | 3 mV (own row) | same bench |
| data left at the slicer inputs under `cal`, PRBS7 at full swing at the pads, codes 2,2 and 3,3 | 0.33 to 0.70 mVppd (worst ss_rc, wire 1) | 2 mVppd (own row) | cal-leak bench in the same run |
| slicer offset after trim, seeds 1 to 3 | 1.64 mV (raw 47.1 mV) | 12 mV | `bench/slicer_seeds.py`, tt, wire 1, with the earlier trim DAC drivers and the earlier front end |
| interpolator INL | 0.90 to 5.13 degrees | 15 degrees | `bench/pi_phase.py` at tt, ss, ss_rc and ff, no mismatch |
| clock duty-cycle error | 0.36 to 2.11 ps | 3.1 ps | same runs |
| timing losses inside the eye | 0.219 UI, of which 0.006 UI supply-induced (0.125 ps/mV over 2.81 mVpp) | inside 0.45 UI | `make budget` at ss, wire 1, with the model bench figures of the same run |

The slicer and interpolator rows are not yet benches of the sign-off
configuration, and stand in `signoff/pending` with these figures.

### CPU time

The clean-clone run of commit a959972 took 33 min 54 s of wall time and
11,931 CPU s (199 CPU-minutes) by GNU time, set-up and unit tests
included, on eight cores with nothing else running. `signoff run` took
1199 s for the benches and 569 s for the faults, 29.5 minutes in all. Its
CPU seconds per bench were these. A change of cost is judged by ngspice's
counts, which the lane bench prints: 9706 to 9712 time points, 38,428 to
45,109 Newton iterations and 3545 equations per lane transient at a 2 ps
step.

| bench | CPU seconds |
|---|---|
| lane, each point (characterisation and model training included) | 765 to 869 |
| lane, characterisation alone | 132 to 210 |
| lane, logic trained on the model | 55 to 57 |
| model, each point | 233 to 313, of which 124 to 203 characterisation |
| logic bench and reset test | 118 |
| front-end deck, all points | 170, ngspice analysis time |
| ctle, return-loss and offset-loop decks, all points | 37, ngspice analysis time |
| cal-leak bench, each point | 34 to 39 |
| faults (logic bench once, model bench at eight points) | 2315 |
| whole `signoff run`, summed over its benches and faults | 11,592 (193 CPU-minutes) |

The plan's budgets are 12 CPU-minutes per lane point with at most 2 of
characterisation, and 180 CPU-minutes and 30 minutes of wall time for a
whole run on eight cores. The lane points used 12.8 to 14.5 CPU-minutes,
the characterisation 2.2 to 3.5, and the whole run 193 CPU-minutes in
29.5 minutes, so `signoff/pending` holds `lane-cpu` and `run-cpu`. The
characterisation grew with the supply-offset sweep of every interpolator
code (3041 time points in place of 449 at tt) and with the front end's
runs, which take longer at ss and ss_rc. No lane transient stalled.

## Running it

You need ngspice 45, the ASAP7 kit under `PDK_ROOT`, Python 3, Icarus
Verilog, Verilator, Yosys and the `signoff` command. Two commands do all
the set-up and the runs:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, then characterises the blocks, trains the logic on the model and runs the whole transistor lane on the codes it found, at the typical corner (`CORNER=ss WIRE=2` pick another point) |
| `make test` | runs the unit tests, the logic's module tests and synthesis check, then `signoff run signoff/lane.toml` whole, then prints `signoff/pending` |

Other targets run one part: `make model` (the model bench at one
corner), `make logic` (the logic bench and the reset test), `make budget`
(the loss, boost and timing budget, at `ss` unless `CORNER` is given) and
`make channel` (regenerates the channel models and their plot). A block
deck runs at one corner with
`.venv/bin/python bench/run_deck.py bench/ctle_ac.sp --corner ss --wire 1 --dir build/ctle`,
which writes the corner header and the cells beside the deck, as
`signoff` does for its own runs, and prints every figure of the deck.
The lane and model benches take `--channel channel/channel_17db.sp` to
run another board channel. The cal-leak, slicer and interpolator benches run at one corner with
`.venv/bin/python bench/slicer.py --corner ss --wire 1 --dir build/slicer`
(likewise `bench/cal_leak.py` and `bench/pi.py`). `make crossed` runs every
block bench once at the crossed corners of `bench/crossings.toml`, outside
sign-off, and writes the datasheet's table of them. `make model-bin`
builds the model around the logic once, and every bench that finds the
model's sources unchanged uses that build (`make lane`, `make model` and
`make test` make it first).

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. The configuration
is `signoff/lane.toml`, which includes `signoff/lane.limits.toml`, an exact
copy of the specification's locked limits, and adds rows of the project's
own: the front end's compression and three-sigma offset residual
(`fe_compression`, `fe_residual`), the data left at the slicers under `cal`
(`cal_leak`), and the lane's edge errors and pair order (`edge_errors`,
`pair_order`).

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `lane.sp` on top |
| `bench/` | block decks (the front-end deck `front_end.sp` among them), the lane bench (`lane.py`), the model bench (`model.py`), the cal-leak, slicer and interpolator benches (`cal_leak.py`, `slicer.py`, `pi.py`), the crossed corners (`crossings.toml`, `crossed.py`) and the measurements (`measure.py`) |
| `channel/` | the board channel generator and the generated 14 dB and 17 dB models |
| `rtl/` | the logic, one module a file |
| `model/` | the real-number model, its characterisation, its runner and the committed typical-corner parameters |
| `tb/` | the logic's module tests, the logic bench, the reset test and the model bench's top |
| `budget/` | the loss, boost and timing budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, benches, model runner and budget, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated margin and crossed-corner tables (`margins.py` writes the first from a sign-off run), the logic's guide, block conventions, the design review table, design failure notes and plots |

## Packages

The benches use numpy, and the channel generator and the budget numpy,
scipy, scikit-rf and matplotlib, all installed from PyPI by `make setup`
into `.venv`.
