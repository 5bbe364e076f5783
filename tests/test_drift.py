import math
import sys

import numpy as np
import pytest

from sisal import drift
from sisal.drift import Condition, DriftError
from tests.test_loop_run import FAKE

KV = 2.5e9
TARGET = 6e9


def linear_states(slope_vdd, slope_temp, v_lock=0.325, calibration=Condition(0.70, 25.0)):
    """Lock states of a straight ring curve whose frequency moves by slope_vdd Hz/V and slope_temp Hz/C."""
    states = {}
    conditions = ({Condition(v, calibration.temp) for v in drift.SUPPLY_POINTS}
                  | {Condition(calibration.vdd, t) for t in drift.TEMPERATURE_POINTS})
    for condition in conditions:
        shift = slope_vdd * (condition.vdd - calibration.vdd) + slope_temp * (condition.temp - calibration.temp)
        frequencies = [TARGET + KV * (v - v_lock) + shift for v in drift.CURVE_VCTRL]
        params = drift.loop_params(23, drift.CURVE_VCTRL, frequencies, condition.vdd)
        states[condition] = drift.lock_state(params, 23)
    return states, calibration


# Held drift

def test_linear_ring_in_a_known_window_holds_a_known_supply_drift():
    # 12.5 GHz/V against 2.5 GHz/V moves VCTRL 5 mV a millivolt, and 105 mV lie between 0.325 V and each margin
    states, calibration = linear_states(12.5e9, 0.0)
    assert states[calibration][0] == pytest.approx(0.325, abs=1e-9)
    supply = {c: s for c, s in states.items() if c.temp == calibration.temp}
    assert 1e3 * drift.held_along(supply, calibration, "vdd", -1) == pytest.approx(21.0, abs=1e-6)
    assert 1e3 * drift.held_along(supply, calibration, "vdd", 1) == pytest.approx(21.0, abs=1e-6)

    states, calibration = linear_states(25e9, 0.0)
    supply = {c: s for c, s in states.items() if c.temp == calibration.temp}
    assert 1e3 * drift.held_along(supply, calibration, "vdd", 1) == pytest.approx(10.5, abs=1e-6)


def test_an_off_centre_lock_holds_less_on_the_near_side():
    # lock at 0.35 V: a rising supply lowers VCTRL by 130 mV to 0.22 V, a falling one raises it by 80 mV to 0.43 V
    states, calibration = linear_states(12.5e9, 0.0, v_lock=0.35)
    supply = {c: s for c, s in states.items() if c.temp == calibration.temp}
    assert 1e3 * drift.held_along(supply, calibration, "vdd", 1) == pytest.approx(26.0, abs=1e-6)
    assert 1e3 * drift.held_along(supply, calibration, "vdd", -1) == pytest.approx(16.0, abs=1e-6)


def test_linear_ring_holds_a_known_temperature_drift():
    # -5 MHz/C: heating lowers f and raises VCTRL by 2 mV/C, so 105 mV hold 52.5 C either way
    states, calibration = linear_states(0.0, -5e6)
    temperature = {c: s for c, s in states.items() if c.vdd == calibration.vdd}
    assert drift.held_along(temperature, calibration, "temp", 1) == pytest.approx(52.5, abs=1e-6)
    assert drift.held_along(temperature, calibration, "temp", -1) == pytest.approx(52.5, abs=1e-6)


def test_a_drift_inside_the_window_holds_the_whole_range():
    states, calibration = linear_states(1e9, 0.0)
    supply = {c: s for c, s in states.items() if c.temp == calibration.temp}
    assert 1e3 * drift.held_along(supply, calibration, "vdd", 1) == pytest.approx(35.0)


def test_held_distance_interpolates_and_stops_at_the_first_miss():
    assert drift.held_distance([0, 10, 20], [0.1, 0.05, -0.05]) == pytest.approx(15.0)
    assert drift.held_distance([0, 10, 20, 30], [0.1, -0.1, 0.2, 0.3]) == pytest.approx(5.0)
    assert drift.held_distance([0, 10], [-0.01, 0.1]) == 0.0


