"""Static phase error of the phase path, without mismatch and over fixed mismatch seeds.

For each seed the blocks of the phase path are simulated open loop, as the top level wires them,
at two reference phases in one transient. The drift of VCTRL per cycle is found at each phase, and
the phase error at which it vanishes is the seed's static phase error.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sisal import measure
from sisal.measure import MeasurementError

SEEDS = tuple(range(1, 17))
SIGMA_VOLT_METRE = 1.0e-3 * 1.0e-6
FIN_PITCH = 70.5e-9

# Blocks of the phase path as the top level instances them. The bench keeps the top level's net
# names, so a new port or block needs only a stand-in below for whatever drives it outside.
TOP_FILE = "spice/sisal.sp"
TOP_CELL = "sisal"
BLOCKS = ("sampler", "integrator", "prop")
LEVELS = ("spice/integrator.sp",)
SAMPLER = "sampler"
INTEGRATOR = "integrator"
REFERENCE_PORT = "vcmr"
TRIM = 32

F_REF = 250e6
PERIOD = 1 / F_REF
REF_CM = 0.35
REF_PEAK = 0.3
MARK = 1e-9
SETTLE_FIRST = 5
SETTLE_SECOND = 2
MEASURE_CYCLES = 2
SHIFTS = (25e-12, -5e-12)
MAX_STEP = 20e-12
FINE_STEP = 1e-12
FINE_WINDOW = (-10e-12, 80e-12)

# Inputs of the counter's last gates, as (rise, fall) against the mark, and their ramp. The gates
# then cross mid-supply where the transistor loop's own phases do at tt: TRACK falls on the mark
# and rises at 3709 ps, PH1 runs from 13 to 347 ps and PH2 from 2028 to 2349 ps.
PHASE_RAMP = 20e-12
TRACK_INPUT = (-315e-12, -18e-12)
PH1_INPUT = (332e-12, 3830e-12)
PH2_INPUT = (1996e-12, 2323e-12)
FINE_EDGES = (TRACK_INPUT[0], TRACK_INPUT[1], PH1_INPUT[0], PH2_INPUT[0], PH2_INPUT[1])
OPTIONS = "method=trap rshunt=1e12"
HOLD_WINDOW = (2.8e-9, 3.5e-9)


class BenchError(RuntimeError):
    """A netlist, a simulation or a result file that cannot give the offset figures."""


def input_pulse(name, node, edges, ramp=PHASE_RAMP):
    """A source line for one input of the counter's gates, high from edges[0] to edges[1] after
    each mark."""
    try:
        rise, fall = (float(edge) for edge in edges)
    except (TypeError, ValueError):
        raise BenchError(f"{name}: the edges {edges!r} are not a pair of times") from None
    width = fall - rise - ramp
    if not (math.isfinite(rise) and math.isfinite(fall) and 0 < width and fall - rise + ramp < PERIOD
            and -MARK < rise):
        raise BenchError(f"{name}: no pulse high from {rise:.4g} s to {fall:.4g} s with {ramp:.4g} s ramps")
    return f"{name} {node} 0 pulse(0 {{vdd}} {{tmark{rise * 1e12:+.6g}p}} {ramp:.6g} {ramp:.6g} {width:.6g} {{tref}})"


# Stand-ins for every net that blocks outside the phase path drive or load.
# The counter's phases come from copies of its last gates with the real loads on them. Ideal
# pulses through inverters made the edges up to three times faster than the loop's, and through
# the integrator's switch charge at PH2 the deck put the lock point 5 and 9 ps later than the
# loop at tt and ss.
STAND_INS = {
    "vdd": "Vdd vdd 0 {vdd}",
    "vss": "Vss vss 0 0",
    "ref": "Bref refsrc 0 V = refcm + refpk*sin(2*pi*fref*(time - tmark) - v(phase))\n"
           "Rref refsrc ref 50",
    "track": input_pulse("Vtrack", "ntrack", TRACK_INPUT) + "\n"
             "xdtrack vdd 0 ntrack track offset_track",
    "ph1": input_pulse("Vph1", "nph1", PH1_INPUT) + "\n"
           "xdph1 vdd 0 track ntrack nph1 ph1 offset_ph1",
    "ph2": input_pulse("Vph2", "nph2", PH2_INPUT) + "\n"
           "xdph2 vdd 0 nph2 ph2 offset_ph2",
    "preset": "xdpreset vdd 0 vdd preset offset_inv",
    "psel1": "xdpsel1 vdd 0 vdd psel1 offset_inv",
    "psel0": "xdpsel0 vdd 0 vdd psel0 offset_inv",
    "trim5": "xdtrim5 vdd 0 {trimin5} trim5 offset_inv",
    "trim4": "xdtrim4 vdd 0 {trimin4} trim4 offset_inv",
    "trim3": "xdtrim3 vdd 0 {trimin3} trim3 offset_inv",
    "trim2": "xdtrim2 vdd 0 {trimin2} trim2 offset_inv",
    "trim1": "xdtrim1 vdd 0 {trimin1} trim1 offset_inv",
    "trim0": "xdtrim0 vdd 0 {trimin0} trim0 offset_inv",
    "vph": "Rl1 vdd vph {27k*rscale}\nCl1 vph 0 {100f*cscale}",
    "vpm": "Rl2 vph vpm {10.5k*rscale}\nCl2 vpm 0 {100f*cscale}",
    "vpl": "Rl3 vpm vpl {10.5k*rscale}\nRl4 vpl 0 {22k*rscale}\nCl3 vpl 0 {100f*cscale}",
    "ibota": "Iota vdd ibota 10u",
    "ibprop": "Iprop vdd ibprop 10u",
    "vctrl": "Cring vctrl 0 {3f*cscale}",
    "iprop": "Nringleg iprop vctrl 0 0 nmos_lvt l=40n nfin=64",
    "vprop": "Cringprop vprop 0 {3f*cscale}",
}

# Starting voltages, since the loop filter's operating point does not converge
INITIAL = {
    "sampler": {"hold": "refcm", "cm1": "refcm"},
    "integrator": {"inn": "refcm", "left": "refcm", "top": "refcm", "out": "vctrl0", "u0": "refcm",
                   "u1": "refcm", "u2": "refcm", "u3": "refcm", "u4": "refcm", "u5": "refcm"},
    "prop": {"xin": "refcm"},
}
INITIAL_NETS = {"vcmr": "refcm", "xi": "refcm", "xp": "refcm", "vctrl": "vctrl0",
                "vph": "vdd*0.43/0.7", "vpm": "vdd*0.325/0.7", "vpl": "vdd*0.22/0.7"}

# The counter's gates at their state before their inputs' first edges. Started at 0 V, their
# outputs glitched in the first picoseconds, and one seed stopped there with too small a step on REF.
GATE_STARTS = {
    "track": {"track": "0", "xdtrack.trackb": "vdd"},
    "ph1": {"ph1": "vdd", "xdph1.p1": "vdd", "xdph1.p2": "vdd"},
    "ph2": {"ph2": "0", "xdph2.ph2b": "vdd"},
}


# Mismatch

def sigma_volts(nfin, length):
    """Threshold sigma of a device of nfin fins and length in metres."""
    nfin = float(nfin)
    length = float(length)
    if not (nfin > 0 and length > 0 and math.isfinite(nfin) and math.isfinite(length)):
        raise BenchError(f"no threshold sigma for nfin = {nfin} and l = {length}")
    return SIGMA_VOLT_METRE / math.sqrt(nfin * FIN_PITCH * length)


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munpf]?)[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a plain SPICE number: {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuits of a netlist, by lower-case name, as (ports, body lines)."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            if name in cells:
                raise BenchError(f"subcircuit {name} is defined twice")
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if name is None:
                raise BenchError(".ends with no open subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} is not closed")
    return cells


def instances(body):
    """Subcircuit instances of a body as (name, nets, cell)."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            if len(words) < 3:
                raise BenchError(f"instance with no nets: {line!r}")
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def device_draws(cell, body, seed):
    """One threshold offset for each device of a body, from a generator seeded by seed and name.

    Each device has its own stream, so adding a device does not move any other device's draw.
    """
    draws = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "n":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "nfin" not in params or "l" not in params:
            raise BenchError(f"{cell}: device {words[0]} lacks nfin or l")
        if "delvtrand" in params:
            raise BenchError(f"{cell}: device {words[0]} already sets delvtrand")
        sigma = sigma_volts(spice_number(params["nfin"]), spice_number(params["l"]))
        stream = np.random.default_rng([seed, zlib.crc32(f"{cell}.{words[0].lower()}".encode())])
        draws.append((cell, words[0], sigma, float(stream.normal(0.0, sigma)) if seed else 0.0))
    return draws


