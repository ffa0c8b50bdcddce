"""Budget tests"""

import copy
import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("budget_script", ROOT / "budget" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

FREQ = np.arange(1, budget.FREQ_POINTS + 1) * budget.FREQ_STEP
LIMITS = {"spec": [{"name": "ctle_boost_top", "min": 11, "corners": ["ss", "ss_rc"]},
                   {"name": "ctle_boost_low", "max": 4, "corners": ["ss", "ss_rc"]},
                   {"name": "eye_width", "min": 0.45, "corners": ["ss", "ss_rc"]}]}


def report(message):
    print(f"[test_budget] {message}", flush=True)


def pad_abcd(attenuation_db, reference=100.0):
    """ABCD of a matched resistive T pad."""
    k = 10 ** (attenuation_db / 20)
    series = reference * (k - 1) / (k + 1)
    shunt = 1 / (2 * reference * k / (k * k - 1))
    a = 1 + series * shunt
    return np.array([[a, 2 * series + series * series * shunt], [shunt, a]], dtype=complex)


def series_abcd(attenuation_db, reference=100.0):
    """ABCD of a series resistor that loses the given dB between matched ends."""
    resistance = 2 * reference * (10 ** (attenuation_db / 20) - 1)
    return np.array([[1, resistance], [0, 1]], dtype=complex)


def repeated(matrix, count=len(FREQ)):
    return np.repeat(matrix[np.newaxis], count, axis=0)


def channel_table_text(matrix, s21_scale=1.0):
    """A wrdata table as the channel deck writes it, for a frequency-flat two-port."""
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    reference = budget.REFERENCE
    s21 = 2 / (a + b / reference + c * reference + d) * s21_scale
    lines = [" ".join(budget.CHANNEL_COLUMNS)]
    for f in FREQ:
        values = [f] + [part for value in (a, b, c, d, s21) for part in (value.real, value.imag)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    return "\n".join(lines) + "\n"


def timing_table():
    return {"boost": {"top_db": 12.5, "low_db": 2.5, "gain_ctle1": 1.7, "gain_ctle2": 1.7, "gain_cml": 2.0},
            "item": [{"name": "inl_difference", "title": "INL", "allocation_ui": 0.07},
                     {"name": "duty_and_skew", "title": "duty", "allocation_ui": 0.05},
                     {"name": "cdr_dither", "title": "dither", "allocation_ui": 0.22},
                     {"name": "supply_induced", "title": "supply", "allocation_ui": 0.05}],
            "run": [{"run": "sweep ss", "corner": "ss", "wire": 1, "source": "schematic",
                     "inl_difference": {"value": 3.125, "unit": "ps"},
                     "duty_and_skew": {"value": 1.25, "unit": "ps"},
                     "supply_induced": {"value": -0.125, "unit": "ps/mV", "ripple_mvpp": 6.0}},
                    {"run": "logic", "corner": "any", "source": "model",
                     "cdr_dither": {"value": 6.4, "unit": "code"}}]}


def sampling_ideal(start=80.0):
    codes = np.arange(budget.CODES)
    data = start + codes * budget.PERIOD_PS / budget.CODES
    return {"d0": data.copy(), "d1": data + budget.UI_PS, "e0": data.copy(), "e1": data + budget.UI_PS}


# S21 conversion
def test_through_line_gives_zero_db():
    report("matched through line")
    network = budget.abcd_network(FREQ, repeated(np.eye(2, dtype=complex)))
    assert budget.insertion_loss_db(network) == pytest.approx(0.0, abs=1e-9)
    assert np.all(np.abs(network.s[:, 0, 0]) < 1e-12)


@pytest.mark.parametrize("attenuation", [3.0, 6.0, 14.0, 20.0])
def test_matched_pad_gives_its_attenuation(attenuation):
    report(f"{attenuation:g} dB pad at 100 ohm")
    network = budget.abcd_network(FREQ, repeated(pad_abcd(attenuation)))
    assert budget.insertion_loss_db(network) == pytest.approx(attenuation, abs=0.01)
    assert np.all(np.abs(network.s[:, 0, 0]) < 1e-3)


def test_reference_is_100_ohm():
    report("series 100 ohm: 3.52 dB at 100 ohm, 6.02 dB at 50 ohm")
    series = np.array([[1, 100.0], [0, 1]], dtype=complex)
    network = budget.abcd_network(FREQ, repeated(series))
    assert budget.insertion_loss_db(network) == pytest.approx(20 * np.log10(1.5), abs=0.01)


def test_wrong_abcd_shape_fails():
    with pytest.raises(budget.BudgetError):
        budget.abcd_network(FREQ, repeated(np.eye(2, dtype=complex), len(FREQ) - 1))
    with pytest.raises(budget.BudgetError):
        budget.abcd_network(FREQ, repeated(np.array([[np.nan, 0], [0, 1]], dtype=complex)))


def test_no_point_at_nyquist_fails():
    network = budget.abcd_network(FREQ + 50e6, repeated(np.eye(2, dtype=complex)))
    with pytest.raises(budget.BudgetError):
        budget.insertion_loss_db(network)


# ngspice table
def test_channel_table_gives_pad_loss(tmp_path):
    report("channel table of a 14 dB series resistor")
    path = tmp_path / "channel.dat"
    path.write_text(channel_table_text(series_abcd(14.0)))
    table = budget.read_table(path, budget.CHANNEL_COLUMNS, budget.FREQ_POINTS)
    figures = budget.channel_figures(table)
    assert figures["loss_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["cross_check_db"] < 1e-6


def test_terminated_run_that_disagrees_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text(channel_table_text(series_abcd(14.0), s21_scale=10 ** (0.1 / 20)))
    table = budget.read_table(path, budget.CHANNEL_COLUMNS, budget.FREQ_POINTS)
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.channel_figures(table)


@pytest.mark.parametrize("damage", ["missing", "empty", "column", "field", "text", "nan", "short"])
def test_missing_or_garbled_channel_table_fails(tmp_path, damage):
    report(f"channel table: {damage}")
    path = tmp_path / "channel.dat"
    lines = channel_table_text(series_abcd(6.0)).splitlines()
    if damage == "empty":
        lines = []
    elif damage == "column":
        lines[0] = lines[0].replace("t21_im", "t21_x")
    elif damage == "field":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "text":
        lines[5] = lines[5].replace(lines[5].split()[3], "garbage")
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    elif damage == "short":
        lines = lines[:-1]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_table(path, budget.CHANNEL_COLUMNS, budget.FREQ_POINTS)


def test_channel_subcircuit_is_found(tmp_path):
    path = tmp_path / "board.sp"
    path.write_text(".subckt side a b\n.ends side\n.subckt board17 inp inn outp outn\n.ends board17\n")
    assert budget.channel_subckt(path) == "board17"
    assert "xchc cip cin cop con board17" in budget.channel_deck(path)
    path.write_text(".subckt side a b\n.ends side\n")
    with pytest.raises(budget.BudgetError):
        budget.channel_subckt(path)
    with pytest.raises(budget.BudgetError):
        budget.channel_subckt(tmp_path / "absent.sp")


def test_committed_channels_have_one_subcircuit():
    assert budget.channel_subckt(budget.CHANNELS["14"]) == "channel"
    assert budget.channel_subckt(budget.CHANNELS["17"]) == "channel17"


# CTLE output
CTLE_TEXT = """wire_load = 1
gain_ctle1_8g = 1.98513
gain_ctle2_8g = 1.78133
gain_cml_8g = 2.04109
boost_top_db = 14.6418
boost_low_db = -0.203295
"""


def test_ctle_figures_are_read():
    values = budget.parse_figures(CTLE_TEXT, budget.CTLE_FIGURES)
    assert values["boost_top_db"] == pytest.approx(14.6418)
    assert values["boost_low_db"] == pytest.approx(-0.203295)


@pytest.mark.parametrize("text", [
    CTLE_TEXT.replace("boost_low_db = -0.203295\n", ""),
    CTLE_TEXT + "FAILED: no convergence\n",
    CTLE_TEXT.replace("1.78133", "nan"),
    CTLE_TEXT.replace("= 2.04109", "= 2.04109 extra"),
    "",
])
def test_missing_or_garbled_ctle_output_fails(text):
    with pytest.raises(budget.BudgetError):
        budget.parse_figures(text, budget.CTLE_FIGURES)


def test_failed_ctle_deck_fails(monkeypatch, tmp_path):
    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout="FAILED: deck\n", stderr="")
    monkeypatch.setattr(budget.subprocess, "run", failing)
    with pytest.raises(budget.BudgetError, match="exit 1"):
        budget.run_ctle("ss", 1.0, tmp_path)


# boost arithmetic
def test_margins_have_the_right_sign():
    assert budget.margin("min", 14.64, 12.5) == pytest.approx(2.14)
    assert budget.margin("max", -0.2, 2.5) == pytest.approx(2.7)
    assert budget.margin("min", 10.0, 11.0) == pytest.approx(-1.0)
    assert budget.margin("max", 5.0, 4.0) == pytest.approx(-1.0)
    assert budget.held("min", 11.0, 11.0) and not budget.held("min", 10.99, 11.0)
    assert budget.held("max", 4.0, 4.0) and not budget.held("max", 4.01, 4.0)


def boost_report(top, low, corner="ss"):
    channel = {"loss_db": 14.0}
    ctle = {"boost_top_db": top, "boost_low_db": low, "gain_ctle1_8g": 2.0, "gain_ctle2_8g": 1.8,
            "gain_cml_8g": 2.1}
    return budget.report_boost(channel, ctle, timing_table(), LIMITS, corner, 1.0, 14.0)


def test_loss_less_boost(capsys):
    report("loss less boost: 14 dB against 14.6 and 12 dB")
    residual, misses = boost_report(14.6, -0.2)
    assert residual == pytest.approx(-0.6)
    assert misses == []
    residual, misses = boost_report(12.0, -0.2)
    assert residual == pytest.approx(2.0)
    assert "boost short of the loss" in capsys.readouterr().out


def test_boost_rows_are_judged_only_at_their_corners(capsys):
    _, misses = boost_report(10.5, 4.5)
    assert misses == ["CTLE boost, both stages, code 3", "CTLE boost, both stages, code 0"]
    _, misses = boost_report(10.5, 4.5, corner="tt")
    assert misses == []
    assert "(n/a)" in capsys.readouterr().out


def test_row_limits_are_read():
    assert budget.row_limit(LIMITS, "ctle_boost_top") == ("min", 11.0, ["ss", "ss_rc"])
    assert budget.row_limit(LIMITS, "ctle_boost_low")[:2] == ("max", 4.0)
    with pytest.raises(budget.BudgetError):
        budget.row_limit(LIMITS, "nokit_row")


# timing
def test_units_convert_to_ui():
    assert budget.figure_ui({"value": 62.5, "unit": "ps"}, "t") == pytest.approx(1.0)
    assert budget.figure_ui({"value": 32, "unit": "code"}, "t") == pytest.approx(1.0)
    assert budget.figure_ui({"value": 180, "unit": "deg"}, "t") == pytest.approx(1.0)
    assert budget.figure_ui({"value": 0.25, "unit": "UI"}, "t") == pytest.approx(0.25)
    # 0.125 ps/mV over 6 mVpp is 0.75 ps
    assert budget.figure_ui({"value": -0.125, "unit": "ps/mV", "ripple_mvpp": 6.0}, "t") == pytest.approx(0.012)
    assert budget.figure_ui({"value": 0.125, "unit": "ps/mV", "ripple_mvpp": 6.0}, "t") == pytest.approx(0.012)
    assert budget.figure_ui({"value": [0.1, -0.125], "unit": "ps/mV", "ripple_mvpp": 3.0}, "t") == pytest.approx(0.006)


def test_timing_sum_and_margin():
    report("timing sum: 0.05 + 0.02 + 0.2 + 0.012 UI in a 0.45 UI eye")
    table = budget.check_table(timing_table())
    rows = budget.timing_items(table, "ss", 1)
    values = {row["name"]: row["value"] for row in rows}
    assert values == pytest.approx({"inl_difference": 0.05, "duty_and_skew": 0.02, "cdr_dither": 0.2,
                                    "supply_induced": 0.012})
    assert all(row["measured"] for row in rows)
    margins = {row["name"]: row["margin"] for row in rows}
    assert margins["inl_difference"] == pytest.approx(0.02)
    assert margins["cdr_dither"] == pytest.approx(0.02)
    total = budget.timing_total(rows, 0.45)
    assert total["total"] == pytest.approx(0.282)
    assert total["allocation"] == pytest.approx(0.39)
    assert total["margin"] == pytest.approx(0.168)


def test_timing_over_the_eye_fails_the_row(capsys):
    table = budget.check_table(timing_table())
    table["run"][1]["cdr_dither"]["value"] = 14.0
    rows = budget.timing_items(table, "ss", 1)
    total = budget.timing_total(rows, 0.45)
    assert total["margin"] == pytest.approx(0.45 - (0.05 + 0.02 + 14 / 32 + 0.012))
    assert not budget.report_timing(rows, total, ("min", 0.45, ["ss"]), "ss", 1)
    assert budget.report_timing(rows, total, ("min", 0.45, ["ss"]), "tt", 1)
    assert "MISSES" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(2.5, 1.5), (1.5, 2.5)])
