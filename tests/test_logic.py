import os
import subprocess

import numpy as np
import pytest

from sisal import cosim, cosim_cases, logic_bench, model
from sisal.model import LoopParams

ROOT = cosim.ROOT


# Trim mapping

def test_expected_trim_nominal():
    assert cosim_cases.expected_trim(43, 2236) == 32
    assert cosim_cases.expected_trim(44, 2236) == 31
    assert cosim_cases.expected_trim(42, 2236) == 33


def test_expected_trim_rounds_halves_up():
    assert cosim_cases.expected_trim(2, 21) == 11 - 20
    assert cosim_cases.expected_trim(4, 42) == 11 - 20


def test_trim_divider_matches_mapping(tmp_path):
    binary = tmp_path / "divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "trim_divider_tb",
                    str(ROOT / "tests" / "cases" / "trim_divider_tb.sv"), str(ROOT / "rtl" / "trim_divider.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit() or line[:1] == "-"]
    assert len(rows) == 209
    for text_d, text_valid, text_trim in rows:
        d, valid, trim = int(text_d), int(text_valid), int(text_trim)
        want = cosim_cases.expected_trim(d, 2236) if d >= 16 else None
        if want is not None and 0 <= want <= 63:
            assert valid == 1 and trim == want, d
        else:
            assert valid == 0, d
    valid_d = [int(row[0]) for row in rows if row[1] == "1"]
    assert (min(valid_d), max(valid_d)) == (27, 114)


# Model expectations

def test_ideal_difference_nominal():
    params = LoopParams.nominal()
    band = 20
    f_mid = params.ring_frequency(band, 0.325)
    want = 512 * 0.4 * 0.21 * f_mid / (24 * 250e6)
    assert cosim_cases.ideal_difference(params, band, 24) == pytest.approx(want, rel=1e-9)
    assert cosim_cases.ideal_difference(params, band, 12) == pytest.approx(2 * want, rel=1e-9)


def test_nearest_bands_bracket_the_target():
    params = LoopParams.nominal()
    bands = cosim_cases.nearest_bands(params, 24)
    assert bands == {20, 21}
    low, high = sorted(bands)
    assert params.ring_frequency(low, 0.325) <= 6e9 < params.ring_frequency(high, 0.325)


def test_nearest_bands_at_the_ends():
    params = LoopParams.nominal()
    assert cosim_cases.nearest_bands(cosim_cases.scaled(params, 0.5), 24) == {31}
    assert cosim_cases.nearest_bands(cosim_cases.scaled(params, 3.0), 12) == {0, 1}


def test_scaled_moves_only_named_bands():
    params = LoopParams.nominal()
    copy = cosim_cases.scaled(params, 0.5, bands={3})
    assert copy.ring_frequency(3, 0.3) == pytest.approx(0.5 * params.ring_frequency(3, 0.3))
    assert copy.ring_frequency(4, 0.3) == pytest.approx(params.ring_frequency(4, 0.3))


def test_search_count_nominal():
    params = LoopParams.nominal()
    want = 64 * params.ring_frequency(20, 0.325) / (24 * 250e6)
    assert cosim_cases.search_count(params, 20, 24) == pytest.approx(want, rel=1e-12)
    assert cosim_cases.search_count(params, 20, 12) == pytest.approx(2 * want, rel=1e-12)


@pytest.mark.parametrize("counts, kept", [((63, 65), 23), ((63, 64), 24), ((62, 65), 24), ((64, 66), 23),
                                          ((62, 66), 23), ((61, 66), 24), ((66, 67), 23)])
def test_kept_band_nearer_and_lower_on_a_tie(counts, kept):
    assert cosim_cases.kept_band(23, counts) == kept


def test_cut_loop_scales_every_loop_gain():
    params = LoopParams.load(ROOT / "tests" / "cases" / "params_tt.json")
    cut = cosim_cases.cut_loop(params, 0.001)
    assert cut.gi[32] == pytest.approx(0.001 * params.gi[32])
    assert cut.kp[32] == pytest.approx(0.001 * params.kp[32])
    assert cut.gi_memory == pytest.approx(0.001 * params.gi_memory)
    assert cut.cm_gain == pytest.approx(0.001 * params.cm_gain)
    assert (cut.leak, cut.cm_leak, cut.prop_memory) == (params.leak, params.cm_leak, params.prop_memory)

    # the open-loop gain falls by the same factor, so no path is left out
    point = model.lock_point(params, 24, 23, 28)
    cut_point = dict(point, gi=cut.gain_i(28), kp=cut.gain_p(28, 23, point["vctrl"]))
    num, den = model.loop_polynomials(params, point)
    cut_num, cut_den = model.loop_polynomials(cut, cut_point)
    assert cut_num == pytest.approx(0.001 * num, rel=1e-9, abs=1e-30)
    assert cut_den == pytest.approx(den)


def test_cut_loop_refuses_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        cosim_cases.cut_loop(LoopParams.nominal(), 0.0)


def test_lock_bands_found_and_lost():
    params = LoopParams.nominal()
    held = cosim_cases.lock_bands(params, 24, 32)
    assert 20 in held and 21 in held
    assert cosim_cases.lock_bands(params, 24, 32) == held
    assert cosim_cases.lock_bands(cosim_cases.scaled(params, 0.5), 24, 32) == []


def test_checks_need_one_item_and_all_passed():
    checks = cosim_cases.Checks()
    assert not checks.passed
    checks("first", True)
    assert checks.passed
    checks("second", False, "why")
    assert not checks.passed


# Parsing

def test_reset_log_read():
    assert logic_bench.parse_reset_log("checks = 10\nreset_unknowns = 3\n") == 3
    assert logic_bench.parse_reset_log("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "checks = 10\n", "reset_unknowns = x\n", "reset_unknowns =\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_reset_log_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_log(text)


def test_rtl_parameter(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top #(\n    parameter int TRIM_NUMERATOR = 2301\n) ();\nendmodule\n")
    assert cosim.rtl_parameter("TRIM_NUMERATOR", top) == 2301
    assert cosim.rtl_parameter("TRIM_NUMERATOR") > 0


def test_rtl_parameter_missing_or_twice(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.rtl_parameter("TRIM_NUMERATOR", tmp_path / "none.sv")
    top = tmp_path / "top.sv"
    top.write_text("parameter int TRIM_NUMERATOR = 1,\nparameter int TRIM_NUMERATOR = 2\n")
    with pytest.raises(cosim.CosimError):
        cosim.rtl_parameter("TRIM_NUMERATOR", top)
    top.write_text("parameter int OTHER = 1\n")
    with pytest.raises(cosim.CosimError):
        cosim.rtl_parameter("TRIM_NUMERATOR", top)


def test_spreads_by_band():
    assert logic_bench.spreads_by_band([23, 23, 24, 23, 24], [47, 48, 49, 47, 49]) == {23: 1, 24: 0}
    assert logic_bench.spreads_by_band([20], [43]) == {20: 0}
    assert logic_bench.spreads_by_band([23, 24], [47, 50]) == {23: 0, 24: 0}


@pytest.mark.parametrize("bands, differences", [([], []), ([23, 23], [47]), ([23, None], [47, 47]),
                                                 ([23, 23], [47, None])])
def test_spreads_by_band_missing_runs(bands, differences):
    assert logic_bench.spreads_by_band(bands, differences) is None


def test_failed_checks_lists_misses_and_errors():
    result = {"error": None, "checks": [{"check": "a", "passed": True, "text": ""},
                                        {"check": "b", "passed": False, "text": "LOCK 0"}]}
    assert logic_bench.failed_checks(result) == ["b: LOCK 0"]
    result["error"] = "Traceback\nCosimError: band is x"
    assert logic_bench.failed_checks(result) == ["CosimError: band is x"]


def test_cold_start_result_without_lock_raises():
    result = {"error": None, "checks": [{"check": "locked", "passed": False, "text": "CAL_FAIL 1"}],
              "figures": {}}
    with pytest.raises(cosim.CosimError):
        cosim._reached(result, "cold start", "locked")
    result["checks"] = []
    with pytest.raises(cosim.CosimError):
        cosim._reached(result, "cold start", "locked")


# Reset test

def test_reset_bench_clean(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_reset_bench_sees_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in cosim.sources():
        text = path.read_text()
        if path.name == "sequencer.sv":
            line = "            band             <= 5'd16;\n"
            assert text.count(line) == 1
            text = text.replace(line, "")
        (rtl / path.name).write_text(text)
    unknowns = logic_bench.reset_test(tmp_path, sorted(rtl.glob("*.sv")))
    assert unknowns >= 5


# Yosys front end

def test_yosys_reads_rtl_without_warning(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    run = subprocess.run(["yosys", "-p", f"read_slang {' '.join(sources)}; hierarchy -check -top sisal_logic"],
                         capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"},
                         cwd=tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in run.stdout
    warnings = [line for line in run.stdout.splitlines()
                if "warning" in line.lower() and not line.startswith("Build succeeded")]
    assert not warnings, warnings


# Cold-start trace

def test_cold_start_trace_follows_the_model(tmp_path):
    from sisal import plots
    params = LoopParams.nominal()
    result = cosim.cold_start(None, 24, tmp_path)
    trace = plots.read_cold_start(tmp_path / "cold_start_24_trace.csv")
    period = 1 / params.f_ref
    assert np.diff(trace["time_s"]) == pytest.approx(period, rel=1e-6)

    # The codes that the logic reports, and LOCK at the lock time after the CTRL write, which EN follows
    assert (trace["band"][-1], trace["trim"][-1], trace["ndiv"][-1]) == (result["band"], result["trim"], 24)
    enabled = trace["time_s"][np.argmax(trace["en"] > 0)]
    locked = trace["time_s"][np.argmax(trace["lock"] > 0)]
    assert 0 < result["lock_time_us"] * 1e-6 - (locked - enabled) <= 3 * period
    assert trace["ring_hz"][-1] == pytest.approx(24 * params.f_ref, rel=1e-3)

    # Under PRESET each cycle's mean frequency is the band's at the preset level
    held = [k for k in range(1, len(trace["time_s"])) if trace["en"][k - 1] and trace["preset"][k - 1]
            and trace["preset"][k] and trace["band"][k] == trace["band"][k - 1]
            and trace["vctrl_v"][k] == trace["vctrl_v"][k - 1]]
    assert len(held) > 1500
    for k in held:
        assert trace["ring_hz"][k] == pytest.approx(params.ring_frequency(trace["band"][k], trace["vctrl_v"][k]),
                                                    rel=1e-5)
    assert set(trace["state"][trace["en"] > 0]) >= {1, 2, 3, 4, 5, 6, 7, 8}
