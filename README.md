# pigeon-latch

pigeon-latch is a 16 Gb/s NRZ receiver lane with an on-chip bang-bang CDR
for ASAP7 at 0.7 V, designed at transistor level and simulated in ngspice.
Data enters at two pads, is equalised by two source-degenerated CTLE stages
and a limiting CML stage, and is sampled at half rate by four StrongARM
slicers (two data, two edge) whose clocks come from two phase
interpolators. Each slicer feeds a 1:4 demultiplexer, so the logic receives
16 lines at 2 GHz.

```
 bench driver ── 50 Ω ── AC cap ── RLGC ladder ── T line ── pad ── rx_term ── ctle ── ctle ── cml_gain ──┬── strongarm D0 ── demux4 ──┐
 450 mVppd, 15 ps        board stripline, 14 dB at 8 GHz       150 fF  50 Ω to vcm  code b[1:0] ×2  offset loop, cal ├── strongarm D1 ── demux4 ──┤ 16 lines
                                                                                                       ├── strongarm E0 ── retime ── demux4 ──┤ at 2 GHz
 bench I, Q, Ib, Qb at 8 GHz ──┬── pi (data) ── clk_buf ── clk_d, clk_db ── D0, D1                     └── strongarm E1 ── retime ── demux4 ──┤
 50 Ω, 20 ps edges             │                  └────── dclk, dclkb ── clkdiv, retime, demux4                                          │
                               └── pi (edge) ── clk_buf ── clk_e, clk_eb ── E0, E1                          c4 (2 GHz word clock) ◄──────┘
```

## Results

Every figure below comes from the schematic: the hand-written transistor
netlists of `spice/`, simulated in ngspice with estimated wire loads. No
layout exists. The lane figures come from the lane bench
(`bench/lane.py --lane`) with mismatch seed 1 (12 mV sigma on every
input-pair device), PRBS7 from a seeded generator, CTLE codes 3 and 3,
the bump and decoupling network, and the aggressor current on the shared
ground.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors, tt, wire 2 | 0 of 254 bits, after 64 bits of settling | 0 | lane bench in `signoff run`, clean clone |
| PRBS7 errors, ss and ss_rc, wire 1 and 2 | 0 of 254 bits at each | 0 | same run |
| eye at the slicer input, ss, wire 1 / wire 2 | 322 mVppd, 0.73 UI / 322 mVppd, 0.73 UI | 60 mVppd, 0.45 UI | same run |
| eye at the slicer input, ss_rc, wire 1 / wire 2 | 534 mVppd, 0.60 UI / 534 mVppd, 0.60 UI | 60 mVppd, 0.45 UI | same run |
| eye at the slicer input, tt, wire 2 | 548 mVppd, 0.74 UI | | same run |
| energy per bit, tt, wire 2 | 0.39 pJ/bit | 0.9 pJ/bit | same run |
| sampling offset from the eye centre, tt, ss and ss_rc | 0.016 to 0.030 UI | 0.1 UI | same run |
| edge samples between equal bits that disagree, same points | 0 of 125 at each | | same run |
| PRBS7 errors, ff, wire 1 | 0 of 254 bits, after 64 bits of settling | 0 | lane bench, ff, wire 1 |
| edge samples between equal bits that disagree, ff, wire 1 | 0 of 125 | | lane bench, ff, wire 1 |
| eye at the slicer input, ff, wire 1 | 653 mVppd, 0.74 UI | | lane bench, ff, wire 1 |
| sampling offset from the eye centre, ff, wire 1 | 0.023 UI | 0.1 UI | lane bench, ff, wire 1 |
| energy per bit, ff, wire 1 | 0.39 pJ/bit | | lane bench, ff, wire 1 |
| CTLE boost, both stages, code 3 / code 0 | 14.6 dB / -0.2 dB at ss | at least 11 dB / at most 4 dB | `signoff sim signoff/lane.toml ctle` |
| 8 GHz gain at ss: CTLE 1, CTLE 2, gain stage | 1.99, 1.78, 2.04 | | same run |
| return loss, DC to 8 GHz, worst of 32 points | -11.0 dB (ff, wire 2, R and C at +20 %) | -10 dB | `signoff sim signoff/lane.toml rl` |
| offset shift between `cal` asserted and released | 0.044 mV at most | 3 mV | `signoff sim signoff/lane.toml cml` |
| offset loop corner, released / with `cal` | 2.8 to 8.9 MHz / 1.3 to 3.0 MHz | | same run |
| slicer offset after trim, seeds 1 to 3 | 1.64 mV (raw 47.1 mV) | 12 mV | `bench/slicer_seeds.py`, tt, wire 1 |
| trim step and range | 3.11 to 3.75 mV, 101 mV | at most 4 mV, at least 90 mV | same run |
| interpolator INL | 1.3 degrees (tt) to 6.9 degrees (ss, wire 2) | 15 degrees | `bench/pi_phase.py` at tt, ss, ss_rc and ff, no mismatch |
| clock duty-cycle error | 0.97 ps (tt) to 3.50 ps (ss, wire 2) | 3.1 ps | same runs |

