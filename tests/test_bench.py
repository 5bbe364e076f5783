import json
import math

import numpy as np
import pytest

from sisal import blocks
from sisal.bench import ComparisonError, compare_step, spread, trims_for
from sisal.measure import MeasurementError

PS = 1e-12
VDD = 0.7
STEP = 4e-9 / 36


def pulses(time, rises, falls):
    """Logic waveform from sorted rise and fall times with 10 ps edges."""
    corners_t, corners_v = [0.0], [0.0]
    for edge in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        corners_t += [edge[0] - 5 * PS, edge[0] + 5 * PS]
        corners_v += [corners_v[-1], VDD * edge[1]]
    return np.interp(time, corners_t, corners_v)


# Step comparison

def test_comparison_known_answer():
    transistor = STEP * np.exp(-np.arange(40) / 8)
    model = transistor.copy()
    model[3] += 0.1 * STEP
    error, lock = compare_step(transistor, model, STEP)
    assert error == pytest.approx(10.0, rel=1e-9)
    assert lock == pytest.approx(np.ptp(model[-16:]) * 1e12, rel=1e-12)


def test_comparison_sees_a_factor_of_two_and_a_sign_swap():
    transistor = STEP * np.exp(-np.arange(40) / 8)
    error, _ = compare_step(transistor, 2 * transistor, STEP)
    assert error == pytest.approx(100.0, rel=1e-9)
    error, _ = compare_step(transistor, -transistor, STEP)
    assert error == pytest.approx(200.0, rel=1e-9)


def test_comparison_uses_the_model_over_the_transistor_cycles_only():
    transistor = STEP * np.exp(-np.arange(20) / 8)
    model = np.concatenate([transistor, np.full(30, 5 * STEP)])
    error, lock = compare_step(transistor, model, STEP)
    assert error == 0
    assert lock == pytest.approx(np.ptp(transistor[-16:]) * 1e12)


@pytest.mark.parametrize("transistor, model, step", [
    (None, np.zeros(20), STEP),
    (np.zeros(20), [], STEP),
    (np.zeros(20), np.zeros(19), STEP),
    (np.zeros(10), np.zeros(10), STEP),
    (np.full(20, np.nan), np.zeros(20), STEP),
    (np.zeros(20), np.zeros(20), 0.0),
])
def test_comparison_rejects_missing_or_short_input(transistor, model, step):
    with pytest.raises((ComparisonError, MeasurementError)):
        compare_step(transistor, model, step)


# Worst of N

def test_spread_picks_extremes_in_either_order():
    rows = {12: {"bw": 9e6, "peaking": 1.1}, 24: {"bw": 11e6, "peaking": 1.4}}
    assert spread(rows) == (9e6, 11e6, 1.4)
    rows = {12: {"bw": 11e6, "peaking": 1.4}, 24: {"bw": 9e6, "peaking": 1.1}}
    assert spread(rows) == (9e6, 11e6, 1.4)
    with pytest.raises(blocks.BenchError):
        spread({})


def test_trim_mapping_rounds_and_limits():
    assert trims_for(2236, {24: 43.0, 12: 20.0, 13: 200.0}) == {24: 32, 12: 63, 13: 0}


# Block measurements

def test_counter_timing_from_known_edges():
    time = np.arange(0, 12e-9, 1 * PS)
    period = 4e-9
    marks = 1e-9 + period * np.arange(3)
    data = {
        "time": time,
        "v(track)": pulses(time, marks - 0.3e-9, marks),
        "v(ph1)": pulses(time, marks + 40 * PS, marks + 370 * PS),
        "v(ph2)": pulses(time, marks + 2.0e-9, marks + 2.33e-9),
        "v(divclk)": pulses(time, marks - 10 * PS, marks + 1e-9),
    }
    timing = blocks.counter_timing(data, VDD)
    assert timing["ph1_rise"] == pytest.approx(40 * PS, abs=0.1 * PS)
    assert timing["ph2_rise"] == pytest.approx(2.0e-9, abs=0.1 * PS)
    assert timing["track_rise"] == pytest.approx(period - 0.3e-9, abs=0.1 * PS)
    assert timing["divclk"] == pytest.approx(-10 * PS, abs=0.1 * PS)


