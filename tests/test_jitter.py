import math

import numpy as np
import pytest

from sisal import jitter
from sisal.model import LoopParams, lock_point

PERIOD = 1 / 6e9
VDD = 0.7


def ring_waveform(kicks, stop, isf, steps=200, start=0.0):
    """Three stage nodes as sinusoids a third of a period apart, whose phase jumps by isf(θ)·q at
    each (time, charge) kick, θ being the phase of n1 at the kick."""
    time = np.arange(start, stop, PERIOD / steps)
    omega = 2 * math.pi / PERIOD
    phase = np.zeros_like(time)
    total = 0.0
    for when, charge in sorted(kicks):
        theta = (omega * when + total) % (2 * math.pi)
        jump = isf(theta) * charge
        phase[time >= when] += jump
        total += jump
    data = {"time": time}
    for index, node in enumerate(("n1", "n2", "n3")):
        data[f"v(xring.{node})"] = VDD / 2 + VDD / 2 * np.sin(omega * time + phase - index * 2 * math.pi / 3)
    return data


def read_isf(plan, data, begin=0.0):
    crossings = jitter.ring_crossings(data, VDD)
    shifts = jitter.kick_shifts(crossings, [time for time, _, _ in plan], PERIOD, begin)
    return shifts, jitter.isf_table(plan, shifts)


# ISF from kicks

