import pytest

from sisal import loop_twice, sim_runs
from sisal.sim_runs import RunError

LINE = ("loop tt settle_cycles={cycles}: lock_ps={lock}, spur_dbc=-48.4, power_mw=0.612, model_error_pct={error}, "
        "model_lock_ps=0.8, model_error_vctrl_pct=50, settle_cycles={cycles}, cycles_after_step=79, cpu_s=1500")


def record(name, cycles, lock, error, exit_code=0, output=None):
    return {"name": name, "command": f"signoff sim signoff/sisal.toml loop --corner tt --at settle_cycles={cycles}",
            "commit": "abc1234", "exit": exit_code, "ran": True, "cpu_s": 1500.0, "dropped": [],
            "output": output or LINE.format(cycles=cycles, lock=lock, error=error) + "\nrow lock, within: ...\n"}


def fake_runs(monkeypatch, records):
    monkeypatch.setattr(sim_runs, "run_all", lambda runs, folder, jobs: None)
    monkeypatch.setattr(sim_runs, "read_record", lambda folder, name: records[name])


def test_runs_step_after_different_settling():
    runs = loop_twice.runs("tt")
    assert [run.at for run in runs] == [{"settle_cycles": 8}, {"settle_cycles": 16}]
    assert all(run.bench == "loop" and run.corner == "tt" for run in runs)
    words = runs[1].command("build/loop-twice")
    assert words[words.index("--at") + 1] == "settle_cycles=16"


def test_agreement_within_and_outside_the_margins():
    first = {"lock_ps": 2.9, "model_error_pct": 7.0}
    assert all(within for _, _, within in loop_twice.agreement(first, {"lock_ps": 3.8, "model_error_pct": 11.9}).values())
    outside = loop_twice.agreement(first, {"lock_ps": 4.0, "model_error_pct": 7.0})
    assert outside["lock_ps"][2] is False and outside["model_error_pct"][2] is True
    with pytest.raises(RunError, match="model_error_pct is missing"):
        loop_twice.agreement(first, {"lock_ps": 3.0})


def test_main_prints_both_runs_and_their_agreement(monkeypatch, capsys):
    fake_runs(monkeypatch, {"settle8-tt": record("settle8-tt", 8, 2.94, 6.9),
                            "settle16-tt": record("settle16-tt", 16, 3.41, 8.2)})
    assert loop_twice.main(["--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "agree within the margins" in out
    lock = next(line for line in out.splitlines() if line.startswith("lock_ps"))
    assert lock.split()[1:] == ["2.94", "3.41", "0.47", "1"]


def test_main_fails_on_disagreement_or_a_failed_run(monkeypatch, capsys):
    fake_runs(monkeypatch, {"settle8-tt": record("settle8-tt", 8, 2.94, 6.9),
                            "settle16-tt": record("settle16-tt", 16, 2.94, 13.0)})
    assert loop_twice.main([]) == 1
    assert "disagree on model_error_pct" in capsys.readouterr().out

    failed = "loop tt settle_cycles=16: the command of bench loop exited with 1; see build/loop.log\n"
    fake_runs(monkeypatch, {"settle8-tt": record("settle8-tt", 8, 2.94, 6.9),
                            "settle16-tt": record("settle16-tt", 16, 0, 0, exit_code=1, output=failed)})
    assert loop_twice.main([]) == 1
    assert "a run failed" in capsys.readouterr().err

    fake_runs(monkeypatch, {"settle8-tt": record("settle8-tt", 8, 2.94, 6.9),
                            "settle16-tt": record("settle16-tt", 16, 0, 0, output="nothing\n")})
    assert loop_twice.main([]) == 1
    assert "printed no summary" in capsys.readouterr().err
