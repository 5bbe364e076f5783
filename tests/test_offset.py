import math

import numpy as np
import pytest

from sisal import offset
from sisal.measure import MeasurementError
from sisal.offset import BenchError

PS = 1e-12
VDD = 0.665
SCHEDULE = offset.Schedule(settle_first=4, settle_second=3, measured=3, shifts=(25 * PS, -5 * PS))


# Threshold sigma and draws

def test_sigma_of_one_fin_at_minimum_length():
    assert offset.sigma_volts(1, 20e-9) == pytest.approx(26.63e-3, rel=1e-3)


def test_sigma_falls_with_the_root_of_the_area():
    one = offset.sigma_volts(1, 20e-9)
    assert offset.sigma_volts(4, 20e-9) == pytest.approx(one / 2)
    assert offset.sigma_volts(2, 40e-9) == pytest.approx(one / 2)


@pytest.mark.parametrize("nfin, length", [(0, 20e-9), (1, 0), (-2, 20e-9), (math.nan, 20e-9)])
def test_sigma_refuses_a_device_with_no_area(nfin, length):
    with pytest.raises(BenchError):
        offset.sigma_volts(nfin, length)


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("80N", 80e-9), ("1.5f", 1.5e-15),
                                         ("2", 2.0), ("1meg", 1e6), ("3e-9", 3e-9)])
def test_spice_numbers(text, value):
    assert offset.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{n}", "twenty", "", "2 3", "n20"])
def test_spice_number_refuses_an_expression_or_word(text):
    with pytest.raises(BenchError):
        offset.spice_number(text)


CELL = """* a cell
.subckt pair VDD VSS A B Y
Nm1 Y A VSS VSS nmos_slvt l=20n nfin=1  $ input
Nm2 Y B VSS VSS nmos_slvt
+ l=40n nfin=4
C1 Y VSS {1f*cscale}
.ends pair
"""


def test_every_device_gets_its_draw_and_nothing_else_changes():
    cells = offset.subcircuits(CELL)
    text, draws = offset.mismatched(cells, ["pair"], seed=3)
    lines = text.splitlines()
    assert lines[0] == ".subckt pair vdd vss a b y"
    assert [cell for cell, *_ in draws] == ["pair", "pair"]
    assert draws[0][2] == pytest.approx(26.63e-3, rel=1e-3)
    assert draws[1][2] == pytest.approx(26.63e-3 / math.sqrt(8), rel=1e-3)
    for line, (_, device, _, value) in zip(lines[1:3], draws):
        assert line.startswith(device)
        assert line.endswith(f"delvtrand={value:.6e}")
    assert lines[3] == "C1 Y VSS {1f*cscale}"


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    cells = offset.subcircuits(CELL)
    first = offset.mismatched(cells, ["pair"], seed=5)
    assert offset.mismatched(cells, ["pair"], seed=5) == first
    assert offset.mismatched(cells, ["pair"], seed=6)[1] != first[1]
    assert all(value == 0 for *_, value in offset.mismatched(cells, ["pair"], seed=0)[1])


def test_draws_follow_the_stated_sigma():
    body = [f"Nm{i} d g s b nmos_rvt l=20n nfin=1" for i in range(2000)]
    values = np.array([value for *_, value in offset.device_draws("big", body, seed=1)])
    assert np.std(values) == pytest.approx(26.63e-3, rel=0.05)
    assert abs(np.mean(values)) < 3 * 26.63e-3 / math.sqrt(values.size)


def test_a_device_with_no_size_fails():
    with pytest.raises(BenchError, match="nfin or l"):
        offset.device_draws("bad", ["Nm1 d g s b nmos_rvt l=20n"], seed=1)


def test_a_cell_used_twice_fails():
    cells = offset.subcircuits(CELL + ".subckt two A\nx1 A A A A A pair\nx2 A A A A A pair\n.ends two\n")
    names = offset.hierarchy(cells, ["two"])
    assert names == ["pair", "two"]
    with pytest.raises(BenchError, match="used 2 times"):
        offset.single_use(cells, names, [("xt", ["a"], "two")])


# Wiring from the top level

TOP = """.subckt sisal VDD VSS REF PRESET
xs VDD VSS REF track ph1 vcmr xi xp sampler
xi VDD VSS xi vcmr ph1 ph2 PRESET vctrl integrator
xq VDD VSS xp vcmr prop
xr VDD VSS vctrl ringout ring
.ends sisal
"""


def test_phase_path_takes_the_blocks_as_wired():
    chosen = offset.phase_path(TOP, blocks=("sampler", "integrator"))
    assert [name for name, _, _ in chosen] == ["xs", "xi"]
    assert chosen[1][1] == ["vdd", "vss", "xi", "vcmr", "ph1", "ph2", "preset", "vctrl"]


