import numpy as np
import pytest

from sisal import divider_start
from sisal.divider_start import F_CLK, LEAD, VDD, StartError

SMALL_RAW = """\
Title: divider start reference
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
	0	time	time
	1	v(divclk)	voltage
	2	v(xcnt.j0b)	voltage
Values:
 0	0.000000000000000e+00
	0.000000000000000e+00
	7.000000000000000e-01
 1	1.000000000000000e-12
	3.500000000000000e-01
	6.000000000000000e-01
 2	2.000000000000000e-12
	7.000000000000000e-01
	1.000000000000000e-01
"""


def divided(ndiv, first, stop, nodes=None):
    period = 1 / F_CLK
    time = np.arange(0, stop, 1e-12)
    phase = ((time - first) / (ndiv * period)) % 1
    data = {"time": time, "v(divclk)": VDD * ((phase < 0.5) & (time >= first))}
    data.update(nodes or {})
    return data


def test_raw_file(tmp_path):
    path = tmp_path / "small.raw"
    path.write_text(SMALL_RAW)
    data = divider_start.read_raw(path)
    assert sorted(data) == ["time", "v(divclk)", "v(xcnt.j0b)"]
    assert data["time"][2] == pytest.approx(2e-12)
    assert data["v(divclk)"][1] == pytest.approx(0.35)
    assert data["v(xcnt.j0b)"][2] == pytest.approx(0.1)


def test_garbled_raw_file(tmp_path):
    text = SMALL_RAW
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(StartError):
        divider_start.read_raw(short)
    headless = tmp_path / "headless.raw"
    headless.write_text(text.replace("No. Points: 3\n", ""))
    with pytest.raises(StartError):
        divider_start.read_raw(headless)


def test_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.4])
    assert divider_start.rising(time, values, 0.5) == pytest.approx([0.5])
    assert divider_start.rising(time, values[::-1], 0.5) == pytest.approx([1.5])


def test_snapshot_before_settled_edge():
    period = 1 / F_CLK
    ndiv = 12
    first = 30.4 * period
    data = divided(ndiv, first, 4 * ndiv * period)
    data["v(xcnt.j0)"] = data["time"] * 1e9
    data["v(vdd)"] = np.full_like(data["time"], VDD)
    data["v(n.xcnt.nn0a#t)"] = np.zeros_like(data["time"])
    state = divider_start.snapshot(data, ndiv)

    # first edge after 1.2 N periods is at 30.4, so the state is taken at 26 periods
    at = (30 - LEAD) * period
    assert state["xcnt.j0"] == pytest.approx(at * 1e9 / VDD, rel=1e-3)
    assert state["divclk"] == pytest.approx(0.0)
    assert "vdd" not in state and "n.xcnt.nn0a#t" not in state


def test_unsettled_reference_fails():
    period = 1 / F_CLK
    data = divided(13, 30.4 * period, 3 * 12 * period)
    with pytest.raises(StartError):
        divider_start.snapshot(data, 12)
