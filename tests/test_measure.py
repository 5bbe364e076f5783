import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sisal import loop_report, measure
from sisal.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
F_REF = 250e6
PERIOD = 1 / F_REF
N = 24
VDD = 0.7
CM = 0.35
PS = 1e-12


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def reference(time, phase=0.0):
    return CM + 0.3 * np.sin(2 * np.pi * F_REF * time + phase)


def gate_falling_at(time, falls, high=500 * PS, edge=20 * PS):
    """Gate pulses, each falling through VDD/2 exactly at one of the given times."""
    corners_t, corners_v = [], []
    for fall in falls:
        corners_t += [fall - high - edge / 2, fall - high + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v, left=0.0, right=0.0)


def clock(time, beta=0.0, lower=0.0, upper=0.0):
    """Limited output clock at N·F_REF with phase modulation and added sideband tones."""
    carrier = 2 * np.pi * N * F_REF * time
    offset = 2 * np.pi * F_REF * time
    phase = carrier + beta * np.sin(offset)
    wave = CM + CM * np.tanh(np.sin(phase) / 0.3)
    return wave + lower * np.sin(carrier - offset) + upper * np.sin(carrier + offset)


# Crossings

def test_crossings_of_a_sine_on_an_uneven_grid():
    time = uneven_grid(20e-9, 7 * PS)
    ref = reference(time)
    rising = measure.crossing_times(time, ref, CM, "rising")
    falling = measure.crossing_times(time, ref, CM, "falling")
    assert rising == pytest.approx(np.arange(1, 5) * PERIOD, abs=0.02 * PS)
    assert falling == pytest.approx((np.arange(5) + 0.5) * PERIOD, abs=0.02 * PS)


def test_crossings_of_a_ramp_away_from_its_midpoint():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing_times(time, values, 0.25, "rising") == pytest.approx([0.25, 2.25])
    assert measure.crossing_times(time, values, 0.25, "falling") == pytest.approx([1.75, 3.75])


def test_crossings_accept_a_repeated_time_point():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.crossing_times(time, values, 0.5, "rising") == pytest.approx([1.0])
    assert measure.crossing_times(time, values, 0.5, "falling") == pytest.approx([2.5])


def test_hysteresis_skips_a_glitch_at_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([-1.0, -0.1, 0.1, -0.05, 0.2, 1.0, -1.0])
    plain = measure.crossing_times(time, values, 0.0, "rising")
    banded = measure.crossing_times(time, values, 0.0, "rising", hysteresis=0.5)
    assert plain == pytest.approx([1.5, 3 + 0.05 / 0.25])
    assert banded == pytest.approx([3 + 0.05 / 0.25])


@pytest.mark.parametrize("time, values", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0, 2.0], ["0", "x", "1"]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_refuse_a_bad_waveform(time, values):
    with pytest.raises(MeasurementError):
        measure.crossing_times(time, values, 0.5)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasurementError):
        measure.crossing_times([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# Phase error

def test_phase_error_sign_edge_and_wrap():
    offsets = np.array([30, -50, 12, 0, -7, 0.6 * PERIOD / PS]) * PS
    falls = (np.arange(offsets.size) + 1) * PERIOD + offsets
    time = uneven_grid((offsets.size + 1.5) * PERIOD, 3 * PS)
    instants, errors = measure.phase_errors(
        time, reference(time), gate_falling_at(time, falls), PERIOD, CM, VDD / 2)
    expected = offsets.copy()
    expected[-1] -= PERIOD
    assert instants == pytest.approx(falls, abs=0.01 * PS)
    assert errors == pytest.approx(expected, abs=0.05 * PS)


def test_phase_error_reaches_an_instant_past_the_last_crossing():
    offsets = np.array([3, -2, 4, 5]) * PS
    falls = (np.arange(offsets.size) + 1) * PERIOD + offsets
    # the record ends 2 ns after the last fall, before REF's next crossing
    time = uneven_grid(falls[-1] + 2e-9, 3 * PS)
    gate = gate_falling_at(time, falls)
    instants, _ = measure.phase_errors(time, reference(time), gate, PERIOD, CM, VDD / 2)
    assert instants == pytest.approx(falls[:-1], abs=0.01 * PS)
    instants, errors = measure.phase_errors(time, reference(time), gate, PERIOD, CM, VDD / 2, reach=PERIOD / 2)
    assert instants == pytest.approx(falls, abs=0.01 * PS)
    assert errors == pytest.approx(offsets, abs=0.05 * PS)
    with pytest.raises(MeasurementError, match="reach"):
        measure.phase_errors(time, reference(time), gate, PERIOD, CM, VDD / 2, reach=PERIOD)


def test_phase_error_ignores_a_kick_on_ref_at_the_crossing():
    offsets = np.array([4, -3, 6, -5, 2]) * PS
    falls = (np.arange(offsets.size) + 1) * PERIOD + offsets
    time = uneven_grid((offsets.size + 1.5) * PERIOD, 2 * PS)
    ref = reference(time)
    for fall in falls:
        # 3 mV down for 8 ps as the gate falls, which alone would move a bare crossing by 6 ps
        ref -= 0.003 * ((time > fall - 4 * PS) & (time < fall + 4 * PS))
    _, errors = measure.phase_errors(time, ref, gate_falling_at(time, falls), PERIOD, CM, VDD / 2)
    assert errors == pytest.approx(offsets, abs=0.3 * PS)


def test_phase_error_refuses_a_gate_that_never_falls():
    time = uneven_grid(10 * PERIOD, 5 * PS)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, reference(time), np.full(time.size, VDD), PERIOD, CM, VDD / 2)


def test_phase_error_refuses_a_reference_of_another_period():
    time = uneven_grid(10 * PERIOD, 5 * PS)
    gate = gate_falling_at(time, np.arange(1, 9) * PERIOD)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, reference(time), gate, PERIOD / 2, CM, VDD / 2)