def test_phase_path_refuses_a_missing_block():
    with pytest.raises(BenchError, match="counter"):
        offset.phase_path(TOP, blocks=("sampler", "counter"))


def test_a_net_on_one_block_needs_a_stand_in():
    chosen = offset.phase_path(TOP, blocks=("sampler", "integrator", "prop"))
    table = dict(offset.STAND_INS)
    assert offset.stand_ins(chosen, table)
    del table["ph2"]
    with pytest.raises(BenchError, match="ph2"):
        offset.stand_ins(chosen, table)


def test_the_real_top_level_has_a_stand_in_for_every_outside_net():
    text = open(offset.TOP_FILE).read()
    chosen = offset.phase_path(text)
    assert {cell for _, _, cell in chosen} == set(offset.BLOCKS)
    assert offset.stand_ins(chosen)


# Figures from waveforms

def synthetic_run(zero, gain=4e6, delay=8 * PS, fall=40 * PS, step=2 * PS, creep=0.0):
    """REF, the sampler's gate, VCTRL and its reference for two phases with a known zero of the drift.

    The gate ramps linearly through VDD and falls through VDD/2 `delay` after each mark. VCTRL
    steps after each sample by gain times the phase error's excess over `zero`, and also follows
    a reference that creeps by `creep` volts a second.
    """
    stop = SCHEDULE.stop
    time = np.arange(0, stop, step)
    jump = offset.MARK + SCHEDULE.jump_cycle * offset.PERIOD
    shift = np.where(time < jump, SCHEDULE.shifts[0], SCHEDULE.shifts[1])
    ref = offset.REF_CM + offset.REF_PEAK * np.sin(2 * np.pi * offset.F_REF * (time - offset.MARK - shift))

    marks = offset.MARK + delay + np.arange(SCHEDULE.cycles) * offset.PERIOD
    phase = np.mod(time - marks[0] + offset.PERIOD / 2, offset.PERIOD) - offset.PERIOD / 2
    gate = np.clip(VDD / 2 - VDD * phase / fall, 0, VDD)
    gate[phase < -offset.PERIOD / 2 + 100 * PS] = 0

    reference = offset.REF_CM + creep * time + 0.8e-3 * np.sin(2 * np.pi * offset.F_REF * time)
    vctrl = 0.3 + reference - offset.REF_CM
    for k, mark in enumerate(marks):
        error = delay - np.where(mark < jump, SCHEDULE.shifts[0], SCHEDULE.shifts[1])
        vctrl[time > mark + 2.3e-9] += gain * (error - zero)
    return {"time": time, "ref": ref, "gate": gate, "vctrl": vctrl, "reference": reference}


@pytest.mark.parametrize("zero", [-11 * PS, 0.0, 6 * PS])
def test_zero_of_the_drift_is_found_as_a_phase_error(zero):
    figures = offset.seed_figures(synthetic_run(zero), VDD, SCHEDULE)
    assert figures["error_a"] == pytest.approx(8 * PS - 25 * PS, abs=0.05 * PS)
    assert figures["error_b"] == pytest.approx(8 * PS + 5 * PS, abs=0.05 * PS)
    assert figures["slope"] == pytest.approx(4e6, rel=1e-3)
    assert figures["spe"] == pytest.approx(zero, abs=0.05 * PS)


def test_zero_does_not_follow_a_creeping_reference():
    still = offset.seed_figures(synthetic_run(-4 * PS), VDD, SCHEDULE)
    creeping = offset.seed_figures(synthetic_run(-4 * PS, creep=2e3), VDD, SCHEDULE)
    assert creeping["spe"] == pytest.approx(still["spe"], abs=0.05 * PS)
    assert creeping["slope"] == pytest.approx(still["slope"], rel=1e-3)


def test_zero_does_not_follow_the_gain():
    low = offset.seed_figures(synthetic_run(-4 * PS, gain=2e6), VDD, SCHEDULE)
    high = offset.seed_figures(synthetic_run(-4 * PS, gain=8e6), VDD, SCHEDULE)
    assert high["slope"] == pytest.approx(4 * low["slope"], rel=1e-3)
    assert low["spe"] == pytest.approx(high["spe"], abs=0.05 * PS)


def test_a_drift_that_falls_with_a_later_sample_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        offset.seed_figures(synthetic_run(0.0, gain=-4e6), VDD, SCHEDULE)


def test_a_missing_sampling_instant_fails():
    waves = synthetic_run(0.0)
    waves["gate"][waves["time"] > 20e-9] = VDD
    with pytest.raises(MeasurementError):
        offset.seed_figures(waves, VDD, SCHEDULE)


@pytest.mark.parametrize("a, b, zero", [((-10, -7), (20, 23), -3), ((20, 23), (-10, -7), -3),
                                        ((-10, -14), (20, 46), -3), ((0, 2), (10, 4), -10)])
