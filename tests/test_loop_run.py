import os
import sys
from pathlib import Path

import numpy as np
import pytest

from sisal import loop_report, loop_run
from tests.test_measure import PERIOD, PS, write_run

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"
CLEAN_LOG = "band 24: 5.9e9 Hz at 0.32 V\nsimulation interrupted\nloop deck finished\n"
EXTRA = {"step_deg": 10, "trim": 32, "band": 24, "vctrl_start": 0.331, "vctrl_step": 0.333,
         "settle_cycles": 8, "f_mid": 5.9e9, "v_mid": 0.325, "f_side": 6.8e9,
         "v_side": 0.43, "f_probe": 6.001e9, "v_probe": 0.332, "cycles_after_step": 19}


def corner_files(base):
    header = base / "header.sp"
    header.write_text(".include /kit/models.pm\n.temp 25\n.param vdd=0.7\n")
    netlist = base / "cells.spice"
    netlist.write_text("* The cells of bench loop\n.subckt ring VDD VSS\n.ends ring\n"
                       ".subckt bias VDD VSS\n.ends bias\n")
    return header, netlist


def prepared_run(base, offsets, step_cycle):
    folder = base / "prepared"
    folder.mkdir()
    write_run(folder, offsets, step_cycle)
    params = loop_report.read_params(folder / "loop.params")
    params.update(EXTRA)
    (folder / "loop.params").write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    (folder / "cpu.txt").write_text("1234.5\n")
    return folder


def run_fake(monkeypatch, base, run, log=CLEAN_LOG, code=0):
    (base / "fake.log").write_text(log)
    monkeypatch.setenv("FAKE_RUN", str(run))
    monkeypatch.setenv("FAKE_LOG", str(base / "fake.log"))
    monkeypatch.setenv("FAKE_EXIT", str(code))
    header, netlist = corner_files(base)
    fake = base / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    fake.chmod(0o755)
    return loop_run.run_loop(header, netlist, base / "work", ngspice=str(fake))


# Deck

def test_deck_takes_the_netlists_cells_and_keeps_the_others(tmp_path):
    header, netlist = corner_files(tmp_path)
    deck = loop_run.write_deck(header, netlist, tmp_path / "work").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(header.resolve()), str(netlist.resolve())]
    kept = {Path(path).name for path in includes[2:]}
    assert "ring.sp" not in kept and "bias.sp" not in kept
    assert {"sisal.sp", "integrator.sp", "counter.sp"} <= kept
    assert all(Path(path).is_file() for path in includes[2:])
    assert "$ROOT" not in deck and str(ROOT / "sisal" / "cpu_time.py") in deck
    assert deck.splitlines()[0].startswith("* SISAL closed loop")
    spiceinit = (tmp_path / "work" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "osdi " in spiceinit


def test_deck_settles_the_cycles_asked_before_the_step(tmp_path):
    header, netlist = corner_files(tmp_path)
    deck = loop_run.write_deck(header, netlist, tmp_path / "work").read_text()
    assert "$SETTLE_CYCLES" not in deck and "let least = 8\n" in deck
    deck = loop_run.write_deck(header, netlist, tmp_path / "work", settle_cycles=16).read_text()
    assert "let least = 16\n" in deck
    assert f"shell env PYTHONPATH={ROOT} python3 -m sisal.bench after-step" in deck
    for wrong in (4, 8.5, True, 100):
        with pytest.raises(loop_run.LoopRunError, match="8 to 64 cycles"):
            loop_run.write_deck(header, netlist, tmp_path / "work", settle_cycles=wrong)


def test_deck_refuses_a_missing_netlist(tmp_path):
    header, netlist = corner_files(tmp_path)
    netlist.unlink()
    with pytest.raises(loop_run.LoopRunError, match="missing"):
        loop_run.write_deck(header, netlist, tmp_path / "work")


# Log

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "tran simulation(s) aborted",
    "Error: measure  edge_b  when : out of interval",
    " meas tran edge_b when v(xdut.ringout)=0.35 rise=12 failed!",
])
def test_log_with_an_abort_fails(line):
    with pytest.raises(loop_run.LoopRunError, match="log line 2"):
        loop_run.check_log(f"band 16: 5.2e9 Hz\n{line}\nloop deck finished\n")


def test_log_of_an_unfinished_deck_fails():
    loop_run.check_log(CLEAN_LOG)
    with pytest.raises(loop_run.LoopRunError, match="did not finish"):
        loop_run.check_log("band 16: 5.2e9 Hz\n")


# Whole run

