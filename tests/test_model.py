import json
import math

import numpy as np
import pytest

from sisal.model import (LoopParams, ModelError, Plant, closed_loop, closed_loop_poles, hold_in_range, loop_polynomials,
                         lock_point, phase_step_response)

F_REF = 250e6
T = 1 / F_REF
STEP_10_DEG = T / 36


def linear_params(kgp=0.185, kgi=0.0072, update_p=0.0, update_i=0.0, **changes):
    """One linear band through 6 GHz at 0.325 V with 2.4 GHz/V, gains set as K·Gp and K·Gi at N = 24."""
    kvco = 2.4e9
    amplitude = 0.3
    loop = 2 * math.pi * amplitude * (kvco / 24) * T
    fields = dict(
        f_ref=F_REF, amplitude=amplitude,
        bands={"10": [[0.2, 0.45], [6e9 - 0.125 * kvco, 6e9 + 0.125 * kvco]]},
        presets={"low": 0.22, "mid": 0.325, "high": 0.43}, clamp=[0.2, 0.45],
        gi=[kgi / loop] * 64, kp=[kgp / loop * kvco] * 64,
        update_p=update_p, update_i=update_i, leak=0.0, offset=0.0,
        divclk_delay=0.0, refclk_delay=0.0, generated_by="tests/test_model.py")
    fields.update(changes)
    return LoopParams(**fields)


def closed_form_poles(kgp, kgi):
    # (z - 1)^2 + K·Gi·z + K·Gp·(z - 1) = 0 with both updates at the sampling instant
    return np.sort_complex(np.roots([1, kgp + kgi - 2, 1 - kgp]))


# Linear second-order loop

def test_poles_match_the_closed_form():
    for kgp, kgi in ((0.185, 0.0072), (0.37, 0.0072), (0.185, 0.03)):
        poles = closed_loop_poles(linear_params(kgp, kgi), 24, 10, 32)
        poles = np.sort_complex(poles[np.abs(poles) > 1e-9])
        assert poles == pytest.approx(closed_form_poles(kgp, kgi), abs=1e-9)


def test_small_step_follows_the_characteristic_equation():
    kgp, kgi = 0.185, 0.0072
    params = linear_params(kgp, kgi)
    step = 0.5
    errors = phase_step_response(params, 24, 10, 32, 0.325, 0.0, step_deg=step, cycles=40)
    assert errors[0] == pytest.approx(T * step / 360, rel=1e-9)
    residual = errors[2:] + (kgp + kgi - 2) * errors[1:-1] + (1 - kgp) * errors[:-2]
    assert np.max(np.abs(residual)) < 1e-3 * errors[0]


def test_doubled_proportional_gain_changes_the_response():
    single = phase_step_response(linear_params(0.185), 24, 10, 32, 0.325, 0.0, cycles=10)
    double = phase_step_response(linear_params(0.37), 24, 10, 32, 0.325, 0.0, cycles=10)
    assert single[1] == pytest.approx(STEP_10_DEG * (1 - 0.185 - 0.0072), rel=0.01)
    assert double[1] == pytest.approx(STEP_10_DEG * (1 - 0.37 - 0.0072), rel=0.01)


def test_period_is_split_at_both_update_instants():
    params = linear_params(update_p=0.1 * T, update_i=0.5 * T)
    errors = phase_step_response(params, 24, 10, 32, 0.325, 0.0, cycles=3)

    # Second period by hand: old controls until each update, new ones after
    f0 = 6e9
    x = 0.3 * math.sin(2 * math.pi * F_REF * errors[0])
    prop = params.kp[32] * x
    integral = 2.4e9 * params.gi[32] * x
    cycles_before_p, cycles_before_i = 0.1 * 24, 0.5 * 24
    duration = (cycles_before_p / f0 + (cycles_before_i - cycles_before_p) / (f0 + prop)
                + (24 - cycles_before_i) / (f0 + prop + integral))
    assert errors[1] == pytest.approx(errors[0] + duration - T, rel=1e-9)

    # Applying both at the sampling instant gives a different second error
    early = phase_step_response(linear_params(), 24, 10, 32, 0.325, 0.0, cycles=3)
    assert abs(early[1] - errors[1]) > 0.01 * STEP_10_DEG