def test_zero_drift_line(a, b, zero):
    assert offset.zero_drift(a[0], a[1], b[0], b[1]) == pytest.approx(zero)


@pytest.mark.parametrize("a, b", [((0, 1), (0, 2)), ((0, 2), (10, 1)), ((0, 1), (10, 1))])
def test_zero_drift_refuses_a_flat_or_falling_line(a, b):
    with pytest.raises(MeasurementError):
        offset.zero_drift(a[0], a[1], b[0], b[1])


@pytest.mark.parametrize("values, expected", [([-8, 5], -8), ([5, -8], -8), ([8, -5], 8),
                                              ([-5, 8], 8), ([1, -2, 3, -9, 4], -9)])
def test_worst_by_magnitude_keeps_the_sign(values, expected):
    assert offset.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1, math.nan], [math.inf]])
def test_worst_refuses_nothing_or_not_finite(values):
    with pytest.raises(MeasurementError):
        offset.worst(values)


# Result files

def write(path, text):
    path.write_text(text)
    return path


def test_waveforms_are_read_by_column(tmp_path):
    path = write(tmp_path / "offset.dat",
                 "time v(ref) v(track) v(vctrl) v(vcmr)\n0 0.1 0.7 0.3 0.35\n1e-12 0.2 0.6 0.31 0.36\n")
    waves = offset.read_waveforms(path)
    assert waves["gate"].tolist() == [0.7, 0.6]
    assert waves["vctrl"][1] == pytest.approx(0.31)
    assert waves["reference"][1] == pytest.approx(0.36)


@pytest.mark.parametrize("text", [
    "",
    "time v(ref) v(track) v(vctrl) v(vcmr)\n0 0.1 0.7 0.3 0.35\n",
    "time v(ref) v(track) v(vctrl)\n0 0.1 0.7 0.3\n1e-12 0.2 0.6 0.3\n",
    "time v(ref) v(track) v(vctrl) v(vcmr)\n0 0.1 0.7 0.3 0.35\n1e-12 0.2 0.6 0.35\n",
    "time v(ref) v(track) v(vctrl) v(vcmr)\n0 0.1 0.7 0.3 0.35\n1e-12 0.2 nan 0.3 0.35\n",
    "time v(ref) v(track) v(vctrl) v(vcmr)\n0 0.1 0.7 0.3 0.35\n1e-12 0.2 0.6 x 0.35\n",
])
def test_a_short_or_garbled_record_fails(tmp_path, text):
    with pytest.raises(BenchError):
        offset.read_waveforms(write(tmp_path / "offset.dat", text))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        offset.read_waveforms(tmp_path / "offset.dat")


def test_the_command_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset.main([]) != 0