def test_isf_read_from_a_known_waveform():
    def isf(theta):
        return 4e12 * math.sin(theta) + 1e12

    plan = jitter.kick_plan(PERIOD, 2 * PERIOD, nodes=("n1",), per_node=20)
    data = ring_waveform([(time, charge) for time, _, charge in plan], plan[-1][0] + 3 * PERIOD, isf)
    shifts, table = read_isf(plan, data)
    rows = table["n1"]
    expected = np.array([isf(theta) for theta in rows[:, 0]])
    assert rows.shape == (jitter.KICKS_PER_NODE, 3)
    assert np.max(np.abs(rows[:, 1] - expected)) < 0.02 * 5e12
    assert shifts["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_a_kick_that_advances_the_ring_reads_positive():
    for jump in (+0.02, -0.01):
        plan = [(10.3 * PERIOD, "n1", 1e-15)]
        data = ring_waveform([(plan[0][0], 1e-15)], 20 * PERIOD, lambda theta: jump / 1e-15)
        shifts, table = read_isf(plan, data)
        assert shifts["shifts"][0] == pytest.approx(jump, rel=0.01)
        assert table["n1"][0, 0] == pytest.approx(2 * math.pi * 0.3, abs=0.01)


def test_kicks_step_through_the_cycle_on_every_node():
    plan = jitter.kick_plan(PERIOD, 0.0)
    times = np.array([time for time, _, _ in plan])
    assert len(plan) == len(jitter.KICK_NODES) * jitter.KICKS_PER_NODE
    assert np.min(np.diff(times)) >= jitter.KICK_GAP * PERIOD * (1 - 1e-9)
    assert np.max(np.diff(times)) < (jitter.KICK_GAP + 0.1) * PERIOD
    for node in jitter.KICK_NODES:
        phases = sorted((time / PERIOD) % 1 for time, kicked, _ in plan if kicked == node)
        assert len(phases) == jitter.KICKS_PER_NODE
        assert phases[0] < 0.05 and phases[-1] > 0.95
        assert np.max(np.diff(phases)) < 1.5 / jitter.KICKS_PER_NODE


# Noise through the ISF

def noise_runs(instants, densities):
    """Noise runs as ngspice lists them, each generator and the output as a square root."""
    runs = []
    for m in range(instants):
        run = {"frequency": np.array([1e5, 1e6, 1e7])}
        for name, values in densities.items():
            run[name] = np.sqrt(values[m])
        run["onoise_spectrum"] = np.sqrt(sum(values[m] for values in densities.values()))
        runs.append(run)
    return runs


def test_white_noise_goes_through_the_isf_rms_and_flicker_through_its_mean():
    count = 32
    theta = 2 * math.pi * np.arange(count) / count
    zero = np.zeros(count)
    isf = {"n1": 3e12 * np.cos(theta) + 1e12, "n2": zero, "n3": zero, "vp": zero, "iprop": zero}
    white, flicker = 1e-24, 1e-20
    factor = jitter.WEIGHTS["n1"] ** 2
    densities = {
        "onoise_n.xring.nn2_id": [np.full(3, white * factor)] * count,
        "onoise_n.xring.nn2_1overf": [flicker * factor * 1e5 / np.array([1e5, 1e6, 1e7])] * count,
    }
    ring = jitter.RingNoise(isf, noise_runs(count, densities), {"nn2": ("n1", "vss")})
    assert ring.white["ring"] == pytest.approx(white * (1e24 + 9e24 / 2), rel=1e-6)
    coefficient = ring.flicker["ring"]
    assert coefficient == pytest.approx((1e12) ** 2 * flicker * 1e5, rel=1e-6)
    rate = ring.white["ring"] + coefficient / 1e6
    assert ring.phase("ring", [1e6])[0] == pytest.approx(rate / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_a_device_across_two_held_nodes_sees_the_isf_difference():
    count = 8
    theta = 2 * math.pi * np.arange(count) / count
    same = 2e12 * np.sin(theta)
    zero = np.zeros(count)
    isf = {"n1": same, "n2": same, "n3": zero, "vp": zero, "iprop": zero}
    factor = (jitter.WEIGHTS["n2"] - jitter.WEIGHTS["n1"]) ** 2
    densities = {"onoise_n.xring.nx_id": [np.full(3, 1e-24 * factor)] * count}
    ring = jitter.RingNoise(isf, noise_runs(count, densities), {"nx": ("n2", "n1")})
    assert ring.white["ring"] == pytest.approx(0.0, abs=1e-30)


def test_flicker_and_white_parts_of_one_generator():
    frequencies = np.array([1e5, 1e6, 1e7])
    densities = np.array([3e-15 / frequencies + 2e-22, 1e-15 / frequencies])
    flicker, white = jitter.split_flicker(frequencies, densities)
    assert flicker == pytest.approx([3e-15, 1e-15], rel=1e-6)
    assert white == pytest.approx([2e-22, 0.0], abs=1e-27)


# Integration and loop shaping

def test_integral_of_a_known_density():
    offsets = jitter.offset_grid()
    level = 1e-30
    assert jitter.rms_jitter(offsets, level * 1e12 / offsets ** 2) == pytest.approx(
        math.sqrt(level * 1e12 * (1 / 1e5 - 1 / 1e8)), rel=1e-3)
    assert jitter.rms_jitter(offsets, np.full(offsets.size, level)) == pytest.approx(
        math.sqrt(level * (1e8 - 1e5)), rel=1e-9)


def test_sampled_white_noise_keeps_its_variance_up_to_half_the_rate():
    offsets = np.linspace(1, 125e6, 2001)
    density = jitter.sampled_density(4e-24, np.ones(offsets.size), 250e6)
    assert jitter.rms_jitter(offsets, density) == pytest.approx(2e-12, rel=1e-3)


def linear_loop(kgp=0.185, kgi=0.0072):
    kvco = 2.4e9
    loop = 2 * math.pi * 0.3 * (kvco / 24) / 250e6
    params = LoopParams(
        f_ref=250e6, amplitude=0.3, bands={"10": [[0.2, 0.45], [6e9 - 0.125 * kvco, 6e9 + 0.125 * kvco]]},
        presets={"low": 0.22, "mid": 0.325, "high": 0.43}, clamp=[0.2, 0.45],
        gi=[kgi / loop] * 64, kp=[kgp / loop * kvco] * 64, update_p=0.0, update_i=0.0, leak=0.0,
        offset=0.0, divclk_delay=0.0, refclk_delay=0.0, generated_by="tests/test_jitter.py")
    return params, lock_point(params, 24, 10, 32)


def test_low_pass_and_high_pass_of_a_known_loop():
    kgp, kgi = 0.185, 0.0072
    params, point = linear_loop(kgp, kgi)
    offsets = np.array([1e5, 2e5, 1e6, 1e7, 1e8])
    gains = jitter.transfers(params, point, offsets)
    z = np.exp(2j * math.pi * offsets / 250e6)
    loop = (kgi * z + kgp * (z - 1)) / (z - 1) ** 2
    assert gains["both"] == pytest.approx(np.abs(loop / (1 + loop)), rel=1e-6)
    assert gains["high_pass"] == pytest.approx(np.abs(1 / (1 + loop)), rel=1e-6)
    assert gains["both"][0] == pytest.approx(1.0, abs=1e-3)
    assert gains["high_pass"][-1] == pytest.approx(1.0, abs=0.2)
    assert gains["high_pass"][1] / gains["high_pass"][0] == pytest.approx(4.0, rel=0.02)
    assert gains["both"][-1] < 0.3
    assert gains["integral"][0] > 10 * gains["proportional"][0]


def test_jitter_transfer_falls_by_3_db_at_the_model_bandwidth():
    from sisal.model import closed_loop
    params, point = linear_loop()
    bandwidth, _ = closed_loop(params, 24, 10, 32)
    at = jitter.transfers(params, point, np.array([bandwidth]))["both"][0]
    assert 20 * math.log10(at) == pytest.approx(-3.01, abs=0.05)


def test_a_vctrl_step_a_period_walks_the_phase_until_the_loop_holds_it():
    params, point = linear_loop()
    offsets = np.array([1e4, 2e4, 1e8])
    gains = jitter.transfers(params, point, offsets)["vctrl"]
    assert gains[1] / gains[0] == pytest.approx(2.0, rel=0.05)
    per_period = point["kv"] / point["f"] * params.period
    walk = per_period / abs(np.exp(2j * math.pi * 1e8 / 250e6) - 1)
    assert gains[2] == pytest.approx(walk, rel=0.5)


# Inputs that must fail

def test_missing_and_garbled_noise_output_fail(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "absent.raw")
    good = ("Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_n.xring.nn2_id\tnoise\n"
            "\t2\tonoise_spectrum\tnoise\nValues:\n0\t1e5\n\t2e-10\n\t2e-10\n1\t1e6\n\t3e-10\n\t3e-10\n")
    (tmp_path / "good.raw").write_text(good)
    vectors = jitter.read_raw(tmp_path / "good.raw")
    assert vectors["onoise_n.xring.nn2_id"] == pytest.approx([2e-10, 3e-10])
    sources = jitter.device_sources(vectors)
    assert list(sources) == [("n.xring.nn2", "id")]
    assert sources[("n.xring.nn2", "id")] == pytest.approx([4e-20, 9e-20])
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    with pytest.raises(jitter.JitterError, match="add up"):
        jitter.device_sources(vectors)
    (tmp_path / "short.raw").write_text(good.replace("\t3e-10\n\t3e-10\n", "\t3e-10\n"))
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_text(good.replace("3e-10", "3e-1x", 1))
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "garbled.raw")
    with pytest.raises(jitter.JitterError):
        jitter.device_sources({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_too_few_crossings_fail():
    plan = [(3.3 * PERIOD, "n1", 1e-15), (3.6 * PERIOD, "n1", 1e-15)]
    data = ring_waveform([(time, charge) for time, _, charge in plan], 8 * PERIOD, lambda theta: 1e12)
    with pytest.raises(jitter.JitterError):
        read_isf(plan, data)


def test_a_missed_edge_fails():
    plan = [(5.3 * PERIOD, "n1", 1e-15)]
    data = ring_waveform([(plan[0][0], 1e-15)], 12 * PERIOD, lambda theta: 1e12)
    crossings = jitter.ring_crossings(data, VDD)
    crossings["n2_rising"] = np.delete(crossings["n2_rising"], 3)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(crossings, [plan[0][0]], PERIOD, 0.0)


def test_netlist_without_the_ring_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt buffer VDD VSS IN OUT\nNp1 OUT IN VDD VDD pmos_rvt l=20n nfin=2\n.ends buffer\n")
    with pytest.raises(jitter.JitterError):
        jitter.terminals(path)
    path.write_text(".subckt ring VDD VSS n1\nNn2 n2 n1 IPROP VSS nmos_rvt l=40n nfin=64\n.ends ring\n")
    assert jitter.terminals(path) == {"nn2": ("n2", "iprop")}


def test_corner_values_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_CSCALE", "SIGNOFF_CWIRE", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(jitter.JitterError):
        jitter.corner_values()
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.2")
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(jitter.JitterError):
        jitter.corner_values()


def test_bands_that_do_not_rise_fail():
    with pytest.raises(jitter.JitterError):
        jitter.band_for({0: 3e9, 4: 2.9e9, 8: 4e9})
    assert jitter.band_for({0: 2.5e9, 16: 5e9, 31: 9e9}) in range(18, 22)


def test_paths_run_without_leak_leaves_out_only_the_side_presets():
    from sisal import blocks
    full, lean = blocks.paths_plan(), blocks.paths_plan(leak=False)
    roles = [cycle["role"] for cycle in lean]
    assert roles == [cycle["role"] for cycle in full][:len(lean)]
    assert len(full) - len(lean) == 10
    assert not any(role in ("drift_high", "drift_low") for role in roles)
    assert roles.count("drift_mid") == 4