def mismatched(cells, names, seed, only=None):
    """Netlist text of the named subcircuits with a delvtrand on every device, and the draws.

    With `only`, the cells outside it get no offset, to find which block a seed's error comes from.
    """
    text, draws = [], []
    for name in names:
        ports, body = cells[name]
        cell_draws = device_draws(name, body, seed if only is None or name in only else 0)
        values = iter(value for *_, value in cell_draws)
        text.append(f".subckt {name} {' '.join(ports)}")
        for line in body:
            if line.split()[0][0].lower() == "n":
                line = f"{line} delvtrand={next(values):.6e}"
            text.append(line)
        text.append(f".ends {name}")
        draws += cell_draws
    return "\n".join(text) + "\n", draws


def hierarchy(cells, top_names):
    """The named cells and every cell of ours below them, each once, children first."""
    order = []

    def visit(name, path):
        if name in path:
            raise BenchError(f"subcircuit {name} instances itself")
        if name not in cells:
            raise BenchError(f"subcircuit {name} is not in the netlist")
        for _, _, child in instances(cells[name][1]):
            if child in cells:
                visit(child, path + (name,))
        if name not in order:
            order.append(name)

    for name in top_names:
        visit(name, ())
    return order


def single_use(cells, names, chosen):
    """Each cell must be instanced once, since its devices' draws are written into its body."""
    for cell in names:
        used = sum(1 for _, _, child in chosen if child == cell) + sum(
            1 for parent in names for _, _, child in instances(cells[parent][1]) if child == cell)
        if used != 1:
            raise BenchError(f"{cell} is used {used} times; each device's draw needs one instance")