def test_counter_timing_rejects_swapped_phases():
    time = np.arange(0, 12e-9, 1 * PS)
    marks = 1e-9 + 4e-9 * np.arange(3)
    data = {
        "time": time,
        "v(track)": pulses(time, marks - 0.3e-9, marks),
        "v(ph1)": pulses(time, marks + 2.0e-9, marks + 2.33e-9),
        "v(ph2)": pulses(time, marks + 40 * PS, marks + 370 * PS),
        "v(divclk)": pulses(time, marks, marks + 1e-9),
    }
    with pytest.raises(blocks.BenchError, match="out of order"):
        blocks.counter_timing(data, VDD)


def test_ring_frequency_of_a_known_clock():
    time = np.arange(0, 6e-9, 2 * PS)
    frequency = np.where(time < 3e-9, 5e9, 6e9)
    phase = np.cumsum(frequency) * 2 * PS
    clock = VDD / 2 + VDD / 2 * np.tanh(4 * np.sin(2 * math.pi * phase))
    found = blocks.ring_frequencies({"time": time, "v(clk)": clock}, VDD, [(0.5e-9, 2.8e-9), (3.3e-9, 5.8e-9)])
    assert found == pytest.approx([5e9, 6e9], rel=2e-3)
    with pytest.raises(blocks.BenchError, match="edges"):
        blocks.ring_frequencies({"time": time, "v(clk)": clock}, VDD, [(0.5e-9, 0.7e-9)])


def settling_edges(final, step, ratio, wobble=0.004, count=7, start=1e-9):
    """Rising edges of a ring whose periods alternate by the wobble and settle geometrically."""
    periods = [(1 + wobble * (-1) ** k) / final * (1 - step * ratio ** k) for k in range(count)]
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_mean_frequency_of_alternating_periods():
    periods = np.array([160e-12, 170e-12] * 8)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert blocks.mean_frequency(edges) == pytest.approx(1 / 165e-12, rel=1e-12)
    # a slow start is left out, and a short window reads what it has
    settled = np.concatenate([[0.0], np.cumsum(np.concatenate([[250e-12, 200e-12], periods]))])
    assert blocks.mean_frequency(settled) == pytest.approx(1 / 165e-12, rel=1e-12)
    assert blocks.mean_frequency(edges[:7]) == pytest.approx(1 / 165e-12, rel=1e-12)
    with pytest.raises(blocks.BenchError):
        blocks.mean_frequency(edges[::-1])


def test_settled_frequency_reads_whole_prescaler_cycles():
    edges = settling_edges(5e9, 0.0, 0.0, count=4)
    assert blocks.settled_frequency(edges) == pytest.approx(5e9, rel=1e-9)
    # an odd count of alternating periods is 0.13% off; a pair is not
    assert 3 / (edges[3] - edges[0]) == pytest.approx(5e9 * (1 - 0.004 / 3), rel=1e-5)
    assert blocks.settled_frequency(edges[:3]) == pytest.approx(5e9, rel=1e-9)


def test_settled_frequency_carries_a_step_on_to_its_end():
    for step in (0.05, -0.05):
        edges = settling_edges(4e9, step, 0.3, count=5)
        last_pair = 2 / (edges[-1] - edges[-3])
        assert abs(last_pair / 4e9 - 1) > 5e-4
        assert blocks.settled_frequency(edges) == pytest.approx(4e9, rel=1e-4)


def test_settled_frequency_leaves_a_settled_or_growing_record_alone():
    edges = settling_edges(4e9, 0.0, 0.0, count=6)
    edges[3] += 0.01e-12
    assert blocks.settled_frequency(edges) == pytest.approx(2 / (edges[-1] - edges[-3]))
    growing = settling_edges(4e9, 0.01, 1.5, count=5)
    assert blocks.settled_frequency(growing) == pytest.approx(2 / (growing[-1] - growing[-3]))


def test_settled_frequency_rejects_short_or_disordered_edges():
    with pytest.raises(blocks.BenchError, match="fewer than"):
        blocks.settled_frequency([1e-9, 1.2e-9])
    with pytest.raises(blocks.BenchError, match="order"):
        blocks.settled_frequency([1.4e-9, 1.2e-9, 1.0e-9])