def test_design_gains_give_ten_megahertz():
    bandwidth, peaking = closed_loop(linear_params(update_p=0.1 * T, update_i=0.5 * T), 24, 10, 32)
    assert bandwidth == pytest.approx(10.0e6, rel=0.02)
    assert peaking == pytest.approx(1.2, abs=0.1)
    wide, _ = closed_loop(linear_params(0.37, 0.0144, update_p=0.1 * T, update_i=0.5 * T), 24, 10, 32)
    assert wide > 1.6 * bandwidth


def test_delayed_updates_raise_the_bandwidth():
    prompt, _ = closed_loop(linear_params(), 24, 10, 32)
    late, _ = closed_loop(linear_params(update_p=0.1 * T, update_i=0.5 * T), 24, 10, 32)
    assert late > prompt


# Clamp and hold-in range

def test_hold_in_range_is_the_band_within_the_clamp():
    params = linear_params()
    low, high = hold_in_range(params, 10, 32)
    assert low == pytest.approx(6e9 - 0.125 * 2.4e9, rel=1e-6)
    assert high == pytest.approx(6e9 + 0.125 * 2.4e9, rel=1e-6)
    narrow = linear_params(clamp=[0.25, 0.40])
    low, high = hold_in_range(narrow, 10, 32)
    assert low == pytest.approx(6e9 - 0.075 * 2.4e9, rel=1e-6)
    assert high == pytest.approx(6e9 + 0.075 * 2.4e9, rel=1e-6)


def test_target_outside_the_hold_in_range_has_no_lock_point():
    params = linear_params()
    with pytest.raises(ModelError, match="no lock point"):
        lock_point(params, 26, 10, 32)
    with pytest.raises(ModelError, match="no lock point"):
        closed_loop(params, 22, 10, 32)


def test_clamp_is_reached_and_the_loop_slips():
    params = linear_params()
    plant = Plant(params)
    plant.set_controls(enable=True, preset=False, band=10, trim=32, ndiv=26)
    edges = plant.advance(4e-6)
    assert plant.vctrl == pytest.approx(0.45, abs=1e-12)
    divided = len(edges) / 4e-6
    assert divided < 0.995 * F_REF


def test_lock_inside_the_clamp():
    plant = Plant(linear_params())
    plant.set_controls(enable=True, preset=False, band=10, trim=32, ndiv=25)
    plant.advance(4e-6)
    assert plant.vctrl == pytest.approx(0.325 + 250e6 / 2.4e9, abs=1e-4)
    assert abs(plant.last_phase_error) < 0.1e-12
    assert plant.frequency == pytest.approx(25 * F_REF, rel=1e-6)


# Plant controls

def test_preset_levels_and_proportional_path_at_rest():
    params = linear_params()
    plant = Plant(params, ref_phase=1.0)
    plant.set_controls(enable=True, preset=True, psel=1, band=10, trim=32, ndiv=24)
    plant.advance(50e-9)
    assert plant.vctrl == 0.22
    assert plant.frequency == pytest.approx(params.ring_frequency(10, 0.22), rel=1e-12)
    plant.set_controls(psel=2)
    assert plant.vctrl == 0.43
    plant.set_controls(psel=3)
    assert plant.vctrl == 0.325

    # Released, the held sample moves the ring at once
    plant.set_controls(preset=False)
    held = plant._prop_sample
    assert held != 0
    assert plant.frequency == pytest.approx(params.ring_frequency(10, 0.325) + params.kp[32] * held, rel=1e-12)


def test_disabled_ring_gives_no_edges():
    plant = Plant(linear_params())
    plant.set_controls(enable=False, band=10, ndiv=24)
    assert plant.advance(100e-9) == []
    assert plant.t == 100e-9
    plant.set_controls(enable=True)
    assert len(plant.advance(200e-9)) == pytest.approx(25, abs=1)