# Bench deck

def phase_path(top_text, blocks=BLOCKS):
    """The top level's instances of the phase path's blocks, as (name, nets, cell)."""
    cells = subcircuits(top_text)
    if TOP_CELL not in cells:
        raise BenchError(f"the top level has no subcircuit {TOP_CELL}")
    chosen = [entry for entry in instances(cells[TOP_CELL][1]) if entry[2] in blocks]
    missing = set(blocks) - {cell for _, _, cell in chosen}
    if missing:
        raise BenchError(f"the top level instances no {', '.join(sorted(missing))}")
    return chosen


def stand_ins(chosen, table=STAND_INS):
    """Bench lines for the nets that the chosen blocks share with the rest of the loop.

    A net on one block alone must have a stand-in, or the deck would leave a port open.
    """
    uses = {}
    for name, nets, _ in chosen:
        for net in nets:
            uses.setdefault(net, set()).add(name)
    lonely = sorted(net for net, names in uses.items() if len(names) == 1 and net not in table)
    if lonely:
        raise BenchError(f"no stand-in for the net(s) {', '.join(lonely)} of the phase path")
    return [table[net] for net in table if net in uses or net in ("vdd", "vss")]


def sampling_gate(cells, chosen):
    """The net on the gate of the sampler's NMOS switch on REF, as the bench names it."""
    found = [(name, nets) for name, nets, cell in chosen if cell == SAMPLER]
    if len(found) != 1:
        raise BenchError(f"the phase path must hold one {SAMPLER}, not {len(found)}")
    name, nets = found[0]
    ports, body = cells[SAMPLER]
    ref = ports[nets.index("ref")] if "ref" in nets else None
    gates = []
    for line in body:
        words = line.lower().split()
        if words[0][0] == "n" and "nmos" in words[5] and ref in (words[1], words[3]):
            gates.append(words[2])
    if len(gates) != 1:
        raise BenchError(f"expected one NMOS switch on the sampler's REF, found {len(gates)}")
    gate = gates[0]
    return nets[ports.index(gate)] if gate in ports else f"{name}.{gate}"


def reference_net(cells, chosen):
    """The net on the integrator's reference port, which its output follows one for one."""
    found = [nets for _, nets, cell in chosen if cell == INTEGRATOR]
    if len(found) != 1:
        raise BenchError(f"the phase path must hold one {INTEGRATOR}, not {len(found)}")
    ports = cells[INTEGRATOR][0]
    if REFERENCE_PORT not in ports:
        raise BenchError(f"the {INTEGRATOR} has no port {REFERENCE_PORT}")
    return found[0][ports.index(REFERENCE_PORT)]