def test_ring_windows_settle_longer_for_each_code_bit_that_changes():
    points = [(14, 0.3, 0.35, 32), (15, 0.3, 0.35, 32), (16, 0.3, 0.35, 32)]
    text, windows = blocks.ring_stimulus(VDD, points, estimates=[4e9] * 32)
    gaps = [later[0] - earlier[1] for earlier, later in zip(windows, windows[1:])]
    assert gaps == pytest.approx([blocks.RING_SETTLE, 5 * blocks.RING_SETTLE])
    assert all(high - low == pytest.approx(4.8 / (0.95 * 4e9)) for low, high in windows)
    assert ".tran 4e-12" in text


def test_every_nth_band_keeps_the_ends_and_the_reference():
    assert blocks.every_nth([4, 6, 8, 10, 12, 13, 14], 13) == [4, 8, 12, 13, 14]
    assert blocks.every_nth([4, 6, 8, 10, 12, 13, 14, 15], 13, 3) == [4, 10, 13, 14, 15]
    assert blocks.every_nth([7], 7, 3) == [7]
    with pytest.raises(blocks.BenchError, match="no ring bands"):
        blocks.every_nth([], 3)


def test_band_search_keeps_the_nearer_band_and_the_lower_on_a_tie():
    mid = [3e9 * 1.04 ** band for band in range(32)]
    target = mid[10] * 1.01
    assert blocks.search_band(mid, target) == 10
    target = mid[10] * 1.03
    assert blocks.search_band(mid, target) == 11
    target = 0.5 * (mid[10] + mid[11])
    assert blocks.search_band(mid, target) == 10


def test_ota_window_of_a_known_curve():
    time = np.linspace(0, 23e-9, 8000)
    inn = np.interp(time, [0, 3e-9, 23e-9], [0.40, 0.40, 0.30])
    # gain 20·sech² falls to half where tanh is ±1/√2
    out = 0.35 - 0.3 * np.tanh(20 * (inn - 0.35) / 0.3)
    low, high, peak = blocks.ota_window({"time": time, "v(inn)": inn, "v(out)": out})
    assert peak == pytest.approx(20, rel=0.01)
    assert low == pytest.approx(0.35 - 0.3 / math.sqrt(2), abs=2e-3)
    assert high == pytest.approx(0.35 + 0.3 / math.sqrt(2), abs=2e-3)
    with pytest.raises(blocks.BenchError, match="peak gain"):
        blocks.ota_window({"time": time, "v(inn)": inn, "v(out)": 0.35 - (inn - 0.35)})


def test_code_interpolation_passes_through_measured_codes():
    table = blocks.interpolate_codes({0: 1.0, 32: 2.0, 63: 4.0})
    assert len(table) == 64
    assert table[0] == 1.0 and table[32] == 2.0 and table[63] == 4.0
    assert table[16] == pytest.approx(1.5)


