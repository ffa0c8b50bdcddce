"""Board channel tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import make_channel  # noqa: E402

CHANNELS = {spec.name: (spec, ROOT / path) for spec, path in make_channel.STANDARD}

# Tolerances
LOSS_AT_REF = 0.5        # dB, loss at 8 GHz against the nominal figure
LOSS_TRACK = 0.2         # dB, ladder against target from 0.1 to 16 GHz
PHASE_TRACK = 0.1        # rad, ladder against target from 0.1 to 16 GHz
PEAK_HEIGHT = 0.02       # relative, pulse peak against the FFT of the target
PEAK_TIME = 2e-12        # s, pulse peak time against the FFT of the target
PULSE_SHAPE = 0.02       # fraction of the peak, largest waveform difference

UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 100e-12
STOP = 3e-9


def report(message):
    print(f"[test_channel] {message}", flush=True)


def run_ngspice(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    assert result.returncode == 0, f"ngspice exit {result.returncode}\n{log[-2000:]}"
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    assert not bad, "\n".join(bad)
    return log


def bench(path, name, analysis):
    # drive 50 ohm per side and load 50 ohm per side
    return f"""{name} channel bench
.include {path}
Vp sp 0 {analysis[0]}
Vn sn 0 {analysis[1]}
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn {name}
Rlp outp 0 50
Rln outn 0 50
.control
{analysis[2]}
.endc
.end
"""


def target_s21(spec, freqs):
    line = make_channel.solve_line(spec)
    return make_channel.target_network(freqs, line).s[:, 1, 0]


@pytest.mark.parametrize("name", sorted(CHANNELS))
def test_ac_loss(name, tmp_path):
    spec, path = CHANNELS[name]

    # sweep the emitted ladder in ngspice
    report(f"{name}: ngspice .ac from 0.1 to 16 GHz")
    control = "ac lin 160 100e6 16e9\nlet s21 = 2*(v(outp)-v(outn))\nwrdata ac.txt s21"
    run_ngspice(tmp_path, "ac", bench(path, name, ("dc 0 ac 0.5", "dc 0 ac -0.5", control)))
    data = np.loadtxt(tmp_path / "ac.txt")
    freqs, s21 = data[:, 0], data[:, 1] + 1j * data[:, 2]
    loss = -20 * np.log10(np.abs(s21))

    # compare with the nominal figure and the target
    at_ref = np.interp(make_channel.F_REF, freqs, loss)
    ratio = s21 / target_s21(spec, freqs)
    error = 20 * np.log10(np.abs(ratio))
    phase = np.abs(np.angle(ratio))
    worst = np.argmax(np.abs(error))
    report(f"{name}: {at_ref:.3f} dB at 8 GHz, worst {-error[worst]:+.3f} dB "
           f"at {freqs[worst] / 1e9:.1f} GHz, worst phase {phase.max():.4f} rad")
    assert abs(at_ref - spec.loss) <= LOSS_AT_REF
    assert np.abs(error).max() <= LOSS_TRACK
    assert phase.max() <= PHASE_TRACK


def source_wave(times):
    rise = np.clip((times - PULSE_START) / EDGE, 0, 1)
    fall = np.clip((times - PULSE_START - UI) / EDGE, 0, 1)
    return rise - fall


def target_pulse(spec, step=0.5e-12, count=2**15):
    """Differential pulse at the load from the FFT of the target S21."""
    times = np.arange(count) * step
    spectrum = np.fft.rfft(source_wave(times))
    freqs = np.fft.rfftfreq(count, step)
    line = make_channel.solve_line(spec)
    s21 = np.zeros(len(freqs), dtype=complex)
    with np.errstate(all="ignore"):
        s21[1:] = make_channel.target_network(freqs[1:], line).s[:, 1, 0]
    s21 = np.nan_to_num(s21)

    # The board capacitors would zero the DC bin and pull the whole window
    # down by the pulse area over its length. Their 10 us time constant is
    # invisible in a few ns, so the DC bin takes the line's own DC gain.
    s21[0] = 1 / (1 + line.r_dc / (2 * make_channel.Z0))

    # a matched source puts half its open-circuit wave on the load
    return times, np.fft.irfft(spectrum * s21 / 2, count)


def peak(times, wave):
    index = int(np.clip(np.argmax(wave), 1, len(wave) - 2))
    left, middle, right = wave[index - 1:index + 2]
    curve = left - 2 * middle + right
    shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
    step = times[1] - times[0]
    return middle - 0.25 * (left - right) * shift, times[index] + shift * step


@pytest.mark.parametrize("name", sorted(CHANNELS))
def test_pulse_response(name, tmp_path):
    spec, path = CHANNELS[name]

    # one-UI differential pulse of 1 V open circuit through the ladder
    report(f"{name}: ngspice transient of a {UI * 1e12:.1f} ps pulse")
    timing = f"{PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1"
    control = (f"tran 0.1p {STOP:g} 0 0.25p\nlet vd = v(outp)-v(outn)\nwrdata tran.txt vd")
    log = run_ngspice(tmp_path, "tran", bench(
        path, name, (f"pulse(0 0.5 {timing})", f"pulse(0 -0.5 {timing})", control)))
    data = np.loadtxt(tmp_path / "tran.txt")
    assert data[-1, 0] >= STOP * 0.999, f"transient stopped at {data[-1, 0]:g} s\n{log[-1000:]}"

    # compare with the FFT of the target on one time grid
    times, expected = target_pulse(spec)
    keep = times <= STOP
    times, expected = times[keep], expected[keep]
    simulated = np.interp(times, data[:, 0], data[:, 1])
    height, when = peak(times, expected)
    sim_height, sim_when = peak(times, simulated)
    shape = np.abs(simulated - expected).max() / height
    report(f"{name}: peak {sim_height * 1e3:.2f} mV at {sim_when * 1e12:.1f} ps, "
           f"target {height * 1e3:.2f} mV at {when * 1e12:.1f} ps, "
           f"largest difference {shape * 100:.2f}% of peak")
    assert abs(sim_height / height - 1) <= PEAK_HEIGHT
    assert abs(sim_when - when) <= PEAK_TIME
    assert shape <= PULSE_SHAPE


def run_generator(*args):
    return subprocess.run([sys.executable, str(ROOT / "channel/make_channel.py"), *args],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("args", [
    ["--loss", "-3"],
    ["--loss", "abc"],
    ["--loss", "14", "--skin-share", "1.5"],
    ["--loss", "14", "--delay", "0"],
])
def test_generator_rejects_bad_input(args, tmp_path):
    output = tmp_path / "bad.sp"
    report(f"generator with {' '.join(args)}")
    result = run_generator(*args, "--output", str(output))
    assert result.returncode != 0
    assert not output.exists()


def test_generator_writes_custom_channel(tmp_path):
    output = tmp_path / "custom.sp"
    report("generator with --loss 10 --sections 12")
    result = run_generator("--loss", "10", "--sections", "12", "--name", "board10",
                           "--output", str(output))
    assert result.returncode == 0, result.stdout + result.stderr
    text = output.read_text().splitlines()
    assert text[0].startswith("* Generated by channel/make_channel.py")
    assert ".subckt board10 inp inn outp outn" in text
    summary = text[2].split(",")[1].split()
    assert summary[1:] == ["dB", "at", "8", "GHz"]
    assert abs(float(summary[0]) - 10) <= 0.1
    assert sum(line.startswith("X") for line in text) == 12 + 2
