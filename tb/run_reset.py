#!/usr/bin/env python3
"""Reset test of the lane logic in Icarus Verilog, or two-state in Verilator."""

import argparse
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
FIGURE = re.compile(r"^(reset_unknown_outputs|reset_value_mismatches) = (\d+)$")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fail(message):
    print(f"run_reset: cannot run: {message}", flush=True)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=HERE.parent / "rtl",
                        help="folder of the logic's sources")
    parser.add_argument("--dir", type=pathlib.Path, help="build folder (default: a temporary one)")
    parser.add_argument("--require-zero", action="store_true",
                        help="also exit non-zero when an output was unknown")
    parser.add_argument("--simulator", choices=("icarus", "verilator"), default="icarus",
                        help="verilator runs the test two-state, with every flop at zero at time zero")
    args = parser.parse_args()

    # find the tools and sources
    tools = ("iverilog", "vvp") if args.simulator == "icarus" else ("verilator",)
    for tool in tools:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    sources = sorted(args.rtl.glob("*.sv"))
    if not sources or not (args.rtl / "rx_logic.sv").is_file():
        fail(f"no rx_logic.sv in {args.rtl}")
    bench = HERE / "reset_test.sv"
    if not bench.is_file():
        fail(f"missing {bench}")

    with tempfile.TemporaryDirectory() as scratch:
        build = args.dir or pathlib.Path(scratch)
        build.mkdir(parents=True, exist_ok=True)
        image = build / "reset_test.vvp"

        # compile
        print(f"run_reset: compiling {len(sources)} sources from {args.rtl} for {args.simulator}", flush=True)
        if args.simulator == "icarus":
            command = ["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(image), str(bench)]
            simulate = ["vvp", "-n", str(image)]
        else:
            image = build / "reset_test"
            command = ["verilator", "--binary", "--timing", "--top-module", "reset_test", "-Mdir",
                       str(build / "verilator"), "-o", str(image), str(bench)]
            simulate = [str(image)]
        compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
        if compiled.returncode != 0:
            print(compiled.stdout + compiled.stderr, end="", flush=True)
            fail(f"{command[0]} exited with {compiled.returncode}")
        if args.simulator == "icarus" and (compiled.stdout or compiled.stderr):
            print(compiled.stdout + compiled.stderr, end="", flush=True)

        # simulate
        print("run_reset: simulating", flush=True)
        figures = {}
        done = False
        with subprocess.Popen(simulate, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as simulation:
            for line in simulation.stdout:
                line = line.rstrip("\n")
                print(line, flush=True)
                if line == "reset_test: done":
                    done = True
                if line.startswith(("reset_unknown_outputs", "reset_value_mismatches")):
                    match = FIGURE.match(line)
                    if match is None or match.group(1) in figures:
                        fail(f"garbled or repeated figure line: {line!r}")
                    figures[match.group(1)] = int(match.group(2))
        if simulation.returncode != 0:
            fail(f"vvp exited with {simulation.returncode}")
        if not done or len(figures) != 2:
            fail("the bench did not finish with both figures")

    print(f"reset_value_mismatches = {figures['reset_value_mismatches']}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.2f}", flush=True)
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}", flush=True)
    if args.require_zero and any(figures.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
