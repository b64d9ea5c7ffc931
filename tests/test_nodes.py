import pytest

from meas import nodes
from meas.waveform import MeasurementError

SECTION = """
.subckt sos vin vin_m v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss
xc1 v1 vss cap_cmim w=2.6e-6 l=2.6e-6
X7 v2 vss cap_cmim l=2.6u w=2.6u
xc2b v2 vss cap_cmim w=3u
+ l=3u
xck v1 kick_b cap_cmim w=1.23e-6 l=1.23e-6
.ends sos
"""


def test_units_of_each_node():
    found = nodes.units(SECTION)
    assert found == [("v1", pytest.approx(2.6), pytest.approx(2.6)), ("v2", pytest.approx(2.6), pytest.approx(2.6)),
                     ("v2", pytest.approx(3.0), pytest.approx(3.0))]


def test_units_leave_out_the_kick_capacitor():
    assert all(node in ("v1", "v2") for node, _, _ in nodes.units(SECTION))
    assert len(nodes.units(SECTION)) == 3


@pytest.mark.parametrize("text", ["", ".subckt sos a b\nxc1 v1 vss cap_cmim w=2u l=2u\n.ends sos\n",
                                  ".subckt sos a b\nxc1 v1 vss cap_cmim w=2u\nxc2 v2 vss cap_cmim w=2u l=2u\n.ends\n"])
def test_units_fail_without_both_nodes_or_sizes(text):
    with pytest.raises(MeasurementError):
        nodes.units(text)


@pytest.mark.parametrize("value, expected", [("3.57u", 3.57), ("3.57e-6", 3.57), ("2um", 2.0), ("'1.5u'", 1.5)])
def test_micrometres(value, expected):
    assert nodes.micrometres(value) == pytest.approx(expected)


def test_micrometres_garbled_fails():
    with pytest.raises(MeasurementError):
        nodes.micrometres("wide")


def test_figures_known():
    found = nodes.figures({"c_v1": 500.0, "c_v2": 505.0, "c_mim1": 100.0, "c_mim2": 303.0})
    assert found["node_mismatch_pct"] == pytest.approx(100 * 5 / 502.5)
    assert found["mim_share_v1"] == pytest.approx(0.2)
    assert found["mim_share_v2"] == pytest.approx(0.6)
    assert found["mim_share"] == pytest.approx(0.2)


def test_figures_worst_share_in_both_orders():
    one = nodes.figures({"c_v1": 500.0, "c_v2": 500.0, "c_mim1": 300.0, "c_mim2": 100.0})
    other = nodes.figures({"c_v1": 500.0, "c_v2": 500.0, "c_mim1": 100.0, "c_mim2": 300.0})
    assert one["mim_share"] == other["mim_share"] == pytest.approx(0.2)
    assert one["node_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("values", [{"c_v1": 500.0, "c_v2": 500.0, "c_mim1": 100.0},
                                    {"c_v1": -500.0, "c_v2": 500.0, "c_mim1": 100.0, "c_mim2": 100.0}])
def test_figures_missing_or_negative_fail(values):
    with pytest.raises(MeasurementError):
        nodes.figures(values)


def test_measure_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(MeasurementError):
        nodes.measure()