def test_a_failing_simulation_fails_the_command(tmp_path, monkeypatch):
    header = write(tmp_path / "header.spice", "* no models\n.param vdd=0.665 rscale=1 cscale=1 cwire=0\n")
    netlist = write(tmp_path / "cells.spice", "* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert offset.main(["--seeds", "1"]) == 1


def test_the_sampling_gate_is_the_nmos_switch_on_ref():
    cells = offset.subcircuits(""".subckt sampler VDD VSS REF TRACK PH1 VCMR XI XP
Ninv TN TRACK VSS VSS nmos_slvt l=20n nfin=4
Nsn REF TN HOLD VSS nmos_slvt l=20n nfin=32
Nsp REF TP HOLD VDD pmos_slvt l=20n nfin=32
Nxin HOLD PH1 XI VSS nmos_lvt l=20n nfin=2
.ends sampler
""")
    chosen = [("xs", ["vdd", "vss", "ref", "track", "ph1", "vcmr", "xi", "xp"], "sampler")]
    assert offset.sampling_gate(cells, chosen) == "xs.tn"
    cells["sampler"][1][1] = "Nsn REF TRACK HOLD VSS nmos_slvt l=20n nfin=32"
    assert offset.sampling_gate(cells, chosen) == "track"
    cells["sampler"][1].append("Nsn2 HOLD TRACK REF VSS nmos_slvt l=20n nfin=32")
    with pytest.raises(BenchError, match="found 2"):
        offset.sampling_gate(cells, chosen)


def project_cells():
    text = "\n".join(open(f"spice/{name}.sp").read() for name in ("sampler", "ota", "prop", "integrator"))
    return offset.subcircuits(text)


@pytest.mark.parametrize("trim", [32, 0, 63])
def test_the_deck_of_the_project_drives_the_trim_code(trim):
    cells = project_cells()
    chosen = offset.phase_path(open(offset.TOP_FILE).read())
    schedule = offset.Schedule(trim=trim)
    text = offset.deck("header.spice", "cells.spice", chosen, schedule, cells)
    for bit in range(6):
        level = "0" if trim >> bit & 1 else "vdd"
        assert f"xdtrim{bit} vdd 0 {level} trim{bit} offset_inv" in text
    assert f".tran 1p {schedule.stop:.9g} 0 {schedule.max_step:.9g} uic" in text
    assert "wrdata offset.dat v(ref) v(track) v(vctrl) v(vcmr)" in text


def test_fine_points_cover_every_edge_and_stay_in_the_run():
    schedule = offset.Schedule()
    times = np.array([float(word) for word in offset.fine_points(schedule).split()[0::2]])
    assert np.all(np.diff(times) > 0)
    assert times[0] > 0 and times[-1] < schedule.stop
    for cycle in range(schedule.cycles):
        mark = offset.MARK + cycle * offset.PERIOD
        assert np.min(np.abs(times - mark)) < 0.6e-12
        for edge in offset.FINE_EDGES:
            # each gate input's ramp and the output edge that follows within 60 ps
            for lag in (0.0, 20 * PS, 60 * PS):
                if 0 < mark + edge + lag < schedule.stop:
                    assert np.min(np.abs(times - (mark + edge + lag))) < 0.6e-12


# Phase stand-ins

def test_an_input_pulse_is_high_between_its_edges():
    line = offset.input_pulse("Vph2", "nph2", (2000 * PS, 2300 * PS))
    assert line == "Vph2 nph2 0 pulse(0 {vdd} {tmark+2000p} 2e-11 2e-11 2.8e-10 {tref})"
    assert offset.input_pulse("Vt", "nt", (-315 * PS, -18 * PS)).startswith("Vt nt 0 pulse(0 {vdd} {tmark-315p}")


@pytest.mark.parametrize("edges", [(300 * PS, 310 * PS), (400 * PS, 300 * PS), (0.0, 4000 * PS),
                                   (-1.2e-9, 0.0), (math.nan, 300 * PS), ("early", "late"),
                                   (300 * PS,)])
def test_an_input_pulse_that_cannot_be_drawn_fails(edges):
    with pytest.raises(BenchError):
        offset.input_pulse("Vx", "nx", edges)


def test_the_phases_come_from_the_counters_gates():
    cells = project_cells()
    chosen = offset.phase_path(open(offset.TOP_FILE).read())
    text = offset.deck("header.spice", "cells.spice", chosen, offset.Schedule(), cells)
    assert "xdtrack vdd 0 ntrack track offset_track" in text
    assert "xdph1 vdd 0 track ntrack nph1 ph1 offset_ph1" in text
    assert "xdph2 vdd 0 nph2 ph2 offset_ph2" in text
    for cell in ("offset_track", "offset_ph1", "offset_ph2"):
        assert f".subckt {cell} " in text and f".ends {cell}" in text
    assert "v(xdtrack.trackb)={vdd}" in text and "v(ph1)={vdd}" in text


def test_a_phase_from_a_plain_source_gets_no_start_inside_the_gate(monkeypatch):
    monkeypatch.setitem(offset.STAND_INS, "ph2", "Vph2 ph2 0 0")
    cells = project_cells()
    chosen = offset.phase_path(open(offset.TOP_FILE).read())
    text = offset.deck("header.spice", "cells.spice", chosen, offset.Schedule(), cells)
    assert "xdph2." not in text and "v(ph2)={0}" in text


def test_the_reference_is_the_net_on_the_integrators_reference_port():
    cells = project_cells()
    chosen = offset.phase_path(open(offset.TOP_FILE).read())
    assert offset.reference_net(cells, chosen) == "vcmr"
    rewired = [(name, [("vrefh" if net == "vcmr" else net) for net in nets], cell)
               for name, nets, cell in chosen]
    assert offset.reference_net(cells, rewired) == "vrefh"
    with pytest.raises(BenchError):
        offset.reference_net(cells, [entry for entry in chosen if entry[2] != "integrator"])


def test_draws_can_be_held_to_some_cells():
    cells = offset.subcircuits(CELL + CELL.replace("pair", "other"))
    _, draws = offset.mismatched(cells, ["pair", "other"], seed=4, only=("other",))
    assert all(value == 0 for cell, _, _, value in draws if cell == "pair")
    assert all(value != 0 for cell, _, _, value in draws if cell == "other")
    _, every = offset.mismatched(cells, ["pair", "other"], seed=4)
    assert [d for d in every if d[0] == "other"] == [d for d in draws if d[0] == "other"]


def test_systematic_at_refuses_vctrl_outside_supply(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.systematic_at("header.spice", "cells.spice", tmp_path, 0.7, 0.75)
    with pytest.raises(offset.BenchError):
        offset.systematic_at("header.spice", "cells.spice", tmp_path, 0.7, -0.01)