@dataclass(frozen=True)
class Schedule:
    """Two reference phases in one transient, each settled and then measured.

    The first phase also carries the start from the initial conditions, so it settles longer.
    """
    settle_first: int = SETTLE_FIRST
    settle_second: int = SETTLE_SECOND
    measured: int = MEASURE_CYCLES
    shifts: tuple = SHIFTS
    max_step: float = MAX_STEP
    options: str = OPTIONS
    trim: int = TRIM
    fine_window: tuple = FINE_WINDOW
    fine_edges: tuple = FINE_EDGES

    @property
    def cycles(self):
        return self.settle_first + self.settle_second + 2 * self.measured

    @property
    def jump_cycle(self):
        return self.settle_first + self.measured

    def windows(self):
        if min(self.settle_first, self.settle_second) < 2 or self.measured < 1:
            raise BenchError("each phase needs at least two settling cycles and one measured")
        first = range(self.settle_first, self.jump_cycle)
        start = self.jump_cycle + self.settle_second
        return first, range(start, start + self.measured)

    @property
    def stop(self):
        return MARK + self.cycles * PERIOD + 0.5e-9


def fine_points(schedule):
    """PWL corners 1 ps apart around every edge of TRACK, PH1 and PH2."""
    times = set()
    for cycle in range(schedule.cycles + 1):
        for offset in schedule.fine_edges:
            edge = MARK + cycle * PERIOD + offset
            for step in np.arange(schedule.fine_window[0], schedule.fine_window[1], FINE_STEP):
                if 0 < edge + step < schedule.stop:
                    times.add(round((edge + step) / FINE_STEP))
    return " ".join(f"{time * FINE_STEP:.6e} {index % 2}m" for index, time in enumerate(sorted(times)))