def test_divided_edges_and_a_slip():
    plant = Plant(linear_params())
    plant.set_controls(enable=True, preset=True, band=10, ndiv=24)
    edges = plant.advance(40e-9)
    assert np.diff(edges) == pytest.approx(24 / 6e9, rel=1e-9)
    last = edges[-1]
    plant.slip(1)
    following = plant.advance(60e-9)
    assert following[0] - last == pytest.approx(2 * 24 / 6e9, rel=1e-9)


def test_reference_edges_stop_with_the_reference():
    plant = Plant(linear_params(refclk_delay=50e-12))
    assert plant.refclk_edges(0, 10e-9) == pytest.approx([0.05e-9, 4.05e-9, 8.05e-9])
    plant.advance(10e-9)
    plant.ref_on = False
    plant.advance(20e-9)
    plant.ref_on = True
    assert plant.refclk_edges(1e-9, 30e-9) == pytest.approx([4.05e-9, 8.05e-9, 20.05e-9, 24.05e-9, 28.05e-9])


def test_reset_rests_the_proportional_path_before_each_sample():
    params = linear_params(update_p=0.1 * T, reset_p=0.8 * T)
    plant = Plant(params, ref_phase=0.3)
    plant.set_controls(enable=True, preset=False, band=10, trim=32, ndiv=24)
    plant.advance(T * 1.2)
    assert plant._prop_sample != 0
    plant.advance(plant.samples[-1][0] + 0.9 * T)
    assert plant._prop_sample == 0


# Parameter files

def test_parameters_survive_a_round_trip(tmp_path):
    params = LoopParams.nominal()
    params.save(tmp_path / "params.json")
    again = LoopParams.load(tmp_path / "params.json")
    assert again.to_dict() == params.to_dict()
    assert json.loads((tmp_path / "params.json").read_text())["generated_by"]


@pytest.mark.parametrize("change, message", [
    ({"amplitude": None}, "lack amplitude"),
    ({"generated_by": None}, "lack generated_by"),
    ({"update_i": float("nan")}, "not finite"),
    ({"offset": "0.1 V"}, "not a number"),
    ({"clamp": [0.45, 0.2]}, "does not rise"),
    ({"presets": {"low": 0.43, "mid": 0.325, "high": 0.22}}, "out of order"),
    ({"gi": [0.01] * 63}, "63 entries"),
    ({"kp": [-1e9] * 64}, "wrong sign"),
    ({"update_p": 5e-9}, "within one reference period"),
    ({"bands": {"10": [[0.2, 0.45], [6.3e9, 5.7e9]]}}, "must rise"),
    ({"bands": {"10": [[0.2, 0.45, 0.3], [5.7e9, 6.0e9, 6.3e9]]}}, "rise strictly"),
    ({"bands": {"40": [[0.2, 0.45], [5.7e9, 6.3e9]]}}, "outside 0 to 31"),
    ({"offset": 0.4}, "not smaller than the amplitude"),
    ({"kp_share": {"vctrl": [0.22, 0.325, 0.43], "share": [1.2, 1.0]}}, "2 entries"),
    ({"kp_share": {"vctrl": [0.325, 0.22, 0.43], "share": [1.2, 1.0, 0.7]}}, "rise strictly"),
    ({"kp_share": {"vctrl": [0.22, 0.325, 0.43], "share": [1.2, 0.0, 0.7]}}, "positive"),
    ({"kp_share": {"vctrl": [0.22, 0.325, 0.43]}}, "vctrl and share"),
])
def test_garbled_parameters_are_rejected(change, message):
    with pytest.raises(ModelError, match=message):
        linear_params(**change)


