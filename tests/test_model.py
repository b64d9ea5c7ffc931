import math
from pathlib import Path

import pytest

from meas import model
from meas.waveform import MeasurementError, Withheld

CASES = Path(__file__).parent / "cases"

def figures(**changes):
    found = {
        "ota": {"ota_vl_half_mv": 380.0, "ota_vl_mv": 400.0, "ota_vl_double_mv": 420.0, "ota_vl_3u_mv": 440.0},
        "sos_ring": {"f0_khz": 1000.0, "edge_alpha_half": 1.95, "edge_alpha": 1.96, "edge_alpha_double": 1.97},
        "kick": {"kick_ring_mv": 7.5},
        "model_edge": {"edge_alpha_search": 1.98},
        "model_alpha": {"alpha_pedestal": 1.0, "alpha_lsb": 0.02, "tail_ua": 1.0},
        "detector": {"det_notrip_mv": 16.0, "det_threshold_mv": 25.0, "det_trip30_us": 4.0, "det_release_us": 1.8},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        if value is None:
            del found[block][name]
        else:
            found[block][name] = value
    return found


def table(found, scale=1.0):
    return {name: value for name, value, _ in model.parameters(found, scale)}


# parameters from the block runs

def test_node_capacitance_from_f0_and_linear_range():
    # 1 uA / (2 pi 1 MHz 400 mV) = 397.9 fF, and half of it at twice f0
    assert table(figures())["node_ff"] == pytest.approx(397.887, rel=1e-4)
    assert table(figures(sos_ring__f0_khz=2000.0))["node_ff"] == pytest.approx(198.944, rel=1e-4)


def test_detector_threshold_and_integration():
    found = table(figures())
    assert found["threshold_mv"] == pytest.approx(20.0)
    assert found["integrate_us"] == pytest.approx(2.0)
    assert found["release_us"] == pytest.approx(1.8)


def test_edge_follows_the_scale():
    assert table(figures(), 0.5)["edge_alpha"] == pytest.approx(1.95)
    assert table(figures(), 1.0)["edge_alpha"] == pytest.approx(1.96)
    assert table(figures(), 2.0)["edge_alpha"] == pytest.approx(1.97)
    with pytest.raises(MeasurementError):
        model.parameters(figures(), 3.0)


def test_every_parameter_names_its_run():
    for name, value, source in model.parameters(figures()):
        assert source and math.isfinite(value), name


def test_swapped_detector_bracket_fails():
    with pytest.raises(MeasurementError):
        model.parameters(figures(detector__det_notrip_mv=25.0, detector__det_threshold_mv=16.0))


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="edge_alpha"):
        model.parameters(figures(sos_ring__edge_alpha=None))
    with pytest.raises(MeasurementError):
        model.parameters({})


def test_error_pct_both_orders():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(2.0, 2.2) == pytest.approx(9.0909, rel=1e-4)
    with pytest.raises(MeasurementError):
        model.error_pct(2.0, 0.0)


# the model itself

def tt_table():
    found = figures(ota__ota_vl_half_mv=415.8, ota__ota_vl_mv=435.65, ota__ota_vl_double_mv=461.73,
                    ota__ota_vl_3u_mv=481.8, sos_ring__f0_khz=969.6, sos_ring__edge_alpha=1.9626,
                    kick__kick_ring_mv=7.5634, detector__det_notrip_mv=20.0, detector__det_threshold_mv=25.0,
                    detector__det_trip30_us=3.5073, detector__det_release_us=1.8679)
    return model.parameters(found)


def test_time_step_is_small_enough(tmp_path):
    # halving the step of 5 ns must move the calibrated Q by well under 1%
    program = model.build(tmp_path)
    coarse = model.model_q(program, tt_table() + [("step_ns", 5.0, "test")], tmp_path)
    fine = model.model_q(program, tt_table() + [("step_ns", 2.5, "test")], tmp_path)
    assert coarse["code_model"] == fine["code_model"]
    assert abs(coarse["q_model"] / fine["q_model"] - 1) < 0.002


def test_q_follows_the_edge(tmp_path):
    # the trimmed Q is 1/(edge - alpha) in the linear model, near 2 at tt; an edge a code higher
    # finds a code one higher and keeps Q, so a lower pedestal must raise the code
    program = model.build(tmp_path)
    found = model.model_q(program, tt_table(), tmp_path)
    assert 1.8 < found["q_model"] < 2.2
    assert found["cal_err_model"] == 0
    lower = [(name, value - 0.04 if name == "alpha_pedestal" else value, source)
             for name, value, source in tt_table()]
    assert model.model_q(program, lower, tmp_path)["code_model"] == found["code_model"] + 2


def test_failed_search_withholds_q(tmp_path):
    # a detector threshold above the rails never trips: the search ends with cal_err and Q is withheld
    program = model.build(tmp_path)
    high = [(name, 2000.0 if name == "threshold_mv" else value, source) for name, value, source in tt_table()]
    with pytest.raises(Withheld) as failed:
        model.model_q(program, high, tmp_path)
    assert failed.value.found["cal_err_model"] == 1


def test_garbled_model_record_fails():
    from meas import cal
    with pytest.raises(MeasurementError):
        cal.figures(CASES / "model_unknown.txt", model.BEFORE_STEP, model.RESET_RELEASE, model.AFTER_STEP)