The slow-corner eye rows are judged on the lane bench's own runs. A
front-end run with idle slicers (driver, channel, front end and four
slicers held in precharge, 150 bits after 64 of settling, wire 1) gave
324 mVppd and 0.74 UI at ss and 537 mVppd and 0.62 UI at ss_rc.

Until the logic and the model exist, the lane bench takes the data
interpolator code from its characterised delays, the edge code 16 codes
later, each trim from the measured offset and step of its slicer, and
fixed CTLE codes of 3 and 3. `signoff/pending` says so under
`lane-codes`.

### CPU time

One lane point takes about 50 CPU-minutes for its transient and about
9 CPU-minutes of characterisation (ff, wire 1, measured while eight points
ran at once on eight cores: 3369 s of wall time for the transient). In the
clean-clone `signoff run`, each lane point used 3011 to 3169 CPU seconds in
all. The
plan's budgets are 2 CPU-minutes of characterisation per point and
180 CPU-minutes for a whole sign-off run, so both are exceeded, and a whole
run takes about an hour on eight cores and would take several hours on
two.

## Running it

You need ngspice 45, the ASAP7 kit under `PDK_ROOT`, Python 3 and the
`signoff` command. Two commands do all the set-up and the runs:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, then characterises the blocks and runs the whole transistor lane at the typical corner, printing its figures (`CORNER=ss WIRE=2` pick another point) |
| `make test` | runs the unit tests, then `signoff run signoff/lane.toml` whole, then prints `signoff/pending` |

`make lane-behave` runs the same bench with the behavioural stand-ins of
`bench/behave/` in place of every block. `make channel` regenerates the
channel models and their plot.

A block deck runs at one corner with
`.venv/bin/python bench/run_deck.py bench/ctle_ac.sp --corner ss --wire 1 --dir build/ctle`,
which writes the corner header and the cells beside the deck, as
`signoff` does for its own runs, and prints every figure of the deck.

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. The configuration
is `signoff/lane.toml`, which includes `signoff/lane.limits.toml`, an exact
copy of the specification's locked limits.

A whole `signoff run` takes about an hour of wall time on eight cores,
because its eight lane points run at once, each using 3011 to 3169 CPU
seconds. The last whole run, on a clean clone of the state before the
current pending list, met `prbs_tt` at wire 1 and 2 and ended SIGNOFF FAIL
only on nine pending rows under which nothing failed. Those rows are gone
from the current list, and the run has not been repeated on it.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `lane.sp` on top |
| `bench/` | block decks, the lane bench (`lane.py`), its measurements (`measure.py`) and the behavioural stand-ins |
| `channel/` | the board channel generator and the generated 14 dB and 17 dB models |
| `tests/` | unit tests of the measurements, the bench tables and the channel |
| `doc/` | block conventions, the design review table, design failure notes and plots |

## Packages

The benches use numpy, and the channel generator numpy, scipy, scikit-rf
and matplotlib, all installed from PyPI by `make setup` into `.venv`.
