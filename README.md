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
layout exists. The lane and model figures come from the clean-clone run
of `.ci/run` of commit b1a6382 ("README, pending, failure notes and design
review: the fifth clean-clone run"; empty HOME, eight cores, SIGNOFF OPEN).
The runs of the five commits before it gave the same lane figures apart
from CPU time, and the four latest of them the same model figures. Each run used
mismatch seed 1 (12 mV sigma on every input-pair device), PRBS7 from a
seeded generator, the bump and decoupling network, and the aggressor
current on the shared ground. The lane transient steps at 2 ps at most.

### Transistor lane on the logic's codes

At every corner and wire load the lane bench (`bench/lane.py --lane`)
characterises the blocks, trains the logic on the model, and runs the
whole transistor lane on the CTLE codes, trims and interpolator codes that
the logic found. Each row compares 254 bits after 16 of settling. The
model columns are model figures, the rest come from the transistors.

| corner, wire | CTLE codes | data, edge code | errors | eye at slicer input | eye at CTLE output | model eye at slicer input | model error, height / width | sampling offset | energy | vddc ripple | CPU s (characterisation, model) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0, 2 | 51, 3 | 0 of 254 | 624 mVppd, 0.684 UI | 424 mVppd, 0.680 UI | 639 mVppd, 0.936 UI | 2.4% / 36.8% | 0.058 UI | 0.378 pJ/bit | 14.8 mV | 833 (128, 42) |
| tt, 2 | 0, 2 | 47, 63 | 0 of 254 | 628 mVppd, 0.684 UI | 423 mVppd, 0.684 UI | 639 mVppd, 0.944 UI | 1.7% / 38.0% | 0.097 UI | 0.379 pJ/bit | 14.9 mV | 810 (125, 41) |
| ss, 1 | 0, 3 | 9, 25 | 0 of 254 | 423 mVppd, 0.844 UI | 269 mVppd, 0.856 UI | 416 mVppd, 0.896 UI | 1.7% / 6.2% | 0.065 UI | 0.375 pJ/bit | 14.8 mV | 799 (126, 50) |
| ss, 2 | 0, 3 | 5, 21 | 0 of 254 | 422 mVppd, 0.844 UI | 269 mVppd, 0.856 UI | 416 mVppd, 0.904 UI | 1.4% / 7.1% | 0.046 UI | 0.377 pJ/bit | 14.8 mV | 774 (127, 46) |
| ss_rc, 1 | 0, 2 | 11, 27 | 0 of 254 | 572 mVppd, 0.692 UI | 479 mVppd, 0.692 UI | 582 mVppd, 0.888 UI | 1.7% / 28.3% | 0.075 UI | 0.271 pJ/bit | 14.8 mV | 808 (125, 44) |
| ss_rc, 2 | 0, 2 | 8, 24 | 0 of 254 | 568 mVppd, 0.692 UI | 478 mVppd, 0.692 UI | 581 mVppd, 0.888 UI | 2.4% / 28.3% | 0.040 UI | 0.275 pJ/bit | 14.9 mV | 807 (124, 51) |
| ff, 1 | 0, 2 | 23, 39 | 0 of 254 | 703 mVppd, 0.672 UI | 505 mVppd, 0.676 UI | 735 mVppd, 0.936 UI | 4.5% / 39.3% | 0.082 UI | 0.382 pJ/bit | 15.0 mV | 866 (136, 49) |
| ff, 2 | 0, 2 | 21, 37 | 0 of 254 | 704 mVppd, 0.672 UI | 503 mVppd, 0.676 UI | 735 mVppd, 0.936 UI | 4.4% / 39.3% | 0.094 UI | 0.387 pJ/bit | 15.1 mV | 827 (139, 46) |

The specification asks for 0 errors, an eye of at least 60 mVppd and
0.45 UI at the slow corner, a sampling offset of at most 0.1 UI, at most
0.9 pJ/bit at the typical corner, and the model within 20% of the
transistors on eye height and width. The width row is pending: the first
CTLE clips the full input swing at code 0, which the model does not
follow (front-end failure notes).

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

| corner, wire | CTLE codes | trims D0 D1 E0 E1 | ready, lock (word clocks) | PRBS7 eye at slicer input | peak-distortion eye | jtol errors | log10 BER estimate | worst lock from any code | 17 dB errors | simulator mismatches | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0, 2 | 35 32 36 37 | 37734, 36 | 639 mVppd, 0.936 UI | 633 mVppd, 0.848 UI | 0 of 200000 | -30.0 | 44 (start 18) | 0 of 100000 | 0 of 1000 words | 239 |
| tt, 2 | 0, 2 | 35 32 36 37 | 37593, 29 | 639 mVppd, 0.944 UI | 633 mVppd, 0.848 UI | 0 of 200000 | -30.0 | 44 (start 48) | 0 of 100000 | 0 of 1000 words | 242 |
| ss, 1 | 0, 3 | 36 32 37 38 | 38005, 8 | 416 mVppd, 0.896 UI | 388 mVppd, 0.836 UI | 0 of 200000 | -30.0 | 48 (start 9) | 0 of 100000 | 0 of 1000 words | 236 |
| ss, 2 | 0, 3 | 36 32 37 38 | 37760, 0 | 416 mVppd, 0.904 UI | 387 mVppd, 0.836 UI | 0 of 200000 | -30.0 | 51 (start 38) | 0 of 100000 | 0 of 1000 words | 233 |
| ss_rc, 1 | 0, 2 | 36 32 37 37 | 36085, 9 | 582 mVppd, 0.888 UI | 580 mVppd, 0.832 UI | 0 of 200000 | -30.0 | 49 (start 11) | 0 of 100000 | 0 of 1000 words | 244 |
| ss_rc, 2 | 0, 2 | 36 32 37 37 | 35585, 0 | 581 mVppd, 0.888 UI | 580 mVppd, 0.832 UI | 0 of 200000 | -30.0 | 58 (start 8) | 0 of 100000 | 0 of 1000 words | 239 |
| ff, 1 | 0, 2 | 35 32 36 36 | 36967, 36 | 735 mVppd, 0.936 UI | 731 mVppd, 0.844 UI | 0 of 200000 | -30.0 | 48 (start 24) | 0 of 100000 | 0 of 1000 words | 255 |
| ff, 2 | 0, 2 | 35 32 36 36 | 36586, 69 | 735 mVppd, 0.936 UI | 731 mVppd, 0.844 UI | 0 of 200000 | -30.0 | 49 (start 54) | 0 of 100000 | 0 of 1000 words | 253 |

### Blocks and logic

| figure | value | limit | run |
|---|---|---|---|
| logic bench, failures over 26 cases (lock from eight start codes in both pair orders, calibration with a slicer beyond the trim range, CTLE search, centring, PRBS7 at 0 and +-200 ppm) | 0 | 0 | logic bench in the same run |
| outputs unknown after reset, Icarus | 0 | 0 | same run |
| CTLE boost, both stages, code 3 / code 0 | 14.6 dB / -0.2 dB at ss | at least 11 dB / at most 4 dB | ctle bench in the same run |
| 8 GHz gain at ss: CTLE 1, CTLE 2, gain stage | 1.99, 1.78, 2.04 | | same run |
| return loss, DC to 8 GHz, worst of 32 points | -11.0 dB (ff, wire 2, R and C at +20 %) | -10 dB | return-loss bench in the same run |
| offset shift between `cal` asserted and released | 0.044 mV at most | 3 mV | offset-loop bench in the same run |
| slicer offset after trim, seeds 1 to 3 | 1.64 mV (raw 47.1 mV) | 12 mV | `bench/slicer_seeds.py`, tt, wire 1, with the earlier trim DAC drivers |
| interpolator INL | 0.90 to 5.13 degrees | 15 degrees | `bench/pi_phase.py` at tt, ss, ss_rc and ff, no mismatch |
| clock duty-cycle error | 0.36 to 2.11 ps | 3.1 ps | same runs |
| timing losses inside the eye | 0.27 UI | inside 0.45 UI | `make budget` at ss, wire 1 |

The slicer and interpolator rows are not yet benches of the sign-off
configuration, and stand in `signoff/pending` with these figures.

### CPU time

The clean-clone run of commit b1a6382 (eight cores, nothing else running)
took 1983 s of wall time and 10,921 CPU s (182 CPU-minutes) by GNU time,
set-up and unit tests included; `signoff run` took 1203 s for the benches
and 498 s for the faults. Its CPU seconds per bench were these, with the
range over it and the five clean-clone runs before it, which ran the same
lane decks, in brackets. The same work took from 0.74 to 1.04 times this
run's CPU time in the five before it.

| bench | CPU seconds |
|---|---|
| lane, each point (characterisation and model training included) | 774 to 866 (586 to 924) |
| lane, characterisation alone | 124 to 139 (76 to 154) |
| lane, logic trained on the model | 41 to 51 (41 to 62) |
| model, each point | 233 to 255 (162 to 264) |
| logic bench and reset test | 121 (83 to 127) |
| ctle, return-loss and offset-loop decks, all points | 38, ngspice analysis time (24 to 40) |
| fault `logic_cal_timeout` (logic bench) | 122 (101 to 132) |
| fault `ctle_degeneration_cap` (model bench, eight points) | 218 to 251 each, 1843 in all (1300 to 1909) |
| whole `signoff run`, summed over its benches and faults | 10,589 (176 CPU-minutes; 131 to 183) |

The plan's budgets are 12 CPU-minutes per lane point with at most 2 of
characterisation, and 180 CPU-minutes and 30 minutes of wall time for a
whole run on eight cores. Of the six runs, five kept the whole run within
180 CPU-minutes and all six within 30 minutes (20 to 29 minutes of
`signoff run`); the run of commit c2b364a used 183 CPU-minutes. The lane
points met 12 CPU-minutes in the first run only. Both budgets keep too
little margin for the spread of the machine's speed, so `signoff/pending`
holds `run-cpu` and `lane-cpu`. No lane transient stalled in any of the
runs (lane failure notes).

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
run another board channel.

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. The configuration
is `signoff/lane.toml`, which includes `signoff/lane.limits.toml`, an exact
copy of the specification's locked limits.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `lane.sp` on top |
| `bench/` | block decks, the lane bench (`lane.py`), the model bench (`model.py`) and the measurements (`measure.py`) |
| `channel/` | the board channel generator and the generated 14 dB and 17 dB models |
| `rtl/` | the logic, one module a file |
| `model/` | the real-number model, its characterisation, its runner and the committed typical-corner parameters |
| `tb/` | the logic's module tests, the logic bench, the reset test and the model bench's top |
| `budget/` | the loss, boost and timing budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, benches, model runner and budget, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the logic's guide, block conventions, the design review table, design failure notes and plots |

## Packages

The benches use numpy, and the channel generator and the budget numpy,
scipy, scikit-rf and matplotlib, all installed from PyPI by `make setup`
into `.venv`.
