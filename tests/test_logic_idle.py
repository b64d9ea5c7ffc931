import re
from pathlib import Path

import pytest

from meas import logic_idle
from meas.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

PINS = ["busy", "cal_req", "clk", "done_kept", "err", "kick", "mute", "pd_req", "reset_n", "sleep", "store",
        "trial[0]", "trial[1]", "trial[2]", "trial[3]", "trial[4]", "trial[5]", "trip", "VDD", "VSS"]


def deck_lines(vddd=1.2):
    text = logic_idle.deck(CASES / "header.sp", CASES / "logic_idle.spice", vddd, PINS)
    return text.splitlines()


def line(lines, first_word):
    found = [words for words in (text.split() for text in lines) if words and words[0] == first_word]
    assert len(found) == 1, first_word
    return found[0]


# netlist pins

def test_ports_in_subckt_order():
    assert logic_idle.ports(CASES / "logic_idle.spice") == PINS


def test_ports_without_reset_fails():
    with pytest.raises(MeasurementError, match="reset_n"):
        logic_idle.ports(CASES / "logic_idle_no_reset.spice")


def test_ports_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic_idle.ports(tmp_path / "qtrim_ctrl.cdl")


# deck text

def test_deck_includes_header_cells_and_netlist_in_order():
    lines = deck_lines()
    assert lines[0].startswith("*")
    includes = [text.split('"')[1] for text in lines if text.startswith(".include")]
    assert Path(includes[0]).name == "header.sp"
    assert includes[1].endswith("sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert Path(includes[2]).name == "logic_idle.spice"
    assert [text for text in lines if text.strip()][-1] == ".end"


def test_instance_follows_subckt_order():
    words = line(deck_lines(), "xlogic")
    assert words[-1] == "qtrim_ctrl"
    assert words[1:-1] == [*(re.sub(r"\W", "", pin) for pin in PINS[:-2]), "vddd", "0"]


def test_supply_ramps_from_zero():
    words = line(deck_lines(1.32), "vsupply")
    assert words[1:3] == ["vddd", "0"]
    assert " ".join(words[3:]) == "pwl(0 0 1e-06 1.32)"


def test_every_input_through_one_kilohm():
    lines = deck_lines()
    for name in ("clk", "reset_n", "done_kept", "pd_req", "cal_req", "trip"):
        assert line(lines, f"r{name}")[1:] == [f"{name}_source", name, "1000"]


def test_clock_runs_at_250_khz_with_real_edges():
    words = line(deck_lines(1.08), "vclk")
    assert words[3].startswith("pulse(")
    low, high, delay, rise, fall, width, period = (float(value) for value in " ".join(words[3:])[6:-1].split())
    assert (low, high) == (0, 1.08)
    assert period == pytest.approx(4e-6)
    assert rise == fall == pytest.approx(5e-9)
    assert width + rise == pytest.approx(2e-6)


def test_busy_watched_over_the_same_interval():
    measures = [text.split() for text in deck_lines() if text.startswith(".meas")]
    assert [words[2] for words in measures] == ["idle_avg", "busy_max"]
    assert measures[1][3:5] == ["max", "v(busy)"]
    assert measures[1][5:] == measures[0][5:]


def test_reset_low_for_two_periods_then_high():
    words = line(deck_lines(), "vreset_n")
    assert " ".join(words[3:]) == "pwl(0 0 8e-06 0 8.005e-06 1.2)"


def test_done_kept_high_and_requests_low():
    lines = deck_lines()
    assert " ".join(line(lines, "vdone_kept")[3:]) == "pwl(0 0 1e-06 1.2)"
    for name in ("pd_req", "cal_req", "trip"):
        assert line(lines, f"v{name}")[3:] == ["0"]


def test_outputs_loaded_and_inputs_not():
    loads = {words[1]: words[-1] for words in (text.split() for text in deck_lines()) if words and words[0].startswith("xload_")}
    assert set(loads) == {"busy", "err", "kick", "mute", "sleep", "store", *(f"trial{bit}" for bit in range(6))}
    assert set(loads.values()) == {"c=10f"}


def test_measurement_over_whole_periods_after_settling():
    lines = deck_lines()
    tran = line(lines, ".tran")
    words = [text.split() for text in lines if text.startswith(".meas tran idle_avg ")][0]
    assert words[3:5] == ["avg", "i(vsupply)"]
    start, stop = (float(word.split("=")[1]) for word in words[5:7])
    assert stop == pytest.approx(float(tran[2]))
    periods = (stop - start) / 4e-6
    assert periods == pytest.approx(round(periods)) and periods >= 5
    # reset released at 8 us, then two edges of the synchroniser and three of the cal_req detector
    assert start > 8e-6 + 5 * 4e-6


# reading the result

def test_result_known_answer():
    assert logic_idle.read_result((CASES / "logic_idle_ok.log").read_text(), 1.2) == pytest.approx(23.456e-9, rel=1e-6)


def test_result_with_the_wrong_sign_fails():
    text = (CASES / "logic_idle_ok.log").read_text().replace("-2.345600e-08", "2.345600e-08")
    with pytest.raises(MeasurementError, match="draws"):
        logic_idle.read_result(text, 1.2)


def test_result_with_short_interval_fails():
    text = (CASES / "logic_idle_ok.log").read_text().replace("2.850000e-05", "3.850000e-05")
    with pytest.raises(MeasurementError, match="short"):
        logic_idle.read_result(text, 1.2)


@pytest.mark.parametrize("case, message", [
    ("logic_idle_failed.log", "ngspice"),
    ("logic_idle_aborted.log", "ngspice"),
    ("logic_idle_busy.log", "not idle"),
    ("logic_idle_garbled.log", "idle_avg"),
])
def test_bad_results_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        logic_idle.read_result((CASES / case).read_text(), 1.2)


def test_empty_result_fails():
    with pytest.raises(MeasurementError):
        logic_idle.read_result("", 1.2)


def test_header_supply():
    assert logic_idle.header_vddd(CASES / "header.sp") == pytest.approx(1.32)


def test_header_without_supply_fails(tmp_path):
    (tmp_path / "header.sp").write_text((CASES / "header.sp").read_text().replace(".param vddd=1.32\n", ""))
    with pytest.raises(MeasurementError):
        logic_idle.header_vddd(tmp_path / "header.sp")
