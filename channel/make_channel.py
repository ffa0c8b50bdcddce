#!/usr/bin/env python3
"""Board channel generator"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# keep the fit on one core, since the machine is shared with simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import skrf as rf
from scipy.optimize import brentq, least_squares, lsq_linear
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parent.parent
Z0 = 50.0
F_REF = 8e9
AC_CAP = 100e-9
SKIN_ONSET = 10e6
NEPER_PER_DB = np.log(10) / 20

# Djordjevic-Sarkar permittivity keeps the loss tangent nearly flat between
# these two corners, so the dielectric loss rises with f and stays causal.
DIELECTRIC_LOW = 2 * np.pi * 1.6e3
DIELECTRIC_HIGH = 2 * np.pi * 1e12

FIT_LOW = 10e6
FIT_HIGH = 20e9
POLE_LOW = 2 * np.pi * 1e6
POLE_HIGH = 2 * np.pi * 100e9


@dataclass
class Spec:
    name: str
    loss: float = 14.0
    skin_share: float = 0.5
    delay: float = 1.2e-9
    sections: int = 24
    skin_branches: int = 5
    dielectric_branches: int = 4


STANDARD = [
    (Spec("channel"), "channel/channel_14db.sp"),
    # the 17 dB board is the same stripline made longer
    (Spec("channel17", loss=17.0, delay=1.2e-9 * 17 / 14), "channel/channel_17db.sp"),
]


def log(message):
    print(f"[make_channel] {message}", flush=True)


# Target line

@dataclass
class Line:
    r_dc: float
    strength: float
    c_high: float
    inductance: float


def permittivity_shape(s, strength):
    spread = np.log10((DIELECTRIC_HIGH + s) / (DIELECTRIC_LOW + s))
    return 1 + strength * spread / np.log10(DIELECTRIC_HIGH / DIELECTRIC_LOW)


def make_line(r_dc, strength, delay):
    s_ref = 2j * np.pi * F_REF
    c_ref = delay / Z0
    c_high = c_ref / np.real(permittivity_shape(s_ref, strength))
    return Line(r_dc, strength, c_high, Z0**2 * c_ref)


def conductor_impedance(s, line):
    # The square root carries the internal inductance that belongs with a
    # sqrt(f) resistance, which keeps the target causal.
    return line.r_dc * np.sqrt(1 + s / (2 * np.pi * SKIN_ONSET))


def dielectric_admittance(s, line):
    return s * line.c_high * (permittivity_shape(s, line.strength) - 1)


def line_zy(freqs, line):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    z = s * line.inductance + conductor_impedance(s, line)
    y = s * line.c_high + dielectric_admittance(s, line)
    return z, y


def line_s21(freqs, line):
    z, y = line_zy(freqs, line)
    gamma = np.sqrt(z * y)
    gamma = np.where(np.real(gamma) < 0, -gamma, gamma)
    zc = z / gamma
    a, b, c = np.cosh(gamma), zc * np.sinh(gamma), np.sinh(gamma) / zc
    return 2 / (2 * a + b / Z0 + c * Z0)


def group_delay(freq, line):
    step = 1e6
    phase = np.unwrap(np.angle(line_s21([freq - step, freq + step], line)))
    return -(phase[1] - phase[0]) / (4 * np.pi * step)


def solve_line(spec):
    """Size the conductor and dielectric for the loss split and the delay."""
    s_ref = 2j * np.pi * F_REF
    skin_np = spec.skin_share * spec.loss * NEPER_PER_DB
    dielectric_np = (1 - spec.skin_share) * spec.loss * NEPER_PER_DB
    r_dc = 2 * Z0 * skin_np / np.real(np.sqrt(1 + s_ref / (2 * np.pi * SKIN_ONSET)))
    delay = spec.delay

    # iterate a fixed few times because the dielectric shifts the delay
    for _ in range(5):
        def dielectric_error(strength):
            line = make_line(r_dc, strength, delay)
            return np.real(dielectric_admittance(s_ref, line)) * Z0 / 2 - dielectric_np

        strength = brentq(dielectric_error, 0.0, 20.0) if dielectric_np > 0 else 0.0

        # scale both losses together to land the exact total
        def total_error(scale):
            line = make_line(r_dc * scale, strength * scale, delay)
            return -20 * np.log10(abs(line_s21([F_REF], line)[0])) - spec.loss

        scale = brentq(total_error, 0.5, 2.0)
        line = make_line(r_dc * scale, strength * scale, delay)
        delay *= spec.delay / group_delay(F_REF, line)
    return make_line(r_dc * scale, strength * scale, delay)


def target_network(freqs, line):
    """Target S-parameters: board AC capacitor and the lossy line, 50 ohm ports."""
    frequency = rf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="Hz")
    z, y = line_zy(frequency.f, line)
    gamma = np.sqrt(z * y)
    gamma = np.where(np.real(gamma) < 0, -gamma, gamma)

    # give skrf the whole-trace totals as a line one metre long
    media = DefinedGammaZ0(frequency, z0_port=Z0, z0=z / gamma, gamma=gamma)
    return media.capacitor(AC_CAP) ** media.line(1, unit="m")


# Ladder

@dataclass
class Ladder:
    r_dc: float
    inductance: float
    capacitance: float
    skin_r: np.ndarray
    skin_pole: np.ndarray
    dielectric_g: np.ndarray
    dielectric_pole: np.ndarray
    line_delay: float
    sections: int


def ladder_abcd(freqs, ladder):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)[:, None]
    z = ladder.r_dc + s[:, 0] * ladder.inductance
    z = z + (ladder.skin_r * s / (s + ladder.skin_pole)).sum(axis=1)
    y = s[:, 0] * ladder.capacitance
    y = y + (ladder.dielectric_g * s / (s + ladder.dielectric_pole)).sum(axis=1)
    z, y = z / ladder.sections, y / ladder.sections

    # series branch then shunt branch, repeated
    section = np.empty((len(z), 2, 2), dtype=complex)
    section[:, 0, 0], section[:, 0, 1] = 1, z
    section[:, 1, 0], section[:, 1, 1] = y, 1 + z * y
    chain = np.linalg.matrix_power(section, ladder.sections)

    # lossless T line behind the ladder and the AC capacitor ahead of it
    theta = 2 * np.pi * np.asarray(freqs, dtype=float) * ladder.line_delay
    tline = np.empty_like(chain)
    tline[:, 0, 0], tline[:, 0, 1] = np.cos(theta), 1j * Z0 * np.sin(theta)
    tline[:, 1, 0], tline[:, 1, 1] = 1j * np.sin(theta) / Z0, np.cos(theta)
    coupling = np.zeros_like(chain)
    coupling[:, 0, 0] = coupling[:, 1, 1] = 1
    coupling[:, 0, 1] = 1 / (s[:, 0] * AC_CAP)
    return coupling @ chain @ tline


def ladder_network(freqs, ladder):
    frequency = rf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="Hz")
    return rf.Network(frequency=frequency, s=rf.network.a2s(ladder_abcd(freqs, ladder), Z0), z0=Z0)


def foster_fit(response, poles, freqs):
    """Non-negative residues of sum(k * s / (s + pole)) fitted to a response."""
    s = 2j * np.pi * freqs[:, None]
    basis = s / (s + poles)
    weight = 1 / np.abs(response)[:, None]
    matrix = np.vstack([np.real(basis * weight), np.imag(basis * weight)])
    norm = np.linalg.norm(matrix, axis=0)
    rhs = np.concatenate([np.real(response * weight[:, 0]), np.imag(response * weight[:, 0])])
    return lsq_linear(matrix / norm, rhs, bounds=(0, np.inf)).x / norm


def fit_ladder(spec, line):
    # start from fixed-pole fits of the conductor and dielectric alone
    freqs = np.geomspace(1e6, 40e9, 300)
    s = 2j * np.pi * freqs
    skin_pole = 2 * np.pi * np.geomspace(3e6, 60e9, spec.skin_branches)
    dielectric_pole = 2 * np.pi * np.geomspace(30e6, 90e9, spec.dielectric_branches)
    skin_r = foster_fit(conductor_impedance(s, line) - line.r_dc, skin_pole, freqs)
    dielectric_g = foster_fit(dielectric_admittance(s, line), dielectric_pole, freqs)

    # The ladder keeps only a short LC delay, so every section stays far
    # below its cutoff, and the T line carries the rest.
    ladder_delay = 0.1e-9
    full_delay = np.sqrt(line.inductance * line.c_high)
    start = np.concatenate([skin_r + 1e-3, skin_pole, dielectric_g + 1e-7, dielectric_pole,
                            [ladder_delay, full_delay - ladder_delay]])
    nskin, ndiel = spec.skin_branches, spec.dielectric_branches
    low = np.concatenate([np.full(nskin, 1e-4), np.full(nskin, POLE_LOW), np.full(ndiel, 1e-8),
                          np.full(ndiel, POLE_LOW), [5e-12, 0.3 * full_delay]])
    high = np.concatenate([np.full(nskin, 1e4), np.full(nskin, POLE_HIGH), np.full(ndiel, 10.0),
                           np.full(ndiel, POLE_HIGH), [150e-12, full_delay]])
    start = np.clip(start, low * 1.001, high * 0.999)

    def unpack(x):
        values = np.exp(x)
        parts = np.split(values, np.cumsum([nskin, nskin, ndiel, ndiel]))
        delay, line_delay = parts[4]
        return Ladder(line.r_dc, Z0 * delay, delay / Z0, parts[0], parts[1],
                      parts[2], parts[3], line_delay, spec.sections)

    # weigh loss in dB, phase as delay in ps, and the reflection
    freqs = np.concatenate([np.geomspace(FIT_LOW, 1e9, 30), np.linspace(1e9, FIT_HIGH, 100)[1:]])
    target = target_network(freqs, line)
    loss_weight = np.where(freqs <= 16e9, 1 / 0.05, 1 / 0.2)
    phase_weight = 1e12 / (2 * np.pi * np.maximum(freqs, 100e6)) / 0.5
    reflection_weight = 1 / 0.02

    def residual(x):
        network = ladder_network(freqs, unpack(x))
        ratio = np.log(network.s[:, 1, 0] / target.s[:, 1, 0])
        reflection = np.concatenate([network.s[:, 0, 0] - target.s[:, 0, 0],
                                     network.s[:, 1, 1] - target.s[:, 1, 1]])
        return np.concatenate([np.real(ratio) / NEPER_PER_DB * loss_weight,
                               np.imag(ratio) * phase_weight,
                               np.real(reflection) * reflection_weight,
                               np.imag(reflection) * reflection_weight])

    with np.errstate(all="ignore"):
        result = least_squares(residual, np.log(start), bounds=(np.log(low), np.log(high)),
                               max_nfev=300)
    return unpack(result.x)


# Netlist

def rounded(ladder):
    def sig(value):
        return float(f"{value:.6g}")
    return Ladder(sig(ladder.r_dc), sig(ladder.inductance), sig(ladder.capacitance),
                  np.array([sig(v) for v in ladder.skin_r]),
                  np.array([sig(v) for v in ladder.skin_pole]),
                  np.array([sig(v) for v in ladder.dielectric_g]),
                  np.array([sig(v) for v in ladder.dielectric_pole]),
                  sig(ladder.line_delay), ladder.sections)


def netlist(spec, ladder, summary):
    n = ladder.sections
    name = spec.name
    lines = [
        "* Generated by channel/make_channel.py, do not edit",
        f"* {spec.loss:.1f} dB at 8 GHz ({spec.skin_share * 100:.0f}% skin), "
        f"group delay {spec.delay * 1e9:.3f} ns, {n} sections per side",
        f"* loss {summary}",
        "* Board parts are not scaled by rscale or cscale.",
        "",
        f".subckt {name}_section a b",
        f"Rdc a s0 {ladder.r_dc / n:.6g}",
        f"Lser s0 s1 {ladder.inductance / n:.6g}",
    ]
    count = len(ladder.skin_r)
    for index, (resistance, pole) in enumerate(zip(ladder.skin_r, ladder.skin_pole), start=1):
        node_in = f"s{index}"
        node_out = "b" if index == count else f"s{index + 1}"
        lines.append(f"Rsk{index} {node_in} {node_out} {resistance / n:.6g}")
        lines.append(f"Lsk{index} {node_in} {node_out} {resistance / pole / n:.6g}")
    lines.append(f"Csh b 0 {ladder.capacitance / n:.6g}")
    for index, (conductance, pole) in enumerate(zip(ladder.dielectric_g, ladder.dielectric_pole),
                                                start=1):
        lines.append(f"Rdi{index} b d{index} {n / conductance:.6g}")
        lines.append(f"Cdi{index} d{index} 0 {conductance / pole / n:.6g}")
    lines += [f".ends {name}_section", "", f".subckt {name}_side a b"]

    for index in range(1, n + 1):
        node_in = "a" if index == 1 else f"n{index - 1}"
        lines.append(f"X{index} {node_in} n{index} {name}_section")
    lines.append("* rel=10 stops the T line setting a breakpoint at every bend of its input")
    lines.append(f"T1 n{n} 0 b 0 Z0={Z0:g} TD={ladder.line_delay:.6g} rel=10")
    lines += [f".ends {name}_side", "",
              f".subckt {name} inp inn outp outn",
              f"Cacp inp ap {AC_CAP:g}",
              f"Cacn inn an {AC_CAP:g}",
              f"Xp ap outp {name}_side",
              f"Xn an outn {name}_side",
              f".ends {name}", ""]
    return "\n".join(lines)


def insertion_loss(network, freq):
    index = np.argmin(abs(network.f - freq))
    return -network.s_db[index, 1, 0]


def build(spec):
    log(f"{spec.name}: solving the target line for {spec.loss:g} dB at 8 GHz")
    line = solve_line(spec)
    log(f"{spec.name}: fitting {spec.sections} sections")
    ladder = rounded(fit_ladder(spec, line))
    freqs = np.array([4e9, 8e9, 16e9])
    target = target_network(freqs, line)
    model = ladder_network(freqs, ladder)
    summary = ", ".join(f"{insertion_loss(model, freq):.2f} dB at {freq / 1e9:g} GHz"
                        for freq in freqs)
    for freq in freqs:
        log(f"{spec.name}: {freq / 1e9:4.0f} GHz  target {insertion_loss(target, freq):6.2f} dB"
            f"  ladder {insertion_loss(model, freq):6.2f} dB")
    log(f"{spec.name}: T line {ladder.line_delay * 1e12:.1f} ps")
    return line, ladder, netlist(spec, ladder, summary)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.linspace(10e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (spec, line, ladder), color in zip(results, ["tab:blue", "tab:red"]):
        target = target_network(freqs, line)
        model = ladder_network(freqs, ladder)
        axes.plot(freqs / 1e9, target.s_db[:, 1, 0], color=color, lw=2.5, alpha=0.4,
                  label=f"{spec.name} target")
        axes.plot(freqs / 1e9, model.s_db[:, 1, 0], color=color, lw=1, ls="--",
                  label=f"{spec.name} ladder")
    axes.axvline(8, color="gray", lw=0.5)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Board channel insertion loss, 100 ohm reference")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    log(f"wrote {path}")


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive, got {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit the board channel ladder and write it. Without --loss it writes "
                    "the 14 dB and 17 dB channels of the project.")
    custom = parser.add_argument_group("one custom channel")
    custom.add_argument("--loss", type=positive, help="loss at 8 GHz in dB")
    custom.add_argument("--skin-share", type=float, help=f"default {Spec.skin_share}")
    custom.add_argument("--delay", type=positive, help=f"group delay at 8 GHz in s, "
                                                       f"default {Spec.delay:g}")
    custom.add_argument("--sections", type=int, help=f"default {Spec.sections}")
    custom.add_argument("--name", default="channel_custom", help="subcircuit name")
    custom.add_argument("--output", type=Path)
    parser.add_argument("--plot", nargs="?", const=ROOT / "doc/plots/channel_loss.png",
                        type=Path, help="write the insertion loss plot")
    args = parser.parse_args(argv)

    # check the ranges that the fit can serve
    options = {"skin_share": args.skin_share, "delay": args.delay, "sections": args.sections}
    if args.loss is None:
        if args.output or any(value is not None for value in options.values()):
            parser.error("--skin-share, --delay, --sections and --output need --loss")
    elif not 1 <= args.loss <= 40:
        parser.error(f"--loss {args.loss:g} dB is outside 1 to 40 dB")
    if args.skin_share is not None and not 0.1 <= args.skin_share <= 0.9:
        parser.error("--skin-share must lie in 0.1 to 0.9")
    if args.delay is not None and not 0.2e-9 <= args.delay <= 5e-9:
        parser.error("--delay must lie in 0.2 to 5 ns")
    if args.sections is not None and not 8 <= args.sections <= 60:
        parser.error("--sections must lie in 8 to 60")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", args.name):
        parser.error(f"--name {args.name!r} is not a plain subcircuit name")

    if args.loss is None:
        jobs = [(spec, ROOT / path) for spec, path in STANDARD]
    else:
        given = {key: value for key, value in options.items() if value is not None}
        spec = Spec(args.name, loss=args.loss, **given)
        jobs = [(spec, args.output or ROOT / f"channel/{args.name}.sp")]

    results = []
    for spec, path in jobs:
        line, ladder, text = build(spec)
        path.write_text(text)
        log(f"wrote {path}")
        results.append((spec, line, ladder))

    if args.plot:
        plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