def test_proportional_gain_follows_its_share_by_vctrl(tmp_path):
    """The gain read at the three presets scales kp linearly between them and holds beyond."""
    share = {"vctrl": [0.22, 0.325, 0.43], "share": [1.25, 1.0, 0.65]}
    plain = linear_params()
    params = linear_params(kp_share=share)
    kp = plain.gain_p(32, 10, 0.325)
    assert params.gain_p(32, 10, 0.325) == pytest.approx(kp, rel=1e-12)
    assert params.gain_p(32, 10, 0.22) == pytest.approx(1.25 * kp, rel=1e-12)
    assert params.gain_p(32, 10, 0.2725) == pytest.approx(1.125 * kp, rel=1e-12)
    assert params.gain_p(32, 10, 0.3775) == pytest.approx(0.825 * kp, rel=1e-12)
    assert params.gain_p(32, 10, 0.50) == pytest.approx(0.65 * kp, rel=1e-12)
    assert params.gain_p(32, 10, 0.10) == pytest.approx(1.25 * kp, rel=1e-12)
    # the lock point's proportional gain is the one at its VCTRL
    point = lock_point(params, 24, 10, 32)
    assert point["kp"] == pytest.approx(params.gain_p(32, 10, point["vctrl"]), rel=1e-12)
    params.save(tmp_path / "params.json")
    assert LoopParams.load(tmp_path / "params.json").to_dict()["kp_share"] == share


def test_missing_or_broken_file_is_rejected(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        LoopParams.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"f_ref": 250e6,')
    with pytest.raises(ModelError, match="not JSON"):
        LoopParams.load(broken)


def filtered(b, a, x):
    b = np.concatenate([np.zeros(len(a) - len(b)), b])
    y = np.zeros(len(x))
    for k in range(len(x)):
        acc = sum(b[i] * x[k - i] for i in range(len(b)) if k - i >= 0)
        acc -= sum(a[i] * y[k - i] for i in range(1, len(a)) if k - i >= 0)
        y[k] = acc / a[0]
    return y


def test_linear_transfer_matches_the_plant_with_every_path():
    loop = 2 * math.pi * 0.3 * (2.4e9 / 24) * T
    params = linear_params(update_p=0.1 * T, update_i=0.5 * T, prop_memory=0.1,
                           gi_memory=0.0015 / loop, cm_gain=0.004 / loop, cm_leak=0.3)
    step = 0.2
    errors = phase_step_response(params, 24, 10, 32, 0.325, 0.0, step_deg=step, cycles=60)

    # E/C = -den/(den + num), for REF's crossings moved earlier by the step from the first sample on
    num, den = loop_polynomials(params, lock_point(params, 24, 10, 32))
    crossings = np.concatenate([[0.0], np.full(60, -T * step / 360)])
    expected = filtered(-den, np.polyadd(den, num), crossings)[1:]
    assert errors == pytest.approx(expected, abs=2e-3 * T * step / 360)


def test_instants_by_division_ratio():
    params = linear_params(update_p=0.1 * T, reset_p={"12": 0.75 * T, "24": 0.85 * T})
    assert params.instant("reset_p", 12) == 0.75 * T
    assert params.instant("reset_p", 13) == 0.75 * T
    assert params.instant("reset_p", 23) == 0.85 * T
    assert params.prop_share(12) == pytest.approx(0.65)
    assert params.prop_share(24) == pytest.approx(0.75)
    again = LoopParams(**params.to_dict())
    assert again.instant("reset_p", 12) == 0.75 * T
    with pytest.raises(ModelError, match="at N = "):
        linear_params(update_p=0.1 * T, reset_p={"12": 0.05 * T, "24": 0.85 * T})


def test_step_response_started_from_a_measured_frequency():
    params = linear_params(update_p=0.1 * T, update_i=0.5 * T)
    # the ring 0.1% fast before the step: the first period is shorter by that share
    errors = phase_step_response(params, 24, 10, 32, 0.4, 2e-12, step_deg=0.0, cycles=3, frequency0=6.006e9)
    assert errors[0] == pytest.approx(2e-12 + 24 / 6.006e9 - T, abs=0.01e-12)
