"""Front-end deck measurements on stand-in circuits with known answers"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spicerun  # noqa: E402

DECK = ROOT / "bench" / "front_end.sp"
SWEEP_END_MVPPD = 800.0

# controls, pads and the integrator node that the deck's control section drives
COMMON = """.csparam wire_load=1
.csparam resistor_scale=1
.csparam capacitor_scale=1
vdda vdda 0 0.7
vk1b1 k1b1 0 0
vk1b0 k1b0 0 0
vk2b1 k2b1 0 0
vk2b0 k2b0 0 0
vcal cal 0 0
vpad padp padn dc 0
rpad padn 0 1k
.subckt integrator
rvo vo 0 1k
ivo 0 vo 0.4m
.ends integrator
xgain integrator
vhold hold 0 dc 0
rhold hold xgain.vo 1e12
.subckt pair dp dn
vg g 0 0.35
n1 dp g 0 0 nmos_lvt l=20n nfin=1
n2 dn g 0 0 nmos_lvt l=20n nfin=1
.ends pair
xctle1 d1p d1n pair
xctle2 d2p d2n pair
vs1p vdda d1p 0
vs1n vdda d1n 0
vs2p vdda d2p 0
vs2n vdda d2n 0
va2n a2n 0 0
"""

# residual at the output: fixed, or moved by each stage's pair by its own weight,
# with one sign moved further than the other
FIXED = "vsp sp 0 0.013\nvsn sn 0 0\n"


def moved(further):
    first = "(i(vs1p)-i(vs1n))"
    return (f"bsp sp 0 v = 0.013 + 1000*{first} + 300*(i(vs2p)-i(vs2n))"
            f" + {500 * further}*max({further}*{first}, 0)\n"
            "vsn sn 0 0\n")


def chain(saturation):
    """Chain output 0.5*V*tanh(x/V), with V an expression of the code pins."""
    return f"bchain a2p 0 v = 0.5*({saturation})*tanh((v(padp)-v(padn))/({saturation}))\n"


def tanh_compression_mvppd(saturation):
    """Input at which tanh(u)/u falls 1 dB, as mVppd of x for a given V."""
    low, high = 1e-3, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return 2000 * low * saturation


def run(tmp_path, body, common=COMMON):
    work = spicerun.prepare(tmp_path, "tt", blocks=[])
    control = DECK.read_text()
    control = control[control.index(".control"):]
    deck = "front end deck on a stand-in\n.include header.spice\n" + common + body + control
    values, _ = spicerun.run(deck, work, "front_end")
    return values


def code_voltage(stage):
    return f"(2*v(k{stage}b1)+v(k{stage}b0))/0.7"


def test_compression_of_a_known_tanh_worst_at_the_first_pair(tmp_path):
    print("tanh chain whose saturation grows with both codes, worst at pair (0, 0)")
    saturation = f"0.2 + 0.05*{code_voltage(1)} + 0.0125*{code_voltage(2)}"
    values = run(tmp_path, chain(saturation) + FIXED)
    assert values["compression_mvppd"] == pytest.approx(tanh_compression_mvppd(0.2), abs=2.0)


def test_compression_worst_at_the_last_pair(tmp_path):
    print("the same chain with the codes reversed, worst at pair (3, 3)")
    saturation = f"0.2 + 0.05*(3-{code_voltage(1)}) + 0.0125*(3-{code_voltage(2)})"
    values = run(tmp_path, chain(saturation) + FIXED)
    assert values["compression_mvppd"] == pytest.approx(tanh_compression_mvppd(0.2), abs=2.0)


def test_compression_beyond_the_sweep_gives_the_sweep_end(tmp_path):
    print("a chain that stays within 1 dB over the whole sweep")
    values = run(tmp_path, chain("10") + FIXED)
    assert values["compression_mvppd"] == pytest.approx(SWEEP_END_MVPPD)


def test_residual_that_ignores_the_offsets(tmp_path):
    print("a fixed 13 mV residual rises by nothing")
    values = run(tmp_path, chain("0.3") + FIXED)
    for code in ("00", "33"):
        for case in ("", "_pp", "_pn", "_np", "_nn"):
            assert values[f"residual_{code}{case}_mv"] == pytest.approx(13.0, abs=1e-6)
    assert values["residual_rise_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("further, worst", [(1, "pp"), (-1, "nn")])
def test_residual_rise_is_the_largest_of_the_cases(tmp_path, further, worst):
    print(f"a residual that follows each stage's offset, moved furthest in case {worst}")
    values = run(tmp_path, chain("0.3") + moved(further))
    rises = {}
    for code in ("00", "33"):
        base = values[f"residual_{code}_mv"]
        for case in ("pp", "pn", "np", "nn"):
            rises[code, case] = values[f"residual_{code}_{case}_mv"] - base
    assert rises["00", "pp"] > 0 > rises["00", "nn"]
    assert len({round(rise, 6) for rise in rises.values()}) == 4
    assert max(rises, key=lambda key: abs(rises[key]))[1] == worst
    assert values["residual_rise_mv"] == pytest.approx(abs(rises["00", worst]), rel=1e-3)
    assert values["residual_rise_mv"] > 1.0


def test_missing_chain_output_fails(tmp_path):
    print("a front end without the second CTLE's output")
    with pytest.raises(spicerun.SimError):
        run(tmp_path, FIXED, common=COMMON.replace("va2n a2n 0 0\n", ""))


def test_flat_chain_fails(tmp_path):
    print("a chain with no gain has no compression point")
    with pytest.raises(spicerun.SimError):
        run(tmp_path, "va2p a2p 0 0\n" + FIXED)