def test_slack_of_a_known_lock_point():
    # 2.5 GHz/V with 6 GHz at 0.30 V: 0.22 V runs 200 MHz low and 0.43 V 325 MHz high
    params = drift.loop_params(23, drift.CURVE_VCTRL, [TARGET + KV * (v - 0.30) for v in drift.CURVE_VCTRL], 0.7)
    state = drift.lock_state(params, 23)
    assert state[0] == pytest.approx(0.30, abs=1e-9)
    assert drift.slack(state) == pytest.approx((0.2e9 / TARGET, 45.0))
    assert drift.slack((0.30, -50.0, 0.01)) == pytest.approx((0.01, -5.0))


def test_phase_limit_bounds_the_held_drift():
    # VCTRL stays centred while the phase error grows 2 degrees a millivolt, so 45 degrees fall at 22.5 mV
    calibration = Condition(0.70, 25.0)
    states = {Condition(v, 25.0): (0.325, 2000 * (v - 0.70), 0.04) for v in drift.SUPPLY_POINTS}
    assert 1e3 * drift.held_along(states, calibration, "vdd", 1) == pytest.approx(22.5, abs=1e-6)
    assert 1e3 * drift.held_along(states, calibration, "vdd", -1) == pytest.approx(22.5, abs=1e-6)


def test_lock_state_gives_the_phase_of_a_leaking_integrator():
    params = drift.loop_params(23, drift.CURVE_VCTRL, [TARGET + KV * (v - 0.375) for v in drift.CURVE_VCTRL], 0.7)
    params.leak = 0.001
    params.leak_rest = 0.325
    vctrl, phase, _ = drift.lock_state(params, 23)
    sample = params.leak * (vctrl - 0.325) / params.gain_i(32)
    assert vctrl == pytest.approx(0.375, abs=2e-3)
    assert phase == pytest.approx(math.degrees(math.asin(sample / params.amplitude)), rel=1e-6)
    assert phase > 0
    assert drift.lock_residual(params, 23, vctrl) == pytest.approx(0.0, abs=1e3)


def test_worst_share_in_either_order():
    assert drift.smallest_share([10, 35], [35, 35]) == pytest.approx(10 / 35)
    assert drift.smallest_share([35, 10], [35, 35]) == pytest.approx(10 / 35)
    assert drift.smallest_share([0, 20], [0, 70]) == pytest.approx(20 / 70)


@pytest.mark.parametrize("distances, values", [
    ([], []),
    ([0, 10], [0.1]),
    ([5, 10], [0.1, 0.1]),
    ([0, 10, 5], [0.1, 0.1, 0.1]),
    ([0, 10], [0.1, float("nan")]),
    (["a", 10], [0.1, 0.1]),
])
def test_held_distance_rejects_garbled_input(distances, values):
    with pytest.raises(DriftError):
        drift.held_distance(distances, values)


def test_share_rejects_no_range_or_a_bad_value():
    with pytest.raises(DriftError):
        drift.smallest_share([0, 0], [0, 0])
    with pytest.raises(DriftError):
        drift.smallest_share([float("nan"), 10], [35, 35])


# Band search

def test_band_choice_follows_the_logic():
    mid = {22: 5.8e9, 23: 5.95e9, 24: 6.2e9}
    assert drift.choose_band(mid) == 23
    mid = {22: 5.8e9, 23: 5.7e9 + 0.1e9, 24: 6.1e9}
    with pytest.raises(DriftError):
        drift.choose_band(mid)
    assert drift.choose_band({22: 5.8e9, 23: 5.9e9, 24: 6.05e9}) == 24
    assert drift.choose_band({23: 5.9e9, 24: 6.1e9}) == 23


def test_band_choice_needs_the_band_above():
    with pytest.raises(DriftError, match="not measured"):
        drift.choose_band({8: 3e9, 16: 4.5e9, 24: 6.2e9})
    assert drift.choose_band({30: 5.5e9, 31: 5.7e9}) == 31


def test_band_estimate_from_a_geometric_table():
    mid = {b: 2.5e9 * 1.04 ** b for b in (8, 16, 24)}
    assert drift.estimate_band(mid) == round(math.log(6e9 / 2.5e9) / math.log(1.04))


