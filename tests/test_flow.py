import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
FLOW_HOME = os.environ.get("FLOW_HOME", "")
LIBRARY = Path(FLOW_HOME) / "platforms" / "asap7" / "lib" / "NLDM"
# The tiny netlist's parasitics: one net of 1 fF, the rest none
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET inverted 1.0
*CONN
*I invert:Y O
*I capture:D I
*I divided:D I
*CAP
1 inverted 1.0
*END
"""
LIBS = " ".join(str(LIBRARY / name) for name in (
    "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz", "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"))


def openroad(script, **env):
    return subprocess.run(["openroad", "-exit", "-no_splash", str(script)],
                          env={**os.environ, "TIMING_LIBS": LIBS, **env},
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if not (Path(FLOW_HOME) / "Makefile").is_file():
        pytest.fail("the OpenROAD flow scripts are not set up (FLOW_HOME)")
    folder = tmp_path_factory.mktemp("tiny")
    made = openroad(CASE / "make_db.tcl", CASE=str(CASE), RESULTS=str(folder))
    assert made.returncode == 0, made.stdout + made.stderr
    (folder / "6_final.spef").write_text(SPEF)
    return folder


def timing(results, tmp_path, sdc_text):
    sdc = tmp_path / "case.sdc"
    sdc.write_text(sdc_text)
    run = openroad(ROOT / "flow" / "timing.tcl", TIMING_CORNER="slow", RESULTS=str(results),
                   SISAL_SDC=str(sdc))
    figures = dict(re.findall(r"^([a-z_]+) = (-?[0-9.]+)$", run.stdout, re.MULTILINE))
    return run, {name: float(value) for name, value in figures.items()}


def test_periods_derate_and_slack(results, tmp_path):
    run, figures = timing(results, tmp_path, (CASE / "tiny.sdc").read_text())
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["ref_period_ps"] == 4000.0
    assert figures["div_period_ps"] == 1000.0
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.01)
    # one flop and an inverter against a 4 ns period, so nearly the whole period is left
    assert 3700 < figures["setup_slack_slow_ps"] < 4000
    assert 0 < figures["hold_slack_slow_ps"] < 300


def test_derate_read_at_ten_percent(results, tmp_path):
    sdc = (CASE / "tiny.sdc").read_text().replace("0.95", "0.90").replace("1.05", "1.10")
    run, figures = timing(results, tmp_path, sdc)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["derate_pct"] == pytest.approx(10.0, abs=0.01)


def test_derate_read_as_the_smaller_side(results, tmp_path):
    sdc = (CASE / "tiny.sdc").read_text().replace("0.95", "0.98")
    run, figures = timing(results, tmp_path, sdc)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["derate_pct"] == pytest.approx(2.0, abs=0.01)
    sdc = (CASE / "tiny.sdc").read_text().replace("1.05", "1.02")
    run, figures = timing(results, tmp_path, sdc)
    assert figures["derate_pct"] == pytest.approx(2.0, abs=0.01)


def test_missing_divided_clock_fails(results, tmp_path):
    sdc = "\n".join(line for line in (CASE / "tiny.sdc").read_text().splitlines()
                    if "divclk" not in line)
    run, figures = timing(results, tmp_path, sdc + "\n")
    assert run.returncode != 0
    assert "divclk is not constrained" in run.stdout + run.stderr
    assert "div_period_ps" not in figures


def test_no_clock_at_all_fails(results, tmp_path):
    run, figures = timing(results, tmp_path, "set_timing_derate -late 1.05\n")
    assert run.returncode != 0
    assert "no timed path" in run.stdout + run.stderr
    assert "setup_slack_slow_ps" not in figures


def test_missing_parasitics_fail(results, tmp_path):
    bare = tmp_path / "bare"
    bare.mkdir()
    shutil.copy(results / "6_final.odb", bare)
    run, figures = timing(bare, tmp_path, (CASE / "tiny.sdc").read_text())
    assert run.returncode != 0
    assert not figures


def test_flow_script_needs_the_flow_scripts(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env={**env, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "FLOW_HOME" in run.stderr
    assert not re.search(r"^[a-z_]+ = ", run.stdout, re.MULTILINE)
