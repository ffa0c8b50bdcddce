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

RESULTS_TABLE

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

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. The configuration
is `signoff/lane.toml`, which includes `signoff/lane.limits.toml`, an exact
copy of the specification's locked limits.

SIGNOFF_STATE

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