def test_pwl_steps_hold_each_level_until_the_next():
    text = blocks.steps([(0, 0.0), (1e-9, 0.7), (2e-9, 0.7), (3e-9, 0.0)], edge=20e-12)
    assert text == "pwl(0 0 9.9e-10 0 1.01e-09 0.7 2.99e-09 0.7 3.01e-09 0)"


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(blocks.BenchError, match="missing"):
        blocks.read_columns(tmp_path / "none.dat", ["v(clk)"])
    garbled = tmp_path / "ring.dat"
    garbled.write_text("time v(out)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(blocks.BenchError, match="columns"):
        blocks.read_columns(garbled, ["v(clk)"])


def test_band_candidates_cover_a_near_tie_only():
    mid = [3e9 * 1.04 ** band for band in range(32)]
    # counts 64.1 and 66.7: only the lower band can win
    assert blocks.search_candidates(mid, mid[10] / 1.0016) == [10]
    # counts 61.4 and 63.9: only the upper band
    assert blocks.search_candidates(mid, mid[11] * 64 / 63.9) == [11]
    # counts 62.7 and 65.3: either, as the counts fall
    assert blocks.search_candidates(mid, mid[10] * 64 / 62.7) == [10, 11]
    assert blocks.search_candidates(mid, mid[31] * 1.01) == [31]


# Loop bench

def test_settling_count_of_a_known_decay():
    from sisal.bench import settling_cycles

    # 16 cycles of 100·exp(-k/10) ps move by 77.7·exp(-k/10) ps, under 1 ps from k = 44 on
    decay = 100 * np.exp(-np.arange(200) / 10) * PS
    assert settling_cycles(decay, 1 * PS) == 44 + 16
    assert settling_cycles(decay, 1000 * PS) == 16


def test_settling_count_looks_past_a_turning_point():
    from sisal.bench import settling_cycles

    # a response that rests between its first swing and a later bump is counted past the bump
    response = np.zeros(200)
    response[:10] = np.linspace(100, 0, 10)
    response[40:60] = 5 * np.sin(np.linspace(0, np.pi, 20))
    response *= PS
    spans = [np.ptp(response[k - 16:k]) for k in range(16, 201)]
    assert spans[26 - 16] < 1 * PS
    count = settling_cycles(response, 1 * PS)
    assert all(span < 1 * PS for span in spans[count - 16:])
    assert spans[count - 17] >= 1 * PS and count > 60

    # a response still moving at its end has no count
    assert settling_cycles(np.linspace(0, 50, 100) * PS, 1 * PS) is None
    with pytest.raises(ComparisonError):
        settling_cycles(np.zeros(10), 1 * PS)


def test_lock_limit_comes_from_the_lock_row(tmp_path):
    from sisal.bench import lock_limit_ps

    assert lock_limit_ps() == 5.0
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "lock_tt"\nfigure = "loop.lock_ps"\nmax = 5\nunit = "ps"\n')
    with pytest.raises(blocks.BenchError, match="no single lock row"):
        lock_limit_ps(other)
    with pytest.raises(blocks.BenchError):
        lock_limit_ps(tmp_path / "none.toml")


@pytest.mark.parametrize("text, cycles", [(None, 8), ("16", 16), ("16.0", 16), ("16.5", None), ("many", None)])
def test_settling_before_the_step_as_signoff_sets_it(monkeypatch, text, cycles):
    from sisal import bench

    if text is None:
        monkeypatch.delenv("SIGNOFF_SETTLE_CYCLES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SETTLE_CYCLES", text)
    if cycles is None:
        with pytest.raises(blocks.BenchError):
            bench.settle_cycles_asked()
    else:
        assert bench.settle_cycles_asked() == cycles


def fake_model(monkeypatch, params, spe=0.0):
    import os
    from pathlib import Path

    from sisal import offset

    asked = []

    def systematic_at(*arguments, **keywords):
        asked.append((arguments, keywords, Path(os.getcwd())))
        return {"spe": spe, "cpu": 1.0}

    monkeypatch.setattr(blocks, "Runner", lambda *arguments: None)
    monkeypatch.setattr(blocks, "measure_blocks", lambda *arguments, **keywords: params)
    monkeypatch.setattr(offset, "systematic_at", systematic_at)
    return asked


def signoff_environment(monkeypatch, folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(folder / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.delenv("SIGNOFF_SETTLE_CYCLES", raising=False)


def test_after_step_runs_until_the_model_has_settled(tmp_path, monkeypatch):
    from pathlib import Path

    from sisal import bench
    from sisal.model import LoopParams, phase_step_response
    from tests.test_model import linear_params
    from tests.test_measure import write_run

    params = linear_params(update_p=0.1 * 4e-9, update_i=0.5 * 4e-9)
    offsets = np.array([3.0, 2.0, 1.5, 1.0, 1.0, 1.0]) * PS
    write_run(tmp_path, offsets, step_cycle=5)
    (tmp_path / "loop.dat").rename(tmp_path / "before_step.dat")
    extra = {"step_deg": 10, "trim": 32, "band": 10, "vctrl_step": 0.4, "t_ref_on": 0.5 * 4e-9, "settle_cycles": 8}
    with open(tmp_path / "loop.params", "a") as handle:
        handle.write("".join(f"{name} {value}\n" for name, value in extra.items()))
    asked = fake_model(monkeypatch, params)
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.chdir(tmp_path)

    assert bench.main(["after-step"]) == 0
    plan = json.loads((tmp_path / "after_step.json").read_text())
    assert int((tmp_path / "after_step.txt").read_text()) == plan["planned"] == plan["needed"] < plan["most"]
    assert plan["most"] == bench.MOST_CLOSED_CYCLES - 8
    assert plan["moves_ps"] == pytest.approx(1.0)
    assert plan["phase_error_at_step"] == pytest.approx(1.0 * PS, abs=0.05 * PS)
    assert plan["frequency_at_step"] == pytest.approx(24 / 4e-9, rel=1e-4)

    # the count is the model's own, from the state at the step and the saved parameters
    saved = LoopParams.load(tmp_path / "params.json")
    response = phase_step_response(saved, 24, 10, 32, 0.4, plan["phase_error_at_step"], step_deg=10.0,
                                   cycles=bench.HORIZON, frequency0=plan["frequency_at_step"])
    assert plan["needed"] == bench.settling_cycles(response, 1 * PS)
    assert np.ptp(response[plan["needed"] - 16:plan["needed"]]) < 1 * PS
    assert np.ptp(response[plan["needed"] - 17:plan["needed"] - 1]) >= 1 * PS

    # the phase path's static error is read at the loop's own VCTRL and trim, and a later static
    # error is a negative offset on the sample, worth its phase at REF's slope
    # from the project's root, where the offset bench finds the circuits
    arguments, keywords, folder = asked[-1]
    assert arguments[4] == 0.4 and keywords["trim"] == 32
    assert folder == Path(bench.__file__).resolve().parents[1]
    monkeypatch.chdir(tmp_path)
    fake_model(monkeypatch, params, spe=20e-12)
    assert bench.main(["after-step"]) == 0
    saved = LoopParams.load(tmp_path / "params.json")
    assert saved.offset == pytest.approx(-params.amplitude * math.sin(2 * math.pi * 250e6 * 20e-12))
    assert saved.leak_rest == 0.4


def test_after_step_caps_the_run_and_writes_no_count_on_a_failure(tmp_path, monkeypatch):
    from sisal import bench
    from tests.test_model import linear_params
    from tests.test_measure import write_run

    params = linear_params(update_p=0.1 * 4e-9, update_i=0.5 * 4e-9)
    write_run(tmp_path, np.ones(6) * PS, step_cycle=5)
    (tmp_path / "loop.dat").rename(tmp_path / "before_step.dat")
    with open(tmp_path / "loop.params", "a") as handle:
        handle.write("step_deg 10\ntrim 32\nband 10\nvctrl_step 0.4\nsettle_cycles 20\n")
    fake_model(monkeypatch, params)
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.chdir(tmp_path)

    monkeypatch.setattr(bench, "SETTLED_SHARE", 1e-6)
    assert bench.main(["after-step"]) == 0
    monkeypatch.chdir(tmp_path)
    plan = json.loads((tmp_path / "after_step.json").read_text())
    assert plan["needed"] is None or plan["needed"] > plan["most"]
    assert int((tmp_path / "after_step.txt").read_text()) == plan["planned"] == plan["most"] == bench.MOST_CLOSED_CYCLES - 20

    for name in ("after_step.txt", "after_step.json"):
        (tmp_path / name).unlink()
    (tmp_path / "before_step.dat").unlink()
    monkeypatch.chdir(tmp_path)
    assert bench.main(["after-step"]) == 1
    assert not (tmp_path / "after_step.txt").exists()
    assert "before_step.dat is missing" in (tmp_path / "after_step.log").read_text()


def test_loop_bench_compares_a_transistor_run_with_the_model(tmp_path, monkeypatch, capsys):
    import sys
    import types
    from dataclasses import dataclass

    from sisal import bench
    from sisal.model import phase_step_response
    from tests.test_model import linear_params

    params = linear_params(update_p=0.1 * 4e-9, update_i=0.5 * 4e-9)
    errors_before = np.full(8, 1e-12)
    after = phase_step_response(params, 24, 10, 32, 0.4, 1e-12, step_deg=10.0, cycles=40,
                                frequency0=24 / 4e-9)

    @dataclass
    class Result:
        n: int = 24
        trim: int = 32
        band: int = 10
        t_step: float = 30e-9
        step_deg: float = 10.0
        vctrl_at_step: float = 0.4
        phase_error_at_step: float = 1e-12
        lock_ps: float = 0.5
        spur_dbc: float = -50.0
        power_mw: float = 0.6
        settle_cycles: int = 8
        after_step: int = 40
        cycle_times: np.ndarray = None
        phase_errors: np.ndarray = None

    result = Result(cycle_times=np.arange(48) * 4e-9 + 1e-12,
                    phase_errors=np.concatenate([errors_before, after]))
    plan = {"needed": 40, "planned": 40, "most": 88, "moves_ps": 1.0}
    asked = []

    def run_loop(**keywords):
        asked.append(keywords["settle_cycles"])
        params.save(tmp_path / "params.json")
        (tmp_path / "after_step.json").write_text(json.dumps(plan))
        (tmp_path / "after_step.log").write_text("after the step: 40 cycles\n")
        return result

    monkeypatch.setitem(sys.modules, "sisal.loop_run", types.SimpleNamespace(run_loop=run_loop, SETTLE_CYCLES=8))
    signoff_environment(monkeypatch, tmp_path)

    assert bench.main(["loop"]) == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["model_error_pct"]) < 0.01
    assert float(printed["lock_ps"]) == 0.5
    assert float(printed["model_lock_ps"]) == pytest.approx(np.ptp(after[-16:]) * 1e12, rel=1e-3)
    assert int(printed["cycles_after_step"]) == 40 and int(printed["settle_cycles"]) == 8
    assert asked == [8] and "after the step: 40 cycles" in output.err

    # the settling before the step comes from signoff's --at
    monkeypatch.setenv("SIGNOFF_SETTLE_CYCLES", "16")
    assert bench.main(["loop"]) == 0
    capsys.readouterr()
    assert asked[-1] == 16

    # a transistor run twice as slow to settle is seen
    result.phase_errors = np.concatenate([errors_before, after[0] * np.exp(-np.arange(40) / 16)])
    assert bench.main(["loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_error_pct"]) > 20

    # a run of another length than planned fails
    plan.update(needed=41, planned=41)
    assert bench.main(["loop"]) == 1
    assert "where the run was to take 41" in capsys.readouterr().err

    # a run stopped at the cap prints its figures and fails
    plan.update(needed=120, planned=40, most=40)
    assert bench.main(["loop"]) == 1
    output = capsys.readouterr()
    assert "lock_ps = 0.5" in output.out
    assert "needs 120 cycles" in output.err and "cap of 40" in output.err


def made_up_paths_run(gains, memories, decay, drift=2e-5, kicks=None, amplitude=0.1, codes=blocks.GAIN_CODES):
    """VCTRL levels of the paths plan under a chosen integral path: each code's gain, a memory of
    each sample that returns over the following cycles as m, m·r, m·r², and a kick on the first
    update after each change of trim."""
    plan = blocks.paths_plan(codes=codes)
    roles = [cycle["role"] for cycle in plan]
    codes = [cycle["trim"] for cycle in plan]
    needed = [k for k, role in enumerate(roles) if not role.startswith("preset")]
    rng = np.random.default_rng(7)
    sample = np.zeros(len(plan))
    for k in needed:
        sample[k] = amplitude * math.sin(plan[k]["phase"]) + rng.normal(0, 1e-3)
    level = np.zeros(len(plan))
    for k in range(1, len(plan)):
        step = gains[codes[k]] * sample[k] + drift
        step += sum(memories[codes[k - j]] * decay ** (j - 1) * sample[k - j] for j in range(1, k + 1))
        if kicks and codes[k] != codes[k - 1]:
            step += kicks
        level[k] = level[k - 1] + step if k in needed else level[k - 1]
    return plan, roles, codes, needed, sample, level


def test_integral_fit_recovers_gains_memories_and_decay():
    gains = {0: 0.0030, 16: 0.0055, 32: 0.0080, 48: 0.0105, 63: 0.0125}
    memories = {0: -0.0004, 16: -0.0007, 32: -0.0010, 48: -0.0013, 63: -0.0015}
    plan, roles, codes, needed, sample, level = made_up_paths_run(gains, memories, 0.15, kicks=4e-4)
    rows = [k for k in blocks.fit_cycles(roles, codes, needed) if roles[k].startswith(("gain_", "drift_mid"))]
    fit = blocks.fit_integral(sample, level, codes, rows)
    assert fit["decay"] == pytest.approx(0.15, abs=1e-3)
    assert fit["gain"] == pytest.approx(gains, rel=2e-3)
    assert fit["memory"] == pytest.approx(memories, rel=1e-2)
    assert fit["drift"] == pytest.approx(2e-5, rel=1e-2)
    steady = fit["gain"][32] + fit["memory"][32] / (1 - fit["decay"])
    assert steady == pytest.approx(0.008 - 0.001 / 0.85, rel=2e-3)

    # the kicked first updates after each change of trim are left out of the rows
    for k in rows:
        assert codes[k - 1] == codes[k - 2] == codes[k] and not roles[k - 1].startswith(("release", "preset"))
    # the model's steps at the fitted cycles follow the run
    predicted = blocks.integral_steps(fit, sample, codes, rows) + fit["drift"]
    assert predicted == pytest.approx(np.diff(level)[np.array(rows) - 1], abs=1e-7)

    # with no memory the decay is not needed, and the gains come out alone
    plan, roles, codes, needed, sample, level = made_up_paths_run(gains, dict.fromkeys(gains, 0.0), 0.0)
    fit = blocks.fit_integral(sample, level, codes, rows)
    assert fit["gain"] == pytest.approx(gains, rel=1e-6)
    assert max(abs(value) for value in fit["memory"].values()) < 1e-8


def test_integral_fit_of_the_middle_codes_alone():
    gains = {16: 0.0055, 32: 0.0080, 48: 0.0105}
    memories = {16: -0.0007, 32: -0.0010, 48: -0.0013}
    plan, roles, codes, needed, sample, level = made_up_paths_run(gains, memories, 0.15, kicks=4e-4,
                                                                  codes=blocks.MIDDLE_CODES)
    assert len(plan) == 48 - 2 * 6
    rows = [k for k in blocks.fit_cycles(roles, codes, needed) if roles[k].startswith(("gain_", "drift_mid"))]
    fit = blocks.fit_integral(sample, level, codes, rows)
    assert fit["decay"] == pytest.approx(0.15, abs=1e-3)
    assert fit["gain"] == pytest.approx(gains, rel=2e-3)
    with pytest.raises(blocks.BenchError, match="hold 32"):
        blocks.measure_blocks(None, codes=(0, 16, 48))


def test_integral_fit_needs_both_signs_numbers_and_cycles_of_the_run():
    gains = dict.fromkeys(blocks.GAIN_CODES, 0.008)
    memories = dict.fromkeys(blocks.GAIN_CODES, -0.001)
    plan, roles, codes, needed, sample, level = made_up_paths_run(gains, memories, 0.2)
    rows = [k for k in blocks.fit_cycles(roles, codes, needed) if roles[k].startswith(("gain_", "drift_mid"))]
    blocks.fit_integral(sample, level, codes, rows)

    # runs of one sign alone cannot tell a gain from its memory
    positive = [k for k in rows if not roles[k].startswith("gain_minus")]
    with pytest.raises(blocks.BenchError, match="one sign"):
        blocks.fit_integral(sample, level, codes, positive)
    # a level that is not a number
    garbled = level.copy()
    garbled[rows[3]] = np.nan
    with pytest.raises(blocks.BenchError, match="not a number"):
        blocks.fit_integral(sample, garbled, codes, rows)
    # cycles outside the run
    with pytest.raises(blocks.BenchError, match="outside"):
        blocks.fit_integral(sample, level, codes, rows + [len(level)])
    with pytest.raises(blocks.BenchError, match="outside"):
        blocks.fit_integral(sample, level, codes, [0] + rows)


def test_paths_plan_runs_each_code_in_runs_of_one_sign():
    plan = blocks.paths_plan()
    for code in blocks.GAIN_CODES:
        phases = [cycle["phase"] for cycle in plan if cycle["trim"] == code and cycle["role"].startswith("gain_")]
        assert phases == [blocks.STEP_PHASE] * 3 + [-blocks.STEP_PHASE] * 3
    roles = [cycle["role"] for cycle in plan]
    assert roles.count("drift_mid") == 4 and len(plan) == 48


def test_reference_mean_holds_across_every_phase_ramp():
    """REF's running integral, less its own ripple, keeps its level across each ramp of the paths
    run, where a ramp at the old change point shifts it."""
    f = blocks.F_REF
    period = 1 / f
    plan = blocks.paths_plan()
    timing = {"ph1_fall": 0.37e-9, "track_rise": 3.71e-9}
    mark = 1e-9
    time = np.arange(0, mark + len(plan) * period, 1e-12)

    def running_mean_levels(centres):
        phase = np.full(time.size, plan[0]["phase"])
        for k in range(1, len(plan)):
            old, new = plan[k - 1]["phase"], plan[k]["phase"]
            start = mark + (k - 1) * period + centres(old, new) - blocks.PHASE_RAMP / 2
            ramp = np.clip((time - start) / blocks.PHASE_RAMP, 0, 1)
            phase = np.where(time >= start, old + (new - old) * ramp, phase) if new != old else phase
        angle = 2 * math.pi * f * (time - mark) + phase
        integral = np.cumsum(np.sin(angle)) * 1e-12
        # the running integral less its own ripple, -cos/omega, at each sampling instant
        level = integral + np.cos(angle) / (2 * math.pi * f)
        instants = np.searchsorted(time, mark + np.arange(len(plan)) * period)
        return level[instants]

    for centre in (blocks.ramp_centre(0.0, 0.3), blocks.ramp_centre(-0.35, 0.35)):
        assert timing["ph1_fall"] < centre - blocks.PHASE_RAMP / 2 and centre + blocks.PHASE_RAMP / 2 < timing["track_rise"]
    centred = running_mean_levels(blocks.ramp_centre)
    amplitude = period / (2 * math.pi)
    assert np.ptp(centred) < 0.01 * amplitude
    old_point = running_mean_levels(lambda old, new: 0.5 * (2.36e-9 + 3.71e-9))
    assert np.ptp(old_point) > 0.1 * amplitude


def test_curve_levels_hold_the_presets_and_thirds_between():
    presets = {"low": 0.22, "mid": 0.325, "high": 0.43}
    levels = blocks.curve_levels(presets)
    assert len(levels) == 7 and levels[0] == 0.22 and levels[3] == 0.325 and levels[6] == 0.43
    assert np.diff(levels) == pytest.approx([0.035] * 6)


def test_seven_levels_carry_a_curve_whose_local_slope_is_known():
    """A ring curve that bends like the control leg: the model's curve through the seven levels
    gives its local gain within a few percent across the window, where one through the presets
    alone misses it by tens of percent."""
    from sisal.model import _Curve
    presets = {"low": 0.22, "mid": 0.325, "high": 0.43}
    ring = lambda v: 4e9 + 3e9 * math.tanh((v - 0.33) / 0.08)
    slope = lambda v: 3e9 / 0.08 / math.cosh((v - 0.33) / 0.08) ** 2
    levels = blocks.curve_levels(presets)
    seven = _Curve(levels, [ring(v) for v in levels])
    three = _Curve([0.22, 0.325, 0.43], [ring(v) for v in (0.22, 0.325, 0.43)])
    for v in (0.30, 0.32, 0.34, 0.36):
        assert seven.slope(v) == pytest.approx(slope(v), rel=0.07)
    assert max(abs(three.slope(v) / slope(v) - 1) for v in (0.30, 0.32, 0.34, 0.36)) > 0.25


def test_xp_gain_of_a_step_on_a_known_line():
    line = lambda xp, level: 5.8e9 + 1.7e9 * (xp - blocks.REF_CM) + 2e9 * (level - 0.3)
    table = {}
    for level in (0.22, 0.325):
        for xp in (blocks.REF_CM - blocks.XP_STEP, blocks.REF_CM + blocks.XP_STEP):
            table[(24, level, xp, 32)] = line(xp, level)
    assert blocks.xp_gain(table, 24, 0.22) == pytest.approx(1.7e9, rel=1e-9)
    assert blocks.xp_gain(table, 24, 0.325) == pytest.approx(1.7e9, rel=1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.xp_gain(table, 24, 0.43)
    table[(24, 0.22, blocks.REF_CM + blocks.XP_STEP, 32)] = float("nan")
    with pytest.raises(blocks.BenchError):
        blocks.xp_gain(table, 24, 0.22)


def test_common_mode_fit_recovers_gain_and_leak():
    sample = np.array([0.0, 0.12, -0.09, 0.12, -0.09, 0.01, 0.01, 0.01, 0.12, 0.12])
    common = np.zeros(sample.size)
    common[0] = 0.350
    for k in range(1, sample.size):
        common[k] = common[k - 1] + 0.014 * sample[k] - 0.3 * (common[k - 1] - 0.350)
    gain, leak = blocks.fit_common(sample, common, list(range(1, sample.size)))
    assert gain == pytest.approx(0.014, rel=1e-6)
    assert leak == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(blocks.BenchError):
        blocks.fit_common(np.zeros(5), np.full(5, 0.35), [1, 2, 3, 4])
