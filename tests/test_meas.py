import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import phase_margin, quiet, ringdown, settle, thd, whole
from meas.waveform import MeasurementError, load

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def uneven_time(stop, count=4000, seed=7):
    """ngspice's time steps are uneven, so the known answers are sampled unevenly too."""
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([np.linspace(0, stop, count), rng.uniform(0, stop, count // 4)]))


def ring(time, q, f0=1e6, amplitude=0.04, offset=0.6, delay=0.0):
    omega_0 = 2 * math.pi * f0
    sigma = omega_0 / (2 * q)
    omega_d = math.sqrt(omega_0**2 - sigma**2)
    t = np.maximum(time - delay, 0)
    return offset + amplitude * np.exp(-sigma * t) * np.sin(omega_d * t)


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


# ring-down Q and f0

@pytest.mark.parametrize("q", [1.7, 2.0, 2.3, 4.0])
def test_ringdown_known_q(q):
    time = uneven_time(40e-6)
    found_q, found_f0 = ringdown.ringdown(time, ring(time, q, amplitude=0.2))
    assert found_q == pytest.approx(q, rel=0.01)
    assert found_f0 == pytest.approx(1e6, rel=0.01)


def test_ringdown_about_settled_mean_with_offset():
    # a 2 mV baseline would read as Q near 8 if peaks were taken about zero
    time = uneven_time(30e-6)
    value = ring(time, 2.0, offset=0.002, amplitude=0.04, delay=2e-6)
    assert ringdown.ringdown(time, value)[0] == pytest.approx(2.0, rel=0.02)
    assert ringdown.ringdown(time, value - 0.002, mean=0.0)[0] == pytest.approx(2.0, rel=0.02)
    with pytest.raises(MeasurementError):
        ringdown.ringdown(time, value, mean=0.0)


def test_ringdown_f0_scales():
    time = uneven_time(80e-6)
    assert ringdown.ringdown(time, ring(time, 2.0, f0=0.5e6, amplitude=0.2))[1] == pytest.approx(0.5e6, rel=0.01)


def test_ringdown_sign_of_the_step():
    time = uneven_time(40e-6)
    rising = ringdown.ringdown(time, ring(time, 2.0, amplitude=0.2))
    falling = ringdown.ringdown(time, ring(time, 2.0, amplitude=-0.2))
    assert rising[0] == pytest.approx(falling[0], rel=0.01)


def test_ringdown_growing_ring_fails():
    time = uneven_time(20e-6)
    with pytest.raises(MeasurementError):
        ringdown.ringdown(time, ring(time, -8.0, amplitude=0.005))


def test_ringdown_too_small_fails():
    time = uneven_time(40e-6)
    with pytest.raises(MeasurementError):
        ringdown.ringdown(time, ring(time, 2.0, amplitude=0.002))


@pytest.mark.parametrize("q", [1.0, 1.3])
def test_ringdown_low_q_from_one_decrement(q):
    # a 30 mV ring at Q 1 leaves one peak above 1 mV after the largest, so the largest counts
    time = uneven_time(30e-6)
    found_q, found_f0 = ringdown.ringdown(time, ring(time, q, amplitude=0.03, delay=2e-6), start=1e-6)
    assert found_q == pytest.approx(q, rel=0.02)
    assert found_f0 == pytest.approx(1e6, rel=0.02)


def test_ringdown_single_peak_fails():
    time = uneven_time(30e-6)
    with pytest.raises(MeasurementError):
        ringdown.ringdown(time, ring(time, 0.7, amplitude=0.01, delay=2e-6), start=1e-6)


def test_ringdown_command(tmp_path):
    time = uneven_time(40e-6)
    path = write(tmp_path / "ring.txt", time, ring(time, 2.0, amplitude=0.2))
    done = subprocess.run([sys.executable, "-m", "meas.ringdown", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["q"]) == pytest.approx(2.0, rel=0.01)
    assert float(figures["f0_khz"]) == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("name", ["garbled_ring.txt", "short_ring.txt", "backwards_ring.txt", "absent.txt"])
def test_ringdown_bad_input_fails(name):
    done = subprocess.run([sys.executable, "-m", "meas.ringdown", str(CASES / name)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "q =" not in done.stdout


# quiet time

def test_quiet_time_known():
    # 20 mV ring at Q = 2 falls below 1 mV after ln(20)/sigma from its start
    time = uneven_time(60e-6)
    value = ring(time, 2.0, amplitude=0.02, offset=0.003, delay=5e-6)
    seconds = quiet.quiet_time(time, value, start=1e-6)
    sigma = 2 * math.pi * 1e6 / 4
    assert 4e-6 + 0.6 * math.log(20) / sigma < seconds < 4e-6 + math.log(20) / sigma


def test_quiet_time_counts_from_start():
    time = uneven_time(60e-6)
    value = ring(time, 2.0, amplitude=0.02, delay=5e-6)
    assert quiet.quiet_time(time, value, 1e-6) - quiet.quiet_time(time, value, 3e-6) == pytest.approx(2e-6, abs=1e-9)


def test_quiet_time_never_quiet_fails():
    time = uneven_time(20e-6)
    with pytest.raises(MeasurementError):
        quiet.quiet_time(time, ring(time, 40.0, amplitude=0.05), 0.0)


# envelope settling

def test_settle_known():
    # envelope 1 - exp(-t/tau) enters 1 dB (0.891) at tau ln(1/0.109)
    time = uneven_time(40e-6, 20000)
    tau = 2e-6
    value = 0.6 + 0.005 * (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * 1e6 * time)
    seconds = settle.settle_time(time, value, 1e6, 0.0)
    assert seconds == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.1e-6)


def test_settle_overshoot_counts():
    time = uneven_time(40e-6, 20000)
    envelope = np.where(time < 8e-6, 2.0, 1.0)
    value = 0.005 * envelope * np.sin(2 * math.pi * 1e6 * time)
    assert settle.settle_time(time, value, 1e6, 0.0) == pytest.approx(8e-6, abs=1.1e-6)


def test_settle_still_moving_fails():
    time = uneven_time(20e-6, 20000)
    value = 0.005 * time / 20e-6 * np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasurementError):
        settle.settle_time(time, value, 1e6, 0.0)


# phase margin

def loop(frequency, dc_gain, poles):
    s = 2j * math.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def test_phase_margin_single_pole():
    frequency = np.logspace(3, 9, 600)
    margin, unity = phase_margin.phase_margin(frequency, loop(frequency, 1000, [1e3]))
    assert margin == pytest.approx(90.06, abs=0.3)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles():
    # with poles at 1 kHz and p, the crossing x = f/p solves x^2 (1 + x^2) = (1 MHz / p)^2
    frequency = np.logspace(3, 9, 2000)
    pole = 0.786e6
    x = math.sqrt((math.sqrt(1 + 4 * (1e6 / pole) ** 2) - 1) / 2)
    margin, unity = phase_margin.phase_margin(frequency, loop(frequency, 1000, [1e3, pole]))
    assert unity == pytest.approx(x * pole, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(x * pole / 1e3) + math.atan(x)), abs=0.3)


def test_phase_margin_return_ratio_sign(tmp_path):
    frequency = np.logspace(3, 9, 600)
    gain = loop(frequency, 1000, [1e3, 20e6])
    plain = write(tmp_path / "plain.txt", frequency, gain.real, gain.imag)
    negated = write(tmp_path / "negated.txt", frequency, -gain.real, -gain.imag)
    assert phase_margin.from_file(plain)[0] == pytest.approx(phase_margin.from_file(negated, negate=True)[0])
    assert phase_margin.from_file(negated)[0] != pytest.approx(phase_margin.from_file(plain)[0], abs=10)


def test_phase_margin_worst_of_two_files_either_order(tmp_path):
    frequency = np.logspace(3, 9, 600)
    good, poor = loop(frequency, 1000, [1e3, 100e6]), loop(frequency, 1000, [1e3, 1e6])
    files = [write(tmp_path / "good.txt", frequency, good.real, good.imag), write(tmp_path / "poor.txt", frequency, poor.real, poor.imag)]
    worst = phase_margin.from_file(files[1])[0]
    for order in (files, files[::-1]):
        done = subprocess.run([sys.executable, "-m", "meas.phase_margin", *map(str, order), "--name", "fi_pm_deg"],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0
        assert float(done.stdout.split("fi_pm_deg = ")[1].split()[0]) == pytest.approx(worst, abs=1e-3)


def test_phase_margin_worst_crossing_either_order():
    frequency = np.logspace(3, 9, 3000)
    # a notch-like bump makes two crossings; the worse must be reported whichever comes first
    base = loop(frequency, 1000, [1e3, 30e6])
    bump = 1 + 0.9 * np.exp(-((np.log10(frequency) - 5.6) / 0.15) ** 2)
    gain = base * bump
    margin, _ = phase_margin.phase_margin(frequency, gain)
    values = []
    magnitude = np.abs(gain)
    for k in np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1)):
        values.append(180 + np.degrees(np.unwrap(np.angle(gain)))[k])
    assert margin == pytest.approx(min(values), abs=0.5)


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(3, 9, 600)
    with pytest.raises(MeasurementError):
        phase_margin.phase_margin(frequency, loop(frequency, 0.5, [1e3]))


def test_phase_margin_bad_file_fails():
    with pytest.raises(MeasurementError):
        phase_margin.from_file(CASES / "one_column_loop.txt")


# THD

def test_thd_known():
    time = uneven_time(20e-6, 40000)
    value = 0.6 + 0.1 * np.sin(2 * math.pi * 1e6 * time) + 0.002 * np.sin(2 * math.pi * 3e6 * time + 0.3)
    assert thd.thd(time, value, 1e6) == pytest.approx(2.0, rel=0.02)


def test_thd_two_harmonics():
    time = uneven_time(20e-6, 40000)
    value = 0.1 * np.sin(2 * math.pi * 1e6 * time) + 0.003 * np.sin(4e6 * math.pi * time) + 0.004 * np.sin(6e6 * math.pi * time)
    assert thd.thd(time, value, 1e6) == pytest.approx(5.0, rel=0.02)


def test_thd_pure_tone_is_small():
    time = uneven_time(20e-6, 40000)
    assert thd.thd(time, np.sin(2 * math.pi * 1e6 * time), 1e6) < 0.05


def test_thd_short_record_fails():
    time = uneven_time(2e-6, 4000)
    with pytest.raises(MeasurementError):
        thd.thd(time, np.sin(2 * math.pi * 1e6 * time), 1e6)


def test_load_rejects_garbled():
    with pytest.raises(MeasurementError):
        load(CASES / "garbled_ring.txt")


# calibration and wake records

def cal_record(tmp_path, done_at=274e-6, error=0.0):
    time = uneven_time(380e-6, 60000)
    bp = 0.003 + np.where(time < 40e-6, ring(time, 1.9, amplitude=0.03, offset=0, delay=5e-6), 0)
    bp += np.where((time > 274e-6) & (time < 340e-6), ring(time, 2.1, amplitude=0.008, offset=0, delay=274e-6), 0)
    bp += np.where(time > 340e-6, ring(time, 2.1, amplitude=-0.03, offset=0, delay=340e-6), 0)
    done = np.where(time > done_at, 1.2, 0.0)
    code = np.full_like(time, 15.0)
    return write(tmp_path / "cal.txt", time, bp, done, code, np.where(time > done_at, error, 0.0))


def run_cal(path):
    return subprocess.run([sys.executable, "-m", "meas.cal", str(path), "--before-step", "5e-6", "--reset-release", "40e-6",
                           "--after-step", "340e-6"], cwd=ROOT, capture_output=True, text=True)


def test_cal_figures_known(tmp_path):
    found = __import__("meas.cal", fromlist=["figures"]).figures(cal_record(tmp_path), 5e-6, 40e-6, 340e-6)
    assert found["q_before"] == pytest.approx(1.9, rel=0.02)
    assert found["q_after"] == pytest.approx(2.1, rel=0.02)
    assert found["f0_khz"] == pytest.approx(1000, rel=0.01)
    sigma = 2 * math.pi * 1e6 / 4.2
    assert 0.5 * math.log(8) / sigma < found["quiet_us"] * 1e-6 < math.log(8) / sigma + 1e-7


def test_cal_command_prints_q_after(tmp_path):
    done = run_cal(cal_record(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["q_after"]) == pytest.approx(2.1, rel=0.02)


def test_cal_low_q_part_prints_both(tmp_path):
    # untrimmed Q 1.6 with two peaks above 1 mV after the largest, trimmed Q 2.0 (tests/cases/low_q_cal.py)
    done = subprocess.run([sys.executable, "-m", "meas.cal", str(CASES / "low_q_cal.txt"), "--before-step", "1e-6",
                           "--reset-release", "12e-6", "--after-step", "20e-6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["q_before"]) == pytest.approx(1.6, rel=0.02)
    assert float(printed["q_after"]) == pytest.approx(2.0, rel=0.02)


def test_cal_failed_q_before_keeps_q_after(tmp_path):
    time = uneven_time(380e-6, 60000)
    bp = 0.003 + np.where(time > 340e-6, ring(time, 2.1, amplitude=-0.03, offset=0, delay=340e-6), 0)
    done = run_cal(write(tmp_path / "cal.txt", time, bp, np.where(time > 274e-6, 1.2, 0.0), np.full_like(time, 15.0),
                         np.zeros_like(time)))
    assert done.returncode == 0, done.stderr
    assert "q_before =" not in done.stdout
    assert "q_before not measured" in done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["q_after"]) == pytest.approx(2.1, rel=0.02)


def test_cal_without_done_fails(tmp_path):
    time = uneven_time(380e-6, 60000)
    bp = ring(time, 2.0, amplitude=0.03, offset=0, delay=5e-6)
    zero = np.zeros_like(time)
    done = run_cal(write(tmp_path / "cal.txt", time, bp, zero, zero, zero))
    assert done.returncode != 0
    assert "q_after" not in done.stdout


def test_cal_error_withholds_q_after(tmp_path):
    # a search that never trips keeps the reset code, whose Q may well lie inside the limits
    done = run_cal(cal_record(tmp_path, error=1.2))
    assert done.returncode != 0
    assert "q_after" not in done.stdout
    assert "q_before = " in done.stdout
    assert "cal_err is high" in done.stderr


def test_cal_missing_error_column_fails(tmp_path):
    time = uneven_time(380e-6, 60000)
    done = run_cal(write(tmp_path / "cal.txt", time, ring(time, 2.0), np.full_like(time, 1.2), np.zeros_like(time)))
    assert done.returncode != 0
    assert "q_after" not in done.stdout


def wake_record(tmp_path, done=1.2, error=0.0, error_from=0.0, wake_steps=(0.02, 0.01), wake_taus=(1e-6, 0.5e-6)):
    time = uneven_time(425e-6, 100000)
    envelope = np.where(time < 300e-6, 0.0, 1 - np.exp(-(time - 300e-6) / 1.5e-6))
    bp = np.where(time < 340e-6, 0.01 * envelope * np.sin(2 * math.pi * 1e6 * time), 0)
    bp += np.where((time > 360e-6) & (time < 384e-6), ring(time, 1.8, f0=0.5e6, amplitude=0.03, offset=0, delay=360e-6), 0)
    bp += np.where(time > 405e-6, ring(time, 2.2, f0=2e6, amplitude=0.03, offset=0, delay=405e-6), 0)
    # drift of 200 mV over the first sleep, and a decaying step at each later wake
    asleep = ((time > 250e-6) & (time < 300e-6)) | ((time > 340e-6) & (time < 350e-6)) | ((time > 385e-6) & (time < 395e-6))
    bp += np.where((time > 250e-6) & (time < 300e-6), 0.2 * (time - 250e-6) / 50e-6, 0)
    for wake, stop, step, tau in zip((350e-6, 395e-6), (360e-6, 405e-6), wake_steps, wake_taus):
        bp += np.where((time >= wake) & (time < stop), step * np.exp(-np.maximum(time - wake, 0) / tau), 0)
    done_column = np.where(time > 250e-6, done, 0.0)
    error_column = np.where(time > error_from, error, 0.0)
    return write(tmp_path / "wake.txt", time, bp, done_column, error_column, np.where(asleep, 1.2, 0.0))


def wake_figures(path):
    return __import__("meas.wake", fromlist=["figures"]).figures(path, 300e-6, 340e-6, 360e-6, 384e-6, 405e-6,
                                                                 350e-6, 395e-6)


def test_wake_figures_known(tmp_path):
    found = wake_figures(wake_record(tmp_path))
    assert found["q_half_it"] == pytest.approx(1.8, rel=0.02)
    assert found["q_double_it"] == pytest.approx(2.2, rel=0.02)
    assert found["f0_half_khz"] == pytest.approx(500, rel=0.01)
    assert found["f0_double_khz"] == pytest.approx(2000, rel=0.01)
    assert found["gain_settle_us"] == pytest.approx(1.5 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.1)
    assert found["sleep_drift_mv"] == pytest.approx(200, rel=0.02)


@pytest.mark.parametrize("steps, taus", [((0.02, 0.01), (1e-6, 0.5e-6)), ((0.01, 0.02), (0.5e-6, 1e-6))])
def test_wake_transients_worst_of_both_wakes(tmp_path, steps, taus):
    found = wake_figures(wake_record(tmp_path, wake_steps=steps, wake_taus=taus))
    assert found["wake_step_mv"] == pytest.approx(20, rel=0.02)
    assert found["wake_quiet_us"] == pytest.approx(math.log(20), rel=0.03)


def test_wake_without_a_sleep_fails(tmp_path):
    time, bp, done, error, _ = load(wake_record(tmp_path), 5)
    path = write(tmp_path / "awake.txt", time, bp, done, error, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        wake_figures(path)


@pytest.mark.parametrize("done, error, error_from", [(0.0, 0.0, 0.0), (1.2, 1.2, 0.0), (1.2, 1.2, 390e-6)])
def test_wake_withholds_q_without_a_good_search(tmp_path, done, error, error_from):
    # err set before the second measurement only must withhold both figures as well
    from meas.waveform import Withheld
    with pytest.raises(Withheld) as withheld:
        wake_figures(wake_record(tmp_path, done, error, error_from))
    assert "q_half_it" not in withheld.value.found and "q_double_it" not in withheld.value.found
    assert "gain_settle_us" in withheld.value.found


# growth decision of the trim search

def test_grows_known_both_ways():
    from meas.trim import grows
    time = uneven_time(40e-6, 20000)
    kicked = time - 5e-6
    growing = np.where(kicked > 0, 0.008 * np.exp(kicked * 2e4) * np.sin(2 * math.pi * 1e6 * kicked), 0)
    decaying = np.where(kicked > 0, 0.008 * np.exp(-kicked * 2e4) * np.sin(2 * math.pi * 1e6 * kicked), 0)
    assert grows(time, 0.6 + growing, 5e-6)
    assert not grows(time, 0.6 + decaying, 5e-6)


def test_grows_refuses_a_record_short_of_the_late_window():
    from meas.trim import grows
    time = uneven_time(34e-6, 20000)
    with pytest.raises(MeasurementError, match="late window"):
        grows(time, 0.6 + 0.008 * np.sin(2 * math.pi * 1e6 * time), 5e-6)


def test_trim_outside_signoff_fails():
    done = subprocess.run([sys.executable, "-m", "meas.trim", "thd"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "thd_pct" not in done.stdout


def test_load_keeps_the_later_of_repeated_times(tmp_path):
    time = np.repeat(np.linspace(0, 1e-6, 10), 2)
    value = np.arange(20.0)
    data = load(write(tmp_path / "repeated.txt", time, value))
    assert list(data[0]) == list(np.linspace(0, 1e-6, 10))
    assert list(data[1]) == list(value[1::2])


# the retained-code bench's headers at the ends of the range

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vddd=1.2
"""


def test_moved_header_replaces_temperature_and_supplies(tmp_path):
    from meas.trim import moved
    corner = tmp_path / "header.spice"
    corner.write_text(HEADER)
    text = Path(moved(corner, tmp_path, "hot", 85, 1.32)).read_text()
    assert ".temp 85\n" in text and ".temp 27" not in text
    assert ".param vdd=1.32\n" in text and ".param vddd=1.32\n" in text
    assert "mos_tt" in text and "seed=1" in text


@pytest.mark.parametrize("drop", [".temp 27\n", ".param vddd=1.2\n"])
def test_moved_header_without_a_line_fails(tmp_path, drop):
    from meas.trim import moved
    corner = tmp_path / "header.spice"
    corner.write_text(HEADER.replace(drop, ""))
    with pytest.raises(MeasurementError):
        moved(corner, tmp_path, "cold", -20, 1.08)


# whole-circuit decks as command benches

def deck_files(tmp_path, deck_text, header_text=".lib models.lib mos_tt\n.temp 27\n.param vdd=1.08\n.param vddd=1.08\n"):
    benches = tmp_path / "benches"
    benches.mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.spice").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    deck = benches / "bench.sp"
    deck.write_text(deck_text)
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return deck, header, netlist


GOOD_DECK = """title of the bench
.include ../build/xschem/cell.spice
.include ../spice/block.spice
.param vddd=1.2
.model qtrim d_cosim simulation="$ROOT/build/cosim/qtrim_cosim.so"
vdd vdd 0 {vdd}
.end
"""


def test_whole_compose(tmp_path, monkeypatch):
    monkeypatch.setattr(whole, "kit_cells", lambda: tmp_path / "cells.spice")
    deck, header, netlist = deck_files(tmp_path, GOOD_DECK)
    lines = whole.compose(deck, header, netlist, root=tmp_path).splitlines()
    assert lines[0] == "title of the bench"
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    assert not any("build/xschem" in line for line in lines)
    assert "r1 a b 1k" in lines
    assert f'.model qtrim d_cosim simulation="{tmp_path}/build/cosim/qtrim_cosim.so"' in lines
    # the corner's supply comes after the deck's own default, so it stands
    assert lines.index(".param vddd=1.08") > lines.index(".param vddd=1.2")
    assert lines[-1] == ".end"


@pytest.mark.parametrize("deck_text, header_text", [
    (GOOD_DECK.replace("title of the bench\n", ""), None),
    (GOOD_DECK.replace(".end\n", ""), None),
    (GOOD_DECK.replace("block.spice", "missing.spice"), None),
    (GOOD_DECK, ".lib models.lib mos_tt\n.temp 27\n"),
])
def test_whole_compose_fails(tmp_path, monkeypatch, deck_text, header_text):
    monkeypatch.setattr(whole, "kit_cells", lambda: tmp_path / "cells.spice")
    arguments = (deck_text,) if header_text is None else (deck_text, header_text)
    deck, header, netlist = deck_files(tmp_path, *arguments)
    with pytest.raises(MeasurementError):
        whole.compose(deck, header, netlist, root=tmp_path)
    with pytest.raises(MeasurementError):
        whole.compose(deck, tmp_path / "nothing.spice", netlist, root=tmp_path)


def test_whole_printed():
    text = "cal_time_us = 2.3605e+02\ncode = 22\ndone_at             =  2.660462e-04\n" \
           "current      =  -1.0e-05 from=  2.86e-04 to=  3.18e-04\ncode = 23\nnote: code = unknown\n"
    assert whole.printed(text) == {"cal_time_us": 236.05, "code": 23.0, "done_at": 2.660462e-04}


def test_whole_compose_takes_a_drawn_block_from_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(whole, "kit_cells", lambda: tmp_path / "cells.spice")
    deck, header, netlist = deck_files(tmp_path, GOOD_DECK)
    netlist.write_text("* cells\n.subckt BLOCK a b\nrw1 a b 2k\n.ends block\n")
    lines = whole.compose(deck, header, netlist, root=tmp_path).splitlines()
    assert "r1 a b 1k" not in lines
    assert "* spice/block.spice comes from the cells' netlist" in lines


def test_whole_compose_keeps_a_file_the_netlist_covers_only_in_part(tmp_path, monkeypatch):
    monkeypatch.setattr(whole, "kit_cells", lambda: tmp_path / "cells.spice")
    deck, header, netlist = deck_files(tmp_path, GOOD_DECK)
    (tmp_path / "spice" / "block.spice").write_text(
        ".subckt block a b\nr1 a b 1k\n.ends block\n.subckt top a\nx1 a 0 block\n.ends top\n")
    netlist.write_text("* cells\n.subckt block a b\nrw1 a b 2k\n.ends block\n")
    lines = whole.compose(deck, header, netlist, root=tmp_path).splitlines()
    assert "r1 a b 1k" in lines and "x1 a 0 block" in lines


def test_trim_section_from_the_netlist_when_drawn(tmp_path):
    from meas import trim
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt wlr_ota inp inn out tail pd en vdd vss\n.ends\n")
    assert trim.section(netlist).startswith(".include") and trim.section(netlist).endswith('spice/sos.spice"')
    netlist.write_text("* cells\n.subckt sos vin v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss\n.ends sos\n")
    assert not trim.section(netlist).startswith(".include")
    with pytest.raises(MeasurementError):
        trim.section(tmp_path / "nothing.spice")