def test_lock_takes_only_the_last_sixteen_cycles():
    tail = np.array([1.0, -2.0] + [0.5] * 14) * PS
    errors = np.concatenate(([100 * PS, -80 * PS], tail))
    assert measure.lock_ps(errors) == pytest.approx(3.0)
    assert measure.lock_ps(np.concatenate((errors[:2], tail[::-1]))) == pytest.approx(3.0)
    assert measure.mean_ps(errors) == pytest.approx((1.0 - 2.0 + 14 * 0.5) / 16)


@pytest.mark.parametrize("errors", [[1e-12] * 15, [], None, [1e-12] * 15 + [float("nan")]])
def test_lock_refuses_a_short_or_bad_sequence(errors):
    with pytest.raises(MeasurementError):
        measure.lock_ps(errors)


# Power

def test_power_over_the_last_whole_cycles():
    time = uneven_grid(30 * PERIOD, 5 * PS)
    current = -3e-3 + 1e-3 * np.sin(2 * np.pi * N * F_REF * time)
    current[time < 10 * PERIOD] = -20e-3
    assert measure.power_mw(time, current, VDD, F_REF) == pytest.approx(2.1, rel=1e-3)


def test_power_refuses_a_supply_that_takes_in_current():
    time = uneven_grid(30 * PERIOD, 5 * PS)
    with pytest.raises(MeasurementError):
        measure.power_mw(time, np.full(time.size, 3e-3), VDD, F_REF)


@pytest.mark.parametrize("stop, vdd, f_ref", [
    (15 * PERIOD, VDD, F_REF),
    (30 * PERIOD, 0.0, F_REF),
    (30 * PERIOD, VDD, float("nan")),
    (30 * PERIOD, "garbled", F_REF),
])
def test_power_refuses_a_short_record_or_bad_parameter(stop, vdd, f_ref):
    time = uneven_grid(stop, 5 * PS)
    with pytest.raises(MeasurementError):
        measure.power_mw(time, np.full(time.size, -3e-3), vdd, f_ref)


# Spur

def test_spur_of_a_known_phase_modulation():
    time = uneven_grid(20 * PERIOD, 1.5 * PS)
    assert measure.spur_dbc(time, clock(time, beta=0.02), F_REF, N) == pytest.approx(-40.0, abs=0.3)
    assert measure.spur_dbc(time, clock(time, beta=0.04), F_REF, N) == pytest.approx(-34.0, abs=0.3)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.001), (0.001, 0.01)])
def test_spur_takes_the_larger_sideband_on_either_side(lower, upper):
    time = uneven_grid(20 * PERIOD, 1.5 * PS)
    wave = CM * np.sin(2 * np.pi * N * F_REF * time)
    offset = 2 * np.pi * F_REF * time
    wave += CM * (lower * np.sin(2 * np.pi * N * F_REF * time - offset)
                  + upper * np.sin(2 * np.pi * N * F_REF * time + offset))
    assert measure.spur_dbc(time, wave, F_REF, N) == pytest.approx(-40.0, abs=0.1)


def test_spur_refuses_a_clock_off_the_carrier():
    time = uneven_grid(20 * PERIOD, 1.5 * PS)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, clock(time), F_REF, N // 2)