# Runs

def write_ring(folder, frequency, vdd=0.7, temp=25.0, current=2e-9, columns="time v(clk) v(vdd) v(ptemp) v(pcurrent)"):
    time = np.arange(0, 4e-9, 2e-12)
    clock = vdd / 2 + vdd / 2 * np.tanh(4 * np.sin(2 * math.pi * frequency * time))
    data = np.column_stack([time, clock, np.full_like(time, vdd), np.full_like(time, temp),
                            np.full_like(time, current * 1e6)])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "ring.dat", data, header=columns, comments="")


def test_run_reading_gives_the_frequency_and_probe(tmp_path):
    write_ring(tmp_path, 6e9, vdd=0.665, temp=125.0, current=3e-9)
    frequencies, current = drift.read_run(tmp_path, Condition(0.665, 125.0), [(0.5e-9, 3.5e-9)])
    assert frequencies == pytest.approx([6e9], rel=2e-3)
    assert current == pytest.approx(3e-9)


@pytest.mark.parametrize("written, asked", [
    (dict(vdd=0.7, temp=25.0), Condition(0.665, 25.0)),
    (dict(vdd=0.7, temp=25.0), Condition(0.7, 125.0)),
    (dict(vdd=0.7, temp=25.0, columns="time v(clk) v(vdd) v(ptemp)"), Condition(0.7, 25.0)),
])
def test_run_reading_refuses_a_condition_that_did_not_take(tmp_path, written, asked):
    write_ring(tmp_path, 6e9, **written)
    with pytest.raises(DriftError):
        drift.read_run(tmp_path, asked, [(0.5e-9, 3.5e-9)])


def test_run_reading_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(DriftError, match="missing"):
        drift.read_run(tmp_path, Condition(0.7, 25.0), [(0.5e-9, 3.5e-9)])
    (tmp_path / "ring.dat").write_text("time v(clk) v(vdd) v(ptemp) v(pcurrent)\n1 2 3\n")
    with pytest.raises(DriftError):
        drift.read_run(tmp_path, Condition(0.7, 25.0), [(0.5e-9, 3.5e-9)])


def test_probe_must_rise_with_temperature():
    drift.check_probes({-40.0: 1e-10, 25.0: 1e-9, 125.0: 1e-8})
    with pytest.raises(DriftError, match="rise"):
        drift.check_probes({-40.0: 1e-9, 25.0: 1e-9, 125.0: 1e-8})
    with pytest.raises(DriftError, match="rise"):
        drift.check_probes({125.0: 1e-10, 25.0: 1e-9})
    with pytest.raises(DriftError):
        drift.check_probes({25.0: 1e-9})


def fake_run(tmp_path, monkeypatch, log, code=0):
    prepared = tmp_path / "prepared"
    write_ring(prepared, 6e9)
    (tmp_path / "fake.log").write_text(log)
    monkeypatch.setenv("FAKE_RUN", str(prepared))
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "fake.log"))
    monkeypatch.setenv("FAKE_EXIT", str(code))
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring VDD VSS\n.ends ring\n")
    return drift.run_deck(tmp_path / "work", header, netlist, Condition(0.665, 125.0), "* stimulus\n", ngspice=str(fake))


def test_deck_carries_the_condition_after_the_header(tmp_path, monkeypatch):
    work = fake_run(tmp_path, monkeypatch, "Total CPU time (seconds) = 1.2\n")
    assert (work / "condition.spice").read_text() == ".temp 125\n.param vdd=0.665\n"
    includes = [line.split()[1] for line in (work / "drift_ring.sp").read_text().splitlines()
                if line.startswith(".include")]
    assert includes[:2] == ["header.spice", "condition.spice"]
    assert (work / "ring.dat").is_file()


@pytest.mark.parametrize("log, code", [
    ("Error: measure failed\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0),
    ("", 1),
])
def test_failed_run_is_an_error(tmp_path, monkeypatch, log, code):
    with pytest.raises(DriftError, match="ngspice failed"):
        fake_run(tmp_path, monkeypatch, log, code)
