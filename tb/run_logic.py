#!/usr/bin/env python3
"""Logic bench around the real-number model in Verilator, then the reset test in Icarus."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
MODEL_SOURCES = ("rx_params.sv", "rx_functions.sv", "rx_random.sv", "data_source.sv", "channel_ctle.sv",
                 "gain_stage.sv", "slicer.sv", "interpolator.sv", "demux.sv", "rx_model.sv")
PARAMS = ROOT / "model" / "params_tt.txt"
ERROR_LIMIT = "+verilator+error+limit+1000000"
RESET_CODE = 16
LOCK_STEP = 8
CHECKS = {"lock": 9, "calfail": 10, "full": 15}
EYE_CHECKS = 2
LEAK_CHECKS = 1

CHECK_LINE = re.compile(r"^(PASS|FAIL) (\S+): (.+)$")
VERDICT = re.compile(r"^logic_bench: case (\S+) (PASS|FAIL), (\d+) of (\d+) checks failed, (\d+) words$")
LOCK_CODE = re.compile(r"^logic_bench: lock_code = (\d+)$")
RESET_FIGURE = re.compile(r"^(reset_unknown_outputs|reset_value_mismatches) = (\d+)$")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cannot_run(message):
    print(f"run_logic: cannot run: {message}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)
    sys.exit(2)


def cases(lock_code=None):
    """Cases of one pair order; lock_code is None for the first lock case alone."""
    if lock_code is None:
        return [("lock_start16", "lock", {"seed": 210, "start": RESET_CODE})]
    listed = [
        ("full_0ppm", "full", {"seed": 201, "ppm": 0}),
        ("full_p200ppm", "full", {"seed": 202, "ppm": 200, "eye": 1}),
        ("full_m200ppm", "full", {"seed": 203, "ppm": -200, "eye": 1}),
        # The offsets lie beyond the trim range of the committed typical parameters, whose
        # ends reach -141 mV (E1, code 0) and +121 mV (D0, code 63). At 150 mV the widened
        # trim DAC brought E1 back within reach of the gain stage's residual under cal.
        ("cal_e1_p200mv", "calfail", {"seed": 204, "offset_e1": 200}),
        ("cal_d0_m200mv", "calfail", {"seed": 205, "offset_d0": -200}),
        ("cal_prbs7", "full", {"seed": 206, "cal_data": 1}),
    ]
    for step in range(1, 64 // LOCK_STEP):
        start = (lock_code + LOCK_STEP * step) % 64
        listed.append((f"lock_start{start}", "lock", {"seed": 210 + step, "start": start}))
    return listed


def build(build_dir):
    sources = [ROOT / "model" / name for name in MODEL_SOURCES]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    sources.append(HERE / "logic_bench.sv")
    missing = [str(path) for path in sources + [HERE / "register_port.svh"] if not path.is_file()]
    if missing or not (ROOT / "rtl" / "rx_logic.sv").is_file():
        cannot_run(f"missing sources {missing or ['rtl/rx_logic.sv']}")
    # build from nothing, so that no object of an earlier run is reused
    objects = build_dir / "verilator"
    if objects.exists():
        shutil.rmtree(objects)
    build_dir.mkdir(parents=True, exist_ok=True)
    print(f"run_logic: building the bench with Verilator from {len(sources)} sources", flush=True)
    before = cpu_seconds()
    command = ["verilator", "--binary", "--timing", "--top-module", "logic_bench", "-Mdir", str(objects),
               "-o", "logic_bench", f"-I{HERE}"] + [str(path) for path in sources]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (build_dir / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        print("\n".join((built.stdout + built.stderr).splitlines()[-30:]), flush=True)
        cannot_run(f"verilator exited with {built.returncode}")
    binary = objects / "logic_bench"
    if not binary.is_file():
        cannot_run(f"no bench binary in {build_dir}")
    print(f"run_logic: built in {cpu_seconds() - before:.1f} CPU seconds", flush=True)
    return binary


def run_case(binary, build_dir, params, name, kind, settings):
    """Run one case; returns (failed, garbled, lock code or None)."""
    arguments = [f"+case={name}", f"+kind={kind}"] + [f"+{key}={value}" for key, value in settings.items()]
    print(f"run_logic: case {name}: {' '.join(arguments[2:])}", flush=True)
    ran = subprocess.run([str(binary), ERROR_LIMIT, f"+params={params}"] + arguments, cwd=build_dir,
                         capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (build_dir / f"{name}.log").write_text(output)

    # read the checks and the verdict
    problems, passed, failed, verdicts, lock_code, done = [], 0, 0, [], None, False
    for line in output.splitlines():
        if line.startswith(("PASS", "FAIL")):
            match = CHECK_LINE.match(line)
            if match is None or match.group(2) != name:
                problems.append(f"garbled check line {line!r}")
                continue
            passed += match.group(1) == "PASS"
            failed += match.group(1) == "FAIL"
            print(line, flush=True)
        elif line.startswith("logic_bench: case ") and " kind " not in line:
            match = VERDICT.match(line)
            if match is None or match.group(1) != name:
                problems.append(f"garbled verdict line {line!r}")
                continue
            verdicts.append(match)
            print(line, flush=True)
        elif line.startswith("logic_bench: lock_code"):
            match = LOCK_CODE.match(line)
            if match is None or not 0 <= int(match.group(1)) < 64:
                problems.append(f"garbled lock code line {line!r}")
                continue
            lock_code = int(match.group(1))
        elif line == "logic_bench: done":
            done = True
        elif (line.startswith(f"logic_bench: {name} ") or "%Error" in line or "%Fatal" in line
              or "cannot run" in line):
            print(line, flush=True)

    # judge the run itself
    expected = (CHECKS[kind] + (EYE_CHECKS if settings.get("eye") else 0)
                + (LEAK_CHECKS if settings.get("cal_data") else 0))
    if ran.returncode != 0:
        problems.append(f"the bench exited with {ran.returncode}")
    if not done:
        problems.append("the bench did not finish")
    if len(verdicts) != 1:
        problems.append(f"{len(verdicts)} verdict lines")
    else:
        verdict = verdicts[0]
        if (int(verdict.group(3)) != failed or int(verdict.group(4)) != passed + failed
                or (verdict.group(2) == "PASS") != (failed == 0)):
            problems.append("the verdict does not match the check lines")
    if passed + failed != expected:
        problems.append(f"{passed + failed} checks where {expected} belong to a {kind} case")
    if kind == "lock" and lock_code is None:
        problems.append("no lock code line")
    for problem in problems:
        print(f"run_logic: case {name}: {problem}", flush=True)
    return failed > 0 or bool(problems), bool(problems), lock_code


def traced_case(name):
    """Kind and settings of a case named with its pair order, the lock starts spread from the reset code."""
    found = {f"{case}_{order}": (kind, dict(settings, d1_first=d1_first))
             for d1_first, order in ((0, "d0first"), (1, "d1first"))
             for case, kind, settings in cases() + cases(RESET_CODE)}
    if name not in found:
        cannot_run(f"no case {name}; the cases are {', '.join(sorted(found))}")
    return found[name]


def trace_case(binary, build_dir, params, name, path):
    """Run one case alone with its training trace written to path; returns the exit code."""
    kind, settings = traced_case(name)

    # never take a trace left by an earlier run
    path = path.resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    failed, garbled, _ = run_case(binary, build_dir, params, name, kind, dict(settings, trace_file=path))
    lines = path.read_text().splitlines() if path.is_file() else []
    print(f"run_logic: trace of {name} in {path}, {max(len(lines) - 1, 0)} word clocks", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)
    if garbled or len(lines) < 2:
        print("run_logic: cannot run: the case's output or its trace was missing or garbled", flush=True)
        return 2
    return 1 if failed else 0


def run_reset():
    print("run_logic: reset test in Icarus", flush=True)
    ran = subprocess.run([sys.executable, str(HERE / "run_reset.py")], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in (ran.stdout + ran.stderr).splitlines():
        if line.startswith("reset_test:") and ("unknown" in line or "not at its reset value" in line):
            print(line, flush=True)
        match = RESET_FIGURE.match(line)
        if match is not None:
            figures[match.group(1)] = int(match.group(2))
    if ran.returncode != 0 or len(figures) != 2:
        print((ran.stdout + ran.stderr)[-2000:], flush=True)
        return None
    print(f"run_logic: reset test: {figures['reset_unknown_outputs']} unknown outputs, "
          f"{figures['reset_value_mismatches']} outputs off their reset values", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic_bench",
                        help="build and log folder (default: logic_bench in SIGNOFF_DIR or build)")
    parser.add_argument("--params", type=pathlib.Path, default=PARAMS,
                        help="parameter file of the model (default model/params_tt.txt)")
    parser.add_argument("--require-pass", action="store_true",
                        help="also exit with 1 when a case failed or an output was unknown after reset")
    parser.add_argument("--trace", nargs=2, metavar=("CASE", "FILE"),
                        help="run only CASE (for example full_0ppm_d1first) and write its training trace to FILE")
    args = parser.parse_args()

    # find the tools
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            cannot_run(f"{tool} is not on PATH")
    params = args.params.resolve()
    if not params.is_file():
        cannot_run(f"no parameter file {params}")
    print(f"run_logic: model parameters from {params}", flush=True)
    if args.trace:
        traced_case(args.trace[0])
    binary = build(args.dir.resolve())
    if args.trace:
        sys.exit(trace_case(binary, args.dir.resolve(), params, args.trace[0], pathlib.Path(args.trace[1])))

    # run both pair orders, the lock starts spread around the first lock
    results, garbled = {}, False
    for d1_first in (0, 1):
        order = "d1first" if d1_first else "d0first"
        first = cases()[0]
        settings = dict(first[2], d1_first=d1_first)
        failed, broken, lock_code = run_case(binary, args.dir.resolve(), params, f"{first[0]}_{order}", first[1],
                                             settings)
        results[f"{first[0]}_{order}"] = failed
        garbled |= broken
        if d1_first == 0:
            base = RESET_CODE if lock_code is None else lock_code
            print(f"run_logic: lock starts every {LOCK_STEP} codes from edge code {base}", flush=True)
        for name, kind, settings in cases(base):
            name = f"{name}_{order}"
            failed, broken, _ = run_case(binary, args.dir.resolve(), params, name, kind,
                                         dict(settings, d1_first=d1_first))
            results[name] = failed
            garbled |= broken

    # reset test
    reset = run_reset()

    # summary
    print("run_logic: cases", flush=True)
    for name, failed in results.items():
        print(f"run_logic:   {name:28s} {'FAIL' if failed else 'PASS'}", flush=True)
    failures = sum(results.values())
    print(f"failures = {failures}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)
    if reset is None:
        print("run_logic: cannot run: the reset test gave no figures", flush=True)
        sys.exit(2)
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}", flush=True)
    if garbled:
        print("run_logic: cannot run: a case's output was missing or garbled", flush=True)
        sys.exit(2)
    if args.require_pass and (failures or reset["reset_unknown_outputs"]):
        sys.exit(1)


if __name__ == "__main__":
    main()