def deck(header, cells_file, chosen, schedule, cells, vctrl0_share=0.325 / 0.7):
    """The ngspice deck of one seed."""
    shift_a, shift_b = schedule.shifts
    jump = MARK + schedule.jump_cycle * PERIOD
    phase_a = 2 * math.pi * F_REF * shift_a
    phase_b = 2 * math.pi * F_REF * shift_b
    lines = [
        "* SISAL offset bench",
        f".include {header}",
        f".include {cells_file}",
        f".param tref={PERIOD:g} tmark={MARK:g}",
        f".param fref={F_REF:g} refcm={REF_CM:g} refpk={REF_PEAK:g} vctrl0={{vdd*{vctrl0_share:.6g}}}",
        "",
        "* bench inverter",
        ".subckt offset_inv VDD VSS A Y n=2",
        "Nbp Y A VDD VDD pmos_rvt l=20n nfin={n}",
        "Nbn Y A VSS VSS nmos_rvt l=20n nfin={n}",
        ".ends offset_inv",
        "",
        "* The counter's last gates on TRACK, PH1 and PH2, from spice/counter.sp. A stands for j0b,",
        "* whose fall drops TRACK and then lets PH1 rise, B for j1, which ends PH1, and C for the",
        "* pair of inputs that frames PH2. Inputs held off by the rest of the count are tied to a rail.",
        ".subckt offset_track VDD VSS A Y",
        "Np24a trackb A VDD VDD pmos_lvt l=20n nfin=2",
        "Np24b trackb VDD VDD VDD pmos_lvt l=20n nfin=1",
        "Np24c trackb VDD VDD VDD pmos_lvt l=20n nfin=1",
        "Nn24a trackb A t1 VSS nmos_lvt l=20n nfin=2",
        "Nn24b t1 VDD t2 VSS nmos_lvt l=20n nfin=2",
        "Nn24c t2 VDD VSS VSS nmos_lvt l=20n nfin=2",
        "Np25 Y trackb VDD VDD pmos_lvt l=20n nfin=3",
        "Nn25 Y trackb VSS VSS nmos_lvt l=20n nfin=4",
        "Cw1 trackb VSS {cwire}",
        ".ends offset_track",
        "",
        ".subckt offset_ph1 VDD VSS TRACK A B Y",
        "Np26a p1 TRACK VDD VDD pmos_rvt l=20n nfin=3",
        "Np26b p2 A p1 VDD pmos_rvt l=20n nfin=3",
        "Np26c Y B p2 VDD pmos_rvt l=20n nfin=3",
        "Nn26a Y TRACK VSS VSS nmos_rvt l=20n nfin=1",
        "Nn26b Y A VSS VSS nmos_rvt l=20n nfin=1",
        "Nn26c Y B VSS VSS nmos_rvt l=20n nfin=1",
        ".ends offset_ph1",
        "",
        "* the swallow gate loads ph2b as in the counter, with NDIV0 low at N = 24",
        ".subckt offset_ph2 VDD VSS C Y",
        "Np27a ph2b C VDD VDD pmos_rvt l=20n nfin=1",
        "Np27b ph2b VDD VDD VDD pmos_rvt l=20n nfin=1",
        "Nn27a ph2b C h1 VSS nmos_rvt l=20n nfin=1",
        "Nn27b h1 VDD VSS VSS nmos_rvt l=20n nfin=1",
        "Np28 Y ph2b VDD VDD pmos_rvt l=20n nfin=2",
        "Nn28 Y ph2b VSS VSS nmos_rvt l=20n nfin=2",
        "Np30a m1 ph2b VDD VDD pmos_rvt l=20n nfin=2",
        "Np30b mc VDD m1 VDD pmos_rvt l=20n nfin=2",
        "Nn30a mc ph2b VSS VSS nmos_rvt l=20n nfin=1",
        "Nn30b mc VDD VSS VSS nmos_rvt l=20n nfin=1",
        "Cw1 ph2b VSS {cwire}",
        ".ends offset_ph2",
        "",
        "* Reference delay, stepped at the first sample of the second phase, where the two waves",
        "* differ most and the step leaves the mean filter's state nearly untouched.",
        f"Vphase phase 0 pwl(0 {phase_a:.9g} {jump:.9g} {phase_a:.9g} {jump + 10e-12:.9g} {phase_b:.9g})",
        "",
        "* The charge that the switches move at each phase edge needs steps of 1 ps there, which",
        "* these breakpoints force from each gate input's ramp to 80 ps after it, past the slowest",
        "* corner's output edge. Between the edges the step may grow to the maximum.",
        f"Vfine fine 0 pwl(0 0 {fine_points(schedule)})",
        "Rfine fine 0 1k",
        "",
        "* drivers and next-stage loads",
    ]
    trim_inputs = {f"trimin{bit}": "0" if schedule.trim >> bit & 1 else "vdd" for bit in range(6)}
    for text in stand_ins(chosen):
        lines += text.format(**trim_inputs).split("\n") if "trimin" in text else text.split("\n")
    lines += ["", "* phase path as the top level wires it"]
    for name, nets, cell in chosen:
        lines.append(f"{name} {' '.join(nets)} {cell}")

    nets = {net for _, used, _ in chosen for net in used}
    starts = [f"v({net})={{{value}}}" for net, value in INITIAL_NETS.items() if net in nets]
    starts += [f"v({node})={{{value}}}" for net, nodes in GATE_STARTS.items() if net in nets
               for node, value in nodes.items()
               if "." not in node or f"{node.split('.')[0]} " in STAND_INS.get(net, "")]
    for name, _, cell in chosen:
        # ngspice rejects the whole .ic line for one node that does not exist
        words = {word.lower() for line in cells[cell][1] for word in line.split()}
        starts += [f"v({name}.{node})={{{value}}}" for node, value in INITIAL.get(cell, {}).items()
                   if node in words]
    gate = sampling_gate(cells, chosen)
    probes = f"v(ref) v({gate}) v(vctrl) v({reference_net(cells, chosen)})"
    lines += ["", ".ic " + " ".join(starts),
              f".option {schedule.options}",
              f".save {probes}",
              f".tran 1p {schedule.stop:.9g} 0 {schedule.max_step:.9g} uic",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata offset.dat {probes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Figures

def read_waveforms(path, columns=("time", "ref", "gate", "vctrl", "reference")):
    """Columns of an ngspice wrdata file with one time scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two time points")
    header = lines[0].split()
    if len(header) != len(columns) or header[0] != "time":
        raise BenchError(f"{path}: expected {len(columns)} columns from time, found {' '.join(header)}")
    try:
        data = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: a row is short or not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise BenchError(f"{path}: rows do not all have {len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return dict(zip(columns, data.T))


def zero_drift(error_a, drift_a, error_b, drift_b):
    """Phase error at which the drift vanishes, on the line through two (error, drift) points.

    A later sample must raise VCTRL, so the drift must grow with the phase error.
    """
    if error_a == error_b:
        raise MeasurementError("the two reference phases give the same phase error")
    slope = (drift_b - drift_a) / (error_b - error_a)
    if not slope > 0:
        raise MeasurementError(
            f"VCTRL's drift does not rise with the phase error ({drift_a:.4g} V at {error_a:.4g} s, "
            f"{drift_b:.4g} V at {error_b:.4g} s)")
    return error_a - drift_a / slope


def seed_figures(waves, vdd, schedule):
    """Phase error and VCTRL drift per cycle at each reference phase, and the zero-drift error."""
    time = waves["time"]
    instants, errors = measure.phase_errors(
        time, waves["ref"], waves["gate"], PERIOD, ref_level=REF_CM, gate_level=vdd / 2)
    # The first instant can come before REF's first crossing, and is then left out.
    cycles = np.rint((instants - MARK) / PERIOD).astype(int)
    first_cycle = schedule.cycles - instants.size
    if first_cycle not in (0, 1) or not np.array_equal(cycles, np.arange(first_cycle, schedule.cycles)):
        raise MeasurementError(
            f"expected one sampling instant in each of cycles 1 to {schedule.cycles - 1}, "
            f"found them in cycles {cycles.tolist()}")
    if first_cycle:
        instants = np.concatenate(([np.nan], instants))
        errors = np.concatenate(([np.nan], errors))

    # VCTRL held between PH2 and the next TRACK, less the reference's mean over the cycle. VCTRL
    # follows the reference one for one, and the reference's filter is still settling here.
    held = [np.nan]
    for instant in instants[1:]:
        if instant + PERIOD > time[-1]:
            raise MeasurementError(f"the record ends less than a cycle after {instant:.6g} s")
        grid = np.linspace(instant + HOLD_WINDOW[0], instant + HOLD_WINDOW[1], 50)
        cycle = np.linspace(instant, instant + PERIOD, 400, endpoint=False)
        held.append(float(np.mean(np.interp(grid, time, waves["vctrl"]))
                          - np.mean(np.interp(cycle, time, waves["reference"]))))
    held = np.array(held)

    points = []
    for window in schedule.windows():
        first, last = window[0], window[-1]
        drift = (held[last] - held[first - 1]) / len(window)
        points.append((float(np.mean(errors[first:last + 1])), drift))
    (error_a, drift_a), (error_b, drift_b) = points
    return {
        "error_a": error_a, "drift_a": drift_a, "error_b": error_b, "drift_b": drift_b,
        "slope": (drift_b - drift_a) / (error_b - error_a),
        "spe": zero_drift(error_a, drift_a, error_b, drift_b),
    }


def worst(values):
    """The value of largest magnitude, its sign kept; the first on a tie."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no static phase errors to choose from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a static phase error is not finite")
    return max(values, key=abs)


# Runs

def simulate(folder, name, text):
    """Runs one deck in its folder; returns the waveforms and the CPU seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.sp").write_text(text)
    data = folder / "offset.dat"
    if data.exists():
        data.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # ASAP7 can abort with exit code 0, so the log and the record's length are checked too.
    log = (folder / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in log.splitlines()
               if re.search(r"\berror\b|too small|aborted|singular", line, re.IGNORECASE)]
    if status != 0 or trouble:
        raise BenchError(f"{name}: ngspice exit {status}; {' / '.join(trouble[:3]) or 'see ngspice.log'}")
    return data, cpu


def run(header, netlist, folder, vdd, seeds, schedule, root=Path("."), only=None, vctrl0_share=0.325 / 0.7):
    """Every seed's figures, the draws written beside them."""
    top_text = (root / TOP_FILE).read_text()
    chosen = phase_path(top_text)
    cells = subcircuits(Path(netlist).read_text() + "\n".join(
        (root / level).read_text() for level in LEVELS))
    names = hierarchy(cells, sorted({cell for _, _, cell in chosen}))
    single_use(cells, names, chosen)

    results = []
    draws_path = folder / "draws.csv"
    new = not draws_path.exists()
    with open(draws_path, "a") as draws_file:
        if new:
            draws_file.write("seed,cell,device,sigma_mv,delvtrand_mv\n")
        for seed in seeds:
            run_folder = folder / (f"seed{seed:02d}" if seed else "nominal")
            run_folder.mkdir(parents=True, exist_ok=True)
            text, draws = mismatched(cells, names, seed, only)
            for cell, device, sigma, value in draws:
                draws_file.write(f"{seed},{cell},{device},{sigma * 1e3:.4f},{value * 1e3:.4f}\n")
            (run_folder / "cells.spice").write_text(text)
            data, cpu = simulate(run_folder, f"seed {seed}",
                                 deck(Path(header).resolve(), "cells.spice", chosen, schedule, cells,
                                      vctrl0_share))
            try:
                waves = read_waveforms(data)
                if waves["time"][-1] < schedule.stop * (1 - 1e-6):
                    raise BenchError(f"the run stopped at {waves['time'][-1]:.6g} s")
                figures = seed_figures(waves, vdd, schedule)
            except (BenchError, MeasurementError) as error:
                raise BenchError(f"seed {seed}: {error}") from None
            figures.update(seed=seed, cpu=cpu)
            results.append(figures)
            print(f"offset: seed {seed}: static phase error {figures['spe'] * 1e12:+.3f} ps, "
                  f"drift {figures['slope'] * 1e6 * 1e-12:.4g} uV per ps a cycle, {cpu:.1f} s CPU",
                  file=sys.stderr, flush=True)
    return results


def write_results(path, results):
    with open(path, "w") as handle:
        handle.write("seed,error_a_ps,drift_a_uv,error_b_ps,drift_b_uv,spe_ps,cpu_s\n")
        for r in results:
            handle.write(f"{r['seed']},{r['error_a'] * 1e12:.4f},{r['drift_a'] * 1e6:.4f},"
                         f"{r['error_b'] * 1e12:.4f},{r['drift_b'] * 1e6:.4f},"
                         f"{r['spe'] * 1e12:.4f},{r['cpu']:.1f}\n")


def systematic_at(header, netlist, folder, vdd, vctrl, trim=TRIM):
    """Static phase error without mismatch, with VCTRL starting at vctrl volts."""
    if not 0 < vctrl < vdd:
        raise BenchError(f"VCTRL of {vctrl:.4g} V lies outside the supply")
    schedule = Schedule(SETTLE_FIRST, SETTLE_SECOND, MEASURE_CYCLES, SHIFTS, MAX_STEP, OPTIONS, trim)
    folder.mkdir(parents=True, exist_ok=True)
    return run(header, netlist, folder, vdd, (0,), schedule, vctrl0_share=vctrl / vdd)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="how many of the fixed seeds to run, for design work")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--settle-first", type=int, default=SETTLE_FIRST)
    parser.add_argument("--settle-second", type=int, default=SETTLE_SECOND)
    parser.add_argument("--measured", type=int, default=MEASURE_CYCLES)
    parser.add_argument("--options", default=OPTIONS, help="ngspice options of every deck")
    parser.add_argument("--trim", type=int, default=TRIM, choices=range(64), metavar="0..63")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    if not 0 <= args.seeds <= len(SEEDS):
        print(f"offset: --seeds must be 0 to {len(SEEDS)}", file=sys.stderr)
        return 2
    schedule = Schedule(args.settle_first, args.settle_second, args.measured, SHIFTS,
                        args.max_step, args.options, args.trim)

    (folder / "draws.csv").unlink(missing_ok=True)
    try:
        systematic = run(header, netlist, folder, vdd, (0,), schedule)[0]
        seeded = run(header, netlist, folder, vdd, SEEDS[:args.seeds], schedule)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    write_results(folder / "offset.csv", [systematic] + seeded)
    if not seeded:
        print(f"spe_systematic_ps = {systematic['spe'] * 1e12:.4g}")
        return 0

    worst_error = worst([r["spe"] for r in seeded])
    worst_seed = next(r["seed"] for r in seeded if r["spe"] == worst_error)
    cpu = systematic["cpu"] + sum(r["cpu"] for r in seeded)
    print(f"offset: worst seed {worst_seed} at {worst_error * 1e12:+.3f} ps; "
          f"{len(seeded) + 1} runs took {cpu:.0f} s CPU", file=sys.stderr)
    print(f"spe_ps = {abs(worst_error) * 1e12:.4g}")
    print(f"spe_systematic_ps = {systematic['spe'] * 1e12:.4g}")
    print(f"spe_sigma_ps = {np.std([r['spe'] for r in seeded]) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
