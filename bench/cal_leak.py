"""Data left at the slicer inputs with cal asserted"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
LANE_NETLIST = ROOT / "spice" / "lane.sp"
UI = lane.UI
DATA_START = lane.DATA_START
# calibration pair of bring-up first, then the top pair
PAIRS = ((2, 2), (3, 3))
# The offset loop starts settled from the operating point, so only the CTLEs and the
# gain stage settle, well within 2 ns.
SETTLE_BITS = 32
PERIOD_BITS = 127
TAIL_BITS = 8
# Against a 0.5 ps step, 2 ps read the peaks of the leak at codes 3 and 3 2.5% low (tt)
# and 1 ps 0.4% low.
MAX_STEP = 1e-12
FRONT_END = ("rx_term", "bias_gen", "ctle", "cml_gain")
# lane ports that this bench drives, and front-end outputs that no other front-end block takes
DRIVEN = {"padp", "padn", "ctle1_1", "ctle1_0", "ctle2_1", "ctle2_0", "cal", "vdda", "vss"}
OUTPUTS = {"sp", "sn", "nb_pi", "vcm"}


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise measure.MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def frontend_lines(text, blocks=FRONT_END):
    """Instance lines of the front-end blocks inside the lane subcircuit, as the lane connects them.

    Every net of those lines must be one that this bench drives, an output
    that only other blocks load, or a net between two of the lines, so that
    no net of the front end is left to a block that the bench leaves out.
    """
    inside, found = False, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "lane"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] in blocks:
                found.append((line, nets[-1], nets[:-1]))
    missing = [block for block in blocks if block not in {cell for _, cell, _ in found}]
    if missing:
        raise measure.MeasureError(f"the lane netlist has no instance of {', '.join(missing)}")
    counts = {}
    for _, _, nets in found:
        for net in set(nets):
            counts[net] = counts.get(net, 0) + 1
    loose = sorted(net for net, count in counts.items() if count < 2 and net not in DRIVEN | OUTPUTS)
    if loose:
        raise measure.MeasureError(f"front-end nets {', '.join(loose)} meet no other front-end block "
                                   "and no source of this bench")
    for net in ("sp", "sn"):
        if net not in counts:
            raise measure.MeasureError(f"the lane's front end has no slicer input net {net}")
    return [line for line, _, _ in found]


def deck(pair, mismatch, instances, bits):
    """Front end with cal tied high, driven at the pads with PRBS7, loaded by four slicer pairs."""
    first, second = pair
    stop = DATA_START + (SETTLE_BITS + PERIOD_BITS) * UI + 2 * MAX_STEP
    body = ["cal leak at the slicer inputs", ".include header.spice", ".include cells.spice", "",
            "* input-pair offsets, the lane bench's draw",
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in mismatch.items()), "",
            "* supplies", "vdda vdda 0 {vdd}", "vvss vss 0 0", ""]
    body += lane.driver(bits, DATA_START)
    body += ["* AC coupling", "cbp drvp padp 10n", "cbn drvn padn 10n", "",
             "* front end as the lane connects it"] + instances + [""]
    # tie the codes and cal through the lane's 1 kohm, which stands for the logic's output cells
    body += ["* codes and cal"] + lane.ties("ctle1_", first, "vdda", 2) + lane.ties("ctle2_", second, "vdda", 2)
    body += ["rtie_cal cal vdda 1k", "", "* four slicer pairs per output"]
    body += [f"nl{side}{index} 0 s{side} 0 0 nmos_lvt l=20n nfin=8" for side in "pn" for index in range(1, 5)]
    body += ["", ".save v(sp) v(sn)", ".options method=gear",
             f".tran {MAX_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}", "",
             ".control", "run", spicerun.EFFORT_CONTROL, "set wr_singlescale", "set wr_vecnames",
             f"wrdata leak_{first}{second}.dat v(sp) v(sn)", ".endc", ".end", ""]
    return "\n".join(body), stop


def run_pair(work, pair, mismatch, instances, bits):
    """Peak-to-peak slicer input over one PRBS7 period, and the run's effort."""
    tag = f"{pair[0]}{pair[1]}"
    text, stop = deck(pair, mismatch, instances, bits)
    _, log_text = spicerun.run(text, work, f"leak_{tag}")
    table = lane.read_table(work / f"leak_{tag}.dat", ["time", "v(sp)", "v(sn)"], stop)
    start = DATA_START + SETTLE_BITS * UI
    swing = measure.peak_to_peak(table["time"], table["v(sp)"] - table["v(sn)"], start, start + PERIOD_BITS * UI)
    try:
        counts = spicerun.effort(log_text)
    except spicerun.SimError as error:
        raise measure.MeasureError(f"leak_{tag}: {error}") from None
    return swing, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    args = parser.parse_args()

    # run folder, header and cells
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "cal_leak")
    work = spicerun.prepare(work, args.corner, args.wire, blocks=list(FRONT_END)).resolve()
    instances = frontend_lines(LANE_NETLIST.read_text())
    mismatch = lane.draw_mismatch()
    bits = measure.prbs7(SETTLE_BITS + PERIOD_BITS + TAIL_BITS, seed=lane.PRBS_SEED)
    log(f"run folder {work}, mismatch seed {lane.MISMATCH_SEED}, cal asserted, PRBS7 at the pads")

    # one transient per code pair
    figures, leaks = {}, {}
    for pair in PAIRS:
        tag = f"{pair[0]}{pair[1]}"
        swing, counts = run_pair(work, pair, mismatch, instances, bits)
        log(f"CTLE codes {pair[0]}, {pair[1]}: {swing * 1e3:.3f} mVppd, {counts['timepoints']} time points, "
            f"{counts['iterations']} iterations, {counts['equations']} equations")
        leaks[tag] = swing * 1e3
        figures.update({f"{key}_{tag}": value for key, value in counts.items()})

    # worst pair, then each pair and its effort
    worst_pair, worst = measure.worst(leaks)
    log(f"worst at CTLE codes {worst_pair[0]}, {worst_pair[1]}")
    print(f"cal_leak_mvpp = {worst:.6g}")
    for tag, value in leaks.items():
        print(f"cal_leak_mvpp_{tag} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {lane.child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError, OSError) as error:
        print(f"cal leak bench failed: {error}", file=sys.stderr)
        sys.exit(1)