def test_run_returns_the_sequence_and_the_state_at_the_step(tmp_path, monkeypatch):
    offsets = 110 * np.exp(-np.arange(24) / 4.0) * PS
    offsets[:4] = [-3 * PS, -2 * PS, -1 * PS, 2 * PS]
    run = prepared_run(tmp_path, offsets, step_cycle=4)
    result = run_fake(monkeypatch, tmp_path, run)

    assert result.n == 24 and result.trim == 32 and result.band == 24
    assert result.step_deg == 10 and result.settle_cycles == 8 and result.after_step == 19
    assert result.t_step == pytest.approx(4.5 * PERIOD)
    # The first instant comes 3 ps before REF's first crossing and is counted.
    assert result.cycle_times.size == result.phase_errors.size == 24
    assert result.cycle_times == pytest.approx((np.arange(24) + 1) * PERIOD + offsets, abs=0.05 * PS)
    assert result.phase_errors == pytest.approx(offsets, abs=0.05 * PS)
    assert result.phase_error_at_step == pytest.approx(2 * PS, abs=0.05 * PS)
    assert result.vctrl_at_step == 0.333 and result.vctrl_start == 0.331
    assert result.lock_ps == pytest.approx(np.ptp(offsets[-16:]) / PS, abs=0.05)
    assert result.power_mw == pytest.approx(2.8, rel=2e-3)
    assert result.spur_dbc == pytest.approx(-40.0, abs=0.3)
    assert result.presets["f_mid"] == 5.9e9 and result.presets["v_side"] == 0.43
    assert result.cpu_seconds >= 0
    assert (tmp_path / "work" / "phase_error.csv").is_file()


@pytest.mark.parametrize("log, code, message", [
    (CLEAN_LOG, 1, "exited with code 1"),
    ("doAnalyses: Timestep too small\nloop deck finished\n", 0, "Timestep too small"),
    ("band 24: 5.9e9 Hz\n", 0, "did not finish"),
])
def test_run_raises_on_a_failed_simulation(tmp_path, monkeypatch, log, code, message):
    run = prepared_run(tmp_path, np.zeros(24) * PS, step_cycle=4)
    with pytest.raises(loop_run.LoopRunError, match=message):
        run_fake(monkeypatch, tmp_path, run, log, code)


@pytest.mark.parametrize("damage", ["no data", "no vctrl_step", "short after the step"])
def test_run_raises_on_unreadable_output(tmp_path, monkeypatch, damage):
    run = prepared_run(tmp_path, np.zeros(24) * PS, step_cycle=4 if damage != "short after the step" else 12)
    if damage == "no data":
        (run / "loop.dat").unlink()
    elif damage == "no vctrl_step":
        params = run / "loop.params"
        params.write_text("".join(line for line in params.read_text().splitlines(True)
                                  if not line.startswith("vctrl_step")))
    with pytest.raises(loop_run.LoopRunError):
        run_fake(monkeypatch, tmp_path, run)


def test_run_raises_when_ngspice_is_missing(tmp_path):
    header, netlist = corner_files(tmp_path)
    with pytest.raises(loop_run.LoopRunError, match="cannot start"):
        loop_run.run_loop(header, netlist, tmp_path / "work", ngspice=str(tmp_path / "none"))


# CPU time

def test_cpu_time_of_a_run_is_read_strictly(tmp_path):
    path = tmp_path / "cpu.txt"
    assert loop_report.read_cpu_seconds(path) is None
    path.write_text("1325.40\n")
    assert loop_report.read_cpu_seconds(path) == 1325.4
    for garbled in ("", "12:05\n", "0\n", "nan\n", "3 4\n"):
        path.write_text(garbled)
        with pytest.raises(loop_report.ReportError):
            loop_report.read_cpu_seconds(path)


def test_cpu_time_script_finds_its_ngspice(tmp_path, monkeypatch):
    from sisal import cpu_time
    table = {10: ("python3", 9, 0.1), 9: ("sh", 8, 0.0), 8: ("ngspice", 1, 1325.4)}
    monkeypatch.setattr(cpu_time, "stat", lambda pid: table[pid])
    assert cpu_time.ngspice_seconds(10) == 1325.4
    del table[8]
    table[9] = ("sh", 1, 0.0)
    with pytest.raises(RuntimeError):
        cpu_time.ngspice_seconds(10)


def test_report_prints_the_cpu_time_of_the_run(tmp_path):
    from tests.test_measure import run_report
    offsets = np.zeros(24) * PS
    write_run(tmp_path, offsets, step_cycle=4)
    (tmp_path / "cpu.txt").write_text("1234.5\n")
    result = run_report(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cpu_minutes"]) == pytest.approx(20.575, abs=0.01)

    (tmp_path / "cpu.txt").write_text("20:34\n")
    assert run_report(tmp_path).returncode != 0


def test_report_leaves_out_the_sample_where_ref_starts(tmp_path):
    offsets = np.resize([1.0, -1.0], 24) * PS
    write_run(tmp_path, offsets, step_cycle=6)
    params = tmp_path / "loop.params"
    everything, _, _ = loop_report.loop_figures(tmp_path)
    params.write_text(params.read_text() + f"t_ref_on {3 * PERIOD + 2 * PS}\n")
    figures, table, shortfall = loop_report.loop_figures(tmp_path)
    assert shortfall is None
    assert [row[1] for row in table] == pytest.approx((np.arange(3, 24) + 1) * PERIOD + offsets[3:], abs=0.05 * PS)
    assert figures["lock_ps"] == pytest.approx(everything["lock_ps"])

    params.write_text(params.read_text().replace(f"t_ref_on {3 * PERIOD + 2 * PS}", "t_ref_on 1"))
    with pytest.raises(loop_report.ReportError):
        loop_report.loop_figures(tmp_path)