def test_worst_of_two_runs_in_both_orders(order):
    report(f"worst of two runs, values {order}")
    table = timing_table()
    for value in order:
        table["run"].append({"run": f"sweep {value}", "corner": "ss", "wire": 1, "source": "schematic",
                             "duty_and_skew": {"value": value, "unit": "ps"}})
    rows = budget.timing_items(budget.check_table(table), "ss", 1)
    duty = next(row for row in rows if row["name"] == "duty_and_skew")
    assert duty["value"] == pytest.approx(2.5 / 62.5)
    assert duty["run"] == "sweep 2.5"


@pytest.mark.parametrize("order", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_of_a_list_in_both_orders(order):
    table = timing_table()
    table["run"][0]["inl_difference"]["value"] = order
    rows = budget.timing_items(budget.check_table(table), "ss", 1)
    assert rows[0]["value"] == pytest.approx(3.0 / 62.5)
    assert rows[0]["figure"] == "3 ps"


def test_corner_without_figures_uses_the_allocation():
    report("corner without figures")
    rows = budget.timing_items(budget.check_table(timing_table()), "ff", 2)
    by_name = {row["name"]: row for row in rows}
    for name in ("inl_difference", "duty_and_skew", "supply_induced"):
        assert not by_name[name]["measured"]
        assert by_name[name]["source"] == "allocation"
        assert by_name[name]["value"] == by_name[name]["allocation"]
    assert by_name["cdr_dither"]["measured"]


def damaged(change):
    table = copy.deepcopy(timing_table())
    change(table)
    return table


@pytest.mark.parametrize("change", [
    lambda t: t.update(ripple={"peak_mv": 14.8, "basis": "lane"}),
    lambda t: t["run"][0]["supply_induced"].pop("ripple_mvpp"),
    lambda t: t["run"][0]["supply_induced"].update(ripple_mvpp=0),
    lambda t: t["run"][0]["supply_induced"].update(ripple_mvpp="3"),
    lambda t: t["run"][0]["inl_difference"].update(ripple_mvpp=3.0),
    lambda t: t["boost"].pop("top_db"),
    lambda t: t["boost"].update(top_db="12.5"),
    lambda t: t["item"].pop(2),
    lambda t: t["item"].append({"name": "aperture", "title": "x", "allocation_ui": 0.1}),
    lambda t: t["item"][0].pop("allocation_ui"),
    lambda t: t["run"][0].pop("run"),
    lambda t: t["run"][0].pop("wire"),
    lambda t: t["run"][0].update(source="guess"),
    lambda t: t["run"][0].update(inl_differnce={"value": 1.0, "unit": "ps"}),
    lambda t: t["run"][0]["inl_difference"].update(unit="ns"),
    lambda t: t["run"][0]["inl_difference"].update(value="2.1"),
    lambda t: t["run"][0]["inl_difference"].update(value=-1.0),
    lambda t: t["run"][0]["inl_difference"].update(value=[]),
    lambda t: t["run"][0]["inl_difference"].pop("value"),
    lambda t: t["run"][0].update(inl_difference=2.1),
    lambda t: t["run"][1].pop("cdr_dither"),
], ids=["shared ripple", "no ripple", "zero ripple", "text ripple", "ripple on ps", "no boost", "text boost", "no item", "unknown item", "no allocation",
        "no run name", "no wire", "bad source", "misspelt item", "bad unit", "text value", "negative",
        "empty list", "no value", "bare number", "no figure"])
def test_garbled_table_entry_fails(change):
    with pytest.raises(budget.BudgetError):
        budget.check_table(damaged(change))


def test_missing_or_garbled_table_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.load_table(tmp_path / "absent.toml")
    path = tmp_path / "budget.toml"
    path.write_text("[boost]\ntop_db = = 12.5\n")
    with pytest.raises(budget.BudgetError):
        budget.load_table(path)


def test_committed_table_measures_every_item_at_the_slow_corner():
    report("committed table at ss and ss_rc, wire 1 and 2")
    table = budget.load_table()
    for corner in ("ss", "ss_rc"):
        for wire in (1, 2):
            rows = budget.timing_items(table, corner, wire)
            assert all(row["measured"] for row in rows), (corner, wire)
    assert sum(item["allocation_ui"] for item in table["item"]) == pytest.approx(0.39)


# sampling tables
def test_ideal_sampling_has_no_loss():
    figures = budget.sampling_figures(sampling_ideal())
    assert figures == pytest.approx({"inl_difference_d0_ps": 0.0, "inl_difference_d1_ps": 0.0,
                                     "duty_and_skew_ps": 0.0}, abs=1e-9)


def test_data_bump_and_duty_give_known_figures():
    report("D0 bump of 1 ps at one code, D1 late by 0.8 ps")
    tables = sampling_ideal()
    tables["d0"][10] += 1.0
    tables["d1"] += 0.8
    figures = budget.sampling_figures(tables)
    assert figures["inl_difference_d0_ps"] == pytest.approx(1.0)
    assert figures["inl_difference_d1_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty_and_skew_ps"] == pytest.approx(0.8 - 1.0 / 64)


def test_edge_code_lies_16_codes_above_the_data_code():
    report("E0 bump at code 20 cancels a D0 bump at code 4")
    tables = sampling_ideal()
    tables["d0"][4] += 1.0
    tables["e0"][20] += 2.0
    figures = budget.sampling_figures(tables)
    assert figures["inl_difference_d0_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_difference_d1_ps"] == pytest.approx(1.0)


def test_common_shift_of_the_edge_clock_is_no_loss():
    tables = sampling_ideal()
    tables["e0"] += 3.0
    tables["e1"] += 3.0
    figures = budget.sampling_figures(tables)
    assert figures["duty_and_skew_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_difference_d0_ps"] == pytest.approx(0.0, abs=1e-9)


def params_text(tables, supply="-0.1224"):
    rows = "\n".join(" ".join(f"{value:.6g}" for value in tables[name]) for name in budget.SLICERS)
    return (f"# Generated by model/characterise.py at corner ss, wire 1\nsampling_delay 4 64\n{rows}\n"
            f"SUPPLY_PS_PER_MV {supply}\nend\n")


def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "rx_params.txt"
    tables = sampling_ideal()
    tables["d1"] += 0.5
    path.write_text(params_text(tables))
    read, slope = budget.sampling_tables(path)
    assert slope == pytest.approx(-0.1224)
    assert read["d1"] == pytest.approx(tables["d1"], abs=1e-3)
    assert budget.sampling_figures(read)["duty_and_skew_ps"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "row", "code", "text", "supply"])
def test_missing_or_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "rx_params.txt"
    text = params_text(sampling_ideal())
    if damage == "row":
        text = text.replace("sampling_delay 4 64", "sampling_delay 3 64")
    elif damage == "code":
        text = text.replace(" 81.9531", "", 1)
    elif damage == "text":
        text = text.replace("81.9531", "x81.9531", 1)
    elif damage == "supply":
        text = text.replace("-0.1224", "fast")
    if damage != "missing":
        assert text != params_text(sampling_ideal())
        path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.sampling_tables(path)
