"""ngspice runs for the benches"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CROSSINGS = ROOT / "bench" / "crossings.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
LEAF_BLOCKS = ["rx_term", "bias_gen", "ctle", "cml_gain", "strongarm", "trim_dac",
               "pi", "clk_buf", "clkdiv", "retime", "demux4"]


class SimError(RuntimeError):
    pass


def log(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", file=sys.stderr, flush=True)


def corner(name):
    """A locked corner of the limits, or one of the crossed corners run outside sign-off."""
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)["corner"]
        for entry in entries:
            if entry["name"] == name:
                return entry
    raise SimError(f"no corner named {name} in {LIMITS.name} or {CROSSINGS.name}")


def header_text(name, wire=None, rscale=None, cscale=None):
    entry = corner(name)
    params = dict(entry.get("params", {}))
    if wire is not None:
        params["wire"] = wire
    if rscale is not None:
        params["rscale"] = rscale
    if cscale is not None:
        params["cscale"] = cscale
    card = PDK_ROOT / "asap7" / "models" / "ngspice" / CARDS[entry["process"]]
    lines = [f"* {name} wire={params['wire']}", f".include {card}", ".option seed=1",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={params[key]}" for key in ("rscale", "cscale", "wire")]
    return "\n".join(lines) + "\n"


def netlist_text(blocks=LEAF_BLOCKS):
    parts = []
    for block in blocks:
        path = ROOT / "spice" / f"{block}.sp"
        if not path.exists():
            raise SimError(f"block file missing: {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(workdir, corner_name=None, wire=None, rscale=None, cscale=None, blocks=LEAF_BLOCKS):
    """Write header.spice, cells.spice and .spiceinit into workdir.

    Under signoff the header and netlist come from SIGNOFF_HEADER and
    SIGNOFF_NETLIST, which carry the corner's own parameters.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and corner_name is None:
        text = Path(header).read_text()
        overrides = {"wire": wire, "rscale": rscale, "cscale": cscale}
        for key, value in overrides.items():
            if value is not None:
                text = re.sub(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
        (workdir / "header.spice").write_text(text)
    else:
        (workdir / "header.spice").write_text(
            header_text(corner_name or "tt", wire, rscale, cscale))
    if netlist and corner_name is None:
        (workdir / "cells.spice").write_text(Path(netlist).read_text())
    else:
        (workdir / "cells.spice").write_text(netlist_text(blocks))
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")
    return workdir


VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#:]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
EFFORT = {"iterations": "Total iterations", "timepoints": "Transient timepoints", "equations": "Circuit Equations"}
EFFORT_CONTROL = "rusage totiter tranpoints equations"


def effort(text):
    """ngspice's own counts from a log that ran EFFORT_CONTROL: Newton iterations, time points, equations.

    The last report of each counts, since a log with several analyses prints them once per request.
    """
    counts = {}
    for key, label in EFFORT.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", text, flags=re.M)
        if not found:
            raise SimError(f"the log gives no {label.lower()}")
        counts[key] = int(found[-1])
    if counts["equations"] <= 0:
        raise SimError("the log gives no circuit equations")
    return counts


def run(deck, workdir, name="deck", timeout_steps=None):
    """Run one deck in batch mode and return the 'name = value' lines it printed.

    A non-zero exit, an ngspice error, an aborted analysis or a failed
    measurement raises. Callers that read waveforms check the end time.
    """
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    problems = []
    if result.returncode != 0:
        problems.append(f"exit code {result.returncode}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            problems.append(line.strip())
        if "measure" in low and "failed" in low:
            problems.append(line.strip())
    for phrase in ("simulation interrupted", "aborted"):
        if phrase in text.lower():
            problems.append(phrase)
    if problems:
        raise SimError(f"{deck_path}: " + "; ".join(problems[:5]))
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, text


def run_stepped(deck, workdir, name, steps):
    """Run a transient deck whose maximum step is the placeholder {max_step}, and return
    (values, log text, step used).

    ngspice can stall on one BSIM-CMG evaluation and abort with "timestep too
    small"; a slightly different maximum step moves the time points past it, so
    the run is repeated with the next step before it counts as failed.
    """
    for index, step in enumerate(steps):
        try:
            values, text = run(deck.replace("{max_step}", step), workdir, name)
            return values, text, step
        except SimError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            log(f"{name}: timestep too small at a {step} maximum step, repeating at {steps[index + 1]}")
    raise SimError(f"{name}: no maximum step given")