@pytest.mark.parametrize("stop, n", [(15 * PERIOD, N), (20 * PERIOD, 0), (20 * PERIOD, 24.5)])
def test_spur_refuses_a_short_record_or_bad_ratio(stop, n):
    time = uneven_grid(stop, 1.5 * PS)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, clock(time), F_REF, n)


# Loop report

def write_run(folder, offsets, step_cycle, params=None):
    """A run folder whose gate falls offsets[k] after REF's crossing k + 1."""
    falls = (np.arange(len(offsets)) + 1) * PERIOD + np.asarray(offsets)
    time = uneven_grid((len(offsets) + 1.2) * PERIOD, 2 * PS)
    current = -4e-3 + 1e-3 * np.sin(2 * np.pi * N * F_REF * time)
    columns = [time, reference(time), gate_falling_at(time, falls), clock(time, beta=0.02), current]
    with open(folder / "loop.dat", "w") as handle:
        handle.write(" time            v(ref)          v(xdut.track)   v(clkout)       i(vdd)         \n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")

    params = params or {"vdd": VDD, "f_ref": F_REF, "n": N, "ref_cm": CM,
                        "t_step": (step_cycle + 0.5) * PERIOD}
    (folder / "loop.params").write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    return falls


def run_report(folder):
    return subprocess.run(
        [sys.executable, "-m", "sisal.loop_report"], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_report_figures_of_a_settling_run(tmp_path):
    offsets = 110 * np.exp(-np.arange(24) / 4.0) * PS
    offsets[:4] = 2 * PS
    offsets[-16:] += np.resize([1.5, -1.0], 16) * PS
    write_run(tmp_path, offsets, step_cycle=4)

    result = run_report(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    tail = offsets[-16:] / PS
    assert float(figures["lock_ps"]) == pytest.approx(np.ptp(tail), abs=0.05)
    assert float(figures["phase_error_mean_ps"]) == pytest.approx(np.mean(tail), abs=0.05)
    assert float(figures["power_mw"]) == pytest.approx(2.8, rel=2e-3)
    assert float(figures["spur_dbc"]) == pytest.approx(-40.0, abs=0.3)
    assert int(figures["cycles_after_step"]) == 20

    table = np.loadtxt(tmp_path / "phase_error.csv", delimiter=",", skiprows=1)
    assert table[:, 2] == pytest.approx(offsets / PS, abs=0.05)


def test_report_refuses_too_few_cycles_after_the_step(tmp_path):
    write_run(tmp_path, np.zeros(20) * PS, step_cycle=6)
    result = run_report(tmp_path)
    assert result.returncode != 0
    assert "fewer than the 16" in result.stderr


@pytest.mark.parametrize("damage", [
    "no params", "no data", "parameter missing", "parameter garbled",
    "column missing", "value garbled", "extra column",
])
def test_report_refuses_a_damaged_run(tmp_path, monkeypatch, capsys, damage):
    write_run(tmp_path, np.zeros(22) * PS, step_cycle=2)
    params = tmp_path / "loop.params"
    data = tmp_path / "loop.dat"
    lines = data.read_text().splitlines(keepends=True)
    if damage == "no params":
        params.unlink()
    elif damage == "no data":
        data.unlink()
    elif damage == "parameter missing":
        params.write_text("".join(line for line in params.read_text().splitlines(True)
                                  if not line.startswith("ref_cm")))
    elif damage == "parameter garbled":
        params.write_text(params.read_text().replace("n 24", "n twenty-four"))
    elif damage == "column missing":
        lines[500] = " ".join(lines[500].split()[:4]) + "\n"
        data.write_text("".join(lines))
    elif damage == "value garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        data.write_text("".join(lines))
    elif damage == "extra column":
        data.write_text("".join(line.rstrip() + " 0.0\n" for line in lines))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_report.main() == 1
    assert capsys.readouterr().err.startswith("loop_report: ")


def test_report_reads_parameters_strictly(tmp_path):
    path = tmp_path / "loop.params"
    path.write_text("vdd 0.7\nf_ref 2.5E+08\nn 24\nref_cm 0.35\nt_step 3.4E-08\n\n")
    assert loop_report.read_params(path)["f_ref"] == 2.5e8
    path.write_text("vdd 0.7\nvdd 0.7\nf_ref 2.5E+08\nn 24\nref_cm 0.35\nt_step 3.4E-08\n")
    with pytest.raises(loop_report.ReportError):
        loop_report.read_params(path)
