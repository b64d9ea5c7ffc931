import numpy as np
import pytest

from meas import model_yield
from meas.waveform import MeasurementError

BASE = {"scale": 1.0, "tail_ua": 1.0, "alpha_pedestal": 1.0, "alpha_lsb": 0.02, "vl_half_mv": 415.0,
        "vl_mv": 435.0, "vl_double_mv": 461.0, "vl_triple_mv": 481.0, "node_ff": 377.0, "edge_alpha": 1.96, "search_edge": 1.98,
        "kick_mv": 7.5, "threshold_mv": 22.0, "integrate_us": 1.2, "release_us": 1.9}

SPREAD = {"edge": {0.5: 0.05, 1.0: 0.05, 2.0: 0.05}, "vl2_ratio": 0.01, "threshold_mv": 1.0, "kick_mv": 0.2,
          "alpha": np.array([[1e-4, 0.0], [0.0, 1e-8]]), "samples": {}}


def part(q, half, double, error=0):
    return {"code": 22, "cal_err": error, 1.0: q, 0.5: half, 2.0: double}


def test_share_holds_each_window():
    results = [part(2.0, 2.0, 2.0), part(1.69, 2.0, 2.0), part(2.3, 1.64, 2.36), part(None, None, None, 1)]
    assert model_yield.share(results, 1.0) == pytest.approx(0.5)
    assert model_yield.share(results, 0.5) == pytest.approx(0.5)
    assert model_yield.share(results, 2.0) == pytest.approx(0.5)


def test_summary_counts_a_failed_search_as_a_loss():
    results = [part(2.0, 2.0, 2.0), part(None, None, None, 1)]
    text = model_yield.summary(results, SPREAD, BASE, 1)
    assert "yield_q_pct = 50" in text
    assert "yield_all_pct = 50" in text
    assert "cal_err_parts = 1" in text


def test_draws_repeat_for_a_seed():
    first = model_yield.draws(BASE, SPREAD, 50, 1)
    again = model_yield.draws(BASE, SPREAD, 50, 1)
    other = model_yield.draws(BASE, SPREAD, 50, 2)
    assert [one["alpha_pedestal"] for one in first] == [one["alpha_pedestal"] for one in again]
    assert [one["alpha_pedestal"] for one in first] != [one["alpha_pedestal"] for one in other]


def test_draws_spread_as_given():
    sets = model_yield.draws(BASE, SPREAD, 4000, 3)
    assert np.std([one["alpha_pedestal"] for one in sets]) == pytest.approx(0.01, rel=0.05)
    assert np.std([one["threshold_mv"] for one in sets]) == pytest.approx(1.0, rel=0.05)
    assert np.mean([one["kick_mv"] for one in sets]) == pytest.approx(7.5, abs=0.02)
    edges = []
    for one in sets:
        values = {name: value for name, value, _ in model_yield.plusargs(one, SPREAD, {0.5: 1.95, 1.0: 1.96, 2.0: 1.97}, 2.0)}
        assert values["scale"] == 2.0
        edges.append(values["edge_alpha"])
    assert np.mean(edges) == pytest.approx(1.97, abs=0.005)
    assert np.std(edges) == pytest.approx(0.05, rel=0.05)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_yield.nominal(tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        model_yield.samples(tmp_path, "sos_ring", ["edge_alpha"])
    with pytest.raises(MeasurementError):
        model_yield.alpha_samples(tmp_path)


def test_garbled_sample_fails(tmp_path):
    for k in range(1, 7):
        run = tmp_path / "ota" / "spec" / "ota" / f"tt_sample_{k}" / "run.log"
        run.parent.mkdir(parents=True)
        run.write_text("ota_vl_mv = 435.6\n" if k != 4 else "ota_vl_mv = nan mV\n")
    with pytest.raises(MeasurementError, match="tt_sample_4"):
        model_yield.samples(tmp_path, "ota", ["ota_vl_mv"])
