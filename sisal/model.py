"""Nonuniform-sampling model of the SISAL loop, after Asta and Green, "Analysis of a Hybrid
Analog/Switched-Capacitor Phase-Locked Loop", section III."""

import json
import math
from pathlib import Path

import numpy as np

TRIM_CODES = 64
BAND_CODES = 32


class ModelError(ValueError):
    """A parameter set or an operating point that the model cannot use."""


# Parameter set

def _finite(value, name, positive=False, allow_zero=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and (number < 0 or (number == 0 and not allow_zero)):
        raise ModelError(f"{name} must be positive, not {number}")
    return number


def _finite_list(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} must be a list, not {type(values).__name__}")
    numbers = [_finite(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"{name} has {len(numbers)} entries, not {length}")
    return numbers


class LoopParams:
    """Measured parameters of one corner, in SI units."""

    REQUIRED = ("f_ref", "amplitude", "bands", "presets", "clamp", "gi", "kp", "update_p", "update_i",
                "leak", "offset", "divclk_delay", "refclk_delay", "generated_by")

    def __init__(self, **fields):
        missing = [name for name in self.REQUIRED if fields.get(name) is None]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")

        self.f_ref = _finite(fields["f_ref"], "f_ref", positive=True, allow_zero=False)
        self.period = 1 / self.f_ref
        self.amplitude = _finite(fields["amplitude"], "amplitude", positive=True, allow_zero=False)
        self.offset = _finite(fields["offset"], "offset")
        if abs(self.offset) >= self.amplitude:
            raise ModelError(f"offset {self.offset} V is not smaller than the amplitude {self.amplitude} V")

        # Ring tables
        bands = fields["bands"]
        if not isinstance(bands, dict) or not bands:
            raise ModelError("bands must be a non-empty table of band: (vctrl, freq)")
        self.bands = {}
        for key, table in bands.items():
            try:
                band = int(key)
            except (TypeError, ValueError):
                raise ModelError(f"band {key!r} is not a whole number") from None
            if not 0 <= band < BAND_CODES:
                raise ModelError(f"band {band} is outside 0 to {BAND_CODES - 1}")
            if not isinstance(table, (list, tuple)) or len(table) != 2:
                raise ModelError(f"band {band} must hold two lists, vctrl and freq")
            grid = _finite_list(table[0], f"band {band} vctrl")
            freq = _finite_list(table[1], f"band {band} freq", len(grid))
            if not grid:
                raise ModelError(f"band {band} has no points")
            if any(b <= a for a, b in zip(grid, grid[1:])):
                raise ModelError(f"band {band}: vctrl must rise strictly")
            if any(f <= 0 for f in freq):
                raise ModelError(f"band {band}: frequencies must be positive")
            if any(b <= a for a, b in zip(freq, freq[1:])):
                raise ModelError(f"band {band}: frequency must rise with vctrl")
            self.bands[band] = (grid, freq)
        if not any(len(grid) >= 2 for grid, _ in self.bands.values()):
            raise ModelError("no band has a curve of two points or more")

        # Control window
        presets = fields["presets"]
        if not isinstance(presets, dict) or set(presets) != {"low", "mid", "high"}:
            raise ModelError("presets must hold exactly low, mid and high")
        self.presets = {name: _finite(presets[name], f"presets.{name}", positive=True) for name in presets}
        if not self.presets["low"] < self.presets["mid"] < self.presets["high"]:
            raise ModelError(f"presets are out of order: {self.presets}")
        clamp = _finite_list(fields["clamp"], "clamp", 2)
        if clamp[0] >= clamp[1]:
            raise ModelError(f"clamp {clamp} does not rise")
        self.clamp = tuple(clamp)

        # Path gains
        self.gi = _finite_list(fields["gi"], "gi", TRIM_CODES)
        self.kp = _finite_list(fields["kp"], "kp", TRIM_CODES)
        if any(value <= 0 for value in self.gi + self.kp):
            raise ModelError("every gi and kp must be positive, or the loop has the wrong sign")
        reference = fields.get("kp_reference")
        if reference is not None:
            if not isinstance(reference, dict) or set(reference) != {"band", "vctrl"}:
                raise ModelError("kp_reference must hold band and vctrl")
            reference = {"band": int(reference["band"]),
                         "vctrl": _finite(reference["vctrl"], "kp_reference.vctrl")}
            if reference["band"] not in self.bands:
                raise ModelError(f"kp_reference band {reference['band']} has no table")
        self.kp_reference = reference
        scales = fields.get("kp_bands") or {}
        if not isinstance(scales, dict):
            raise ModelError("kp_bands must be a table of band: scale")
        self.kp_bands = {}
        for key, value in scales.items():
            band = int(key)
            if band not in self.bands:
                raise ModelError(f"kp_bands names band {band}, which has no ring table")
            self.kp_bands[band] = _finite(value, f"kp_bands.{band}", positive=True, allow_zero=False)
        share = fields.get("kp_share")
        self.kp_share = None
        if share is not None:
            if not isinstance(share, dict) or set(share) != {"vctrl", "share"}:
                raise ModelError("kp_share must hold vctrl and share")
            grid = _finite_list(share["vctrl"], "kp_share.vctrl")
            values = _finite_list(share["share"], "kp_share.share", len(grid))
            if not grid or any(b <= a for a, b in zip(grid, grid[1:])):
                raise ModelError("kp_share.vctrl must rise strictly")
            if any(value <= 0 for value in values):
                raise ModelError("every kp_share must be positive")
            self.kp_share = (grid, values)

        # Update instants, in seconds after the sampling instant, each one value or a table by N
        self.instants = {name: self._instant(fields.get(name), name) for name in ("update_p", "update_i", "reset_p")}
        if self.instants["update_p"] is None or self.instants["update_i"] is None:
            raise ModelError("parameters lack update_p or update_i")
        self.update_p = self.instant("update_p", 24)
        self.update_i = self.instant("update_i", 24)
        self.reset_p = self.instant("reset_p", 24)
        for n in range(2, 33):
            reset = self.instant("reset_p", n)
            if reset is not None and not self.instant("update_p", n) < reset:
                raise ModelError(f"reset_p must fall after update_p, at N = {n}")

        self.prop_memory = _finite(fields.get("prop_memory", 0.0), "prop_memory", positive=True)
        if self.prop_memory >= 1:
            raise ModelError(f"prop_memory {self.prop_memory} must be below 1")
        self.gi_memory = _finite(fields.get("gi_memory", 0.0), "gi_memory")
        self.cm_gain = _finite(fields.get("cm_gain", 0.0), "cm_gain")
        self.cm_leak = _finite(fields.get("cm_leak", 0.0), "cm_leak", positive=True)
        if self.cm_leak > 1 or (self.cm_gain != 0 and self.cm_leak == 0):
            raise ModelError("cm_leak must lie in (0, 1] wherever cm_gain is not zero")
        self.leak = _finite(fields["leak"], "leak", positive=True)
        if self.leak >= 1:
            raise ModelError(f"leak {self.leak} must be below 1 a cycle")
        self.leak_rest = _finite(fields.get("leak_rest", self.presets["mid"]), "leak_rest")
        self.divclk_delay = _finite(fields["divclk_delay"], "divclk_delay")
        self.refclk_delay = _finite(fields["refclk_delay"], "refclk_delay")
        for name in ("divclk_delay", "refclk_delay"):
            if abs(getattr(self, name)) >= self.period:
                raise ModelError(f"{name} is not within one reference period")
        self.generated_by = str(fields["generated_by"])
        self.measured = dict(fields.get("measured") or {})

        self._curves = {}
        self._fill_single_points()

    def _instant(self, value, name):
        if value is None:
            return None
        if isinstance(value, dict):
            if not value:
                raise ModelError(f"{name} is an empty table")
            table = {int(n): _finite(v, f"{name}.{n}", positive=True) for n, v in value.items()}
        else:
            table = {None: _finite(value, name, positive=True)}
        if any(v >= self.period for v in table.values()):
            raise ModelError(f"{name} is not within one reference period")
        return table

    def instant(self, name, n):
        """An update or reset instant at division ratio n (the nearest N measured), or None."""
        table = self.instants[name]
        if table is None:
            return None
        if None in table:
            return table[None]
        return table[min(table, key=lambda m: (abs(m - n), m))]

    @classmethod
    def nominal(cls):
        """Design values of the plan: Kvco 2.4 GHz/V at 6 GHz, K·Gp 0.185 and K·Gi 0.0072 at N = 24."""
        f_ref = 250e6
        amplitude = 0.3
        grid = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45]
        bands = {}
        for band in range(BAND_CODES):
            centre = 2.6e9 * 1.0425 ** band
            bands[band] = (grid, [centre * (1 + 0.4 * (v - 0.325)) for v in grid])
        kvco = 0.4 * 2.6e9 * 1.0425 ** 20
        loop = 2 * math.pi * amplitude * (kvco / 24) / f_ref
        scale = [(20 + code) / 52 for code in range(TRIM_CODES)]
        return cls(
            f_ref=f_ref, amplitude=amplitude, bands=bands,
            presets={"low": 0.22, "mid": 0.325, "high": 0.43}, clamp=[0.20, 0.45],
            gi=[0.0072 / loop * s for s in scale], kp=[0.185 / loop * kvco * s for s in scale],
            kp_reference={"band": 20, "vctrl": 0.325},
            update_p=0.1 / f_ref, update_i=0.5 / f_ref, leak=0.0, offset=0.0,
            divclk_delay=0.0, refclk_delay=0.0, generated_by="sisal.model.LoopParams.nominal")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path} does not hold a table of parameters")
        return cls(**data)

    def to_dict(self):
        data = {
            "generated_by": self.generated_by,
            "f_ref": self.f_ref, "amplitude": self.amplitude, "offset": self.offset,
            "bands": {str(band): [list(grid), list(freq)] for band, (grid, freq) in sorted(self.bands.items())},
            "presets": dict(self.presets), "clamp": list(self.clamp),
            "gi": list(self.gi), "kp": list(self.kp), "kp_reference": self.kp_reference,
            "kp_bands": {str(band): scale for band, scale in sorted(self.kp_bands.items())},
            "kp_share": None if self.kp_share is None else {"vctrl": list(self.kp_share[0]),
                                                            "share": list(self.kp_share[1])},
            **{name: (None if table is None else table[None] if None in table
                      else {str(n): v for n, v in sorted(table.items())})
               for name, table in self.instants.items()},
            "prop_memory": self.prop_memory, "gi_memory": self.gi_memory,
            "cm_gain": self.cm_gain, "cm_leak": self.cm_leak,
            "leak": self.leak, "leak_rest": self.leak_rest,
            "divclk_delay": self.divclk_delay, "refclk_delay": self.refclk_delay,
        }
        if self.measured:
            data["measured"] = self.measured
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    # Ring frequency f(VCTRL) of a band, proportional path at rest

    def _fill_single_points(self):
        # A band measured at the middle preset alone takes its slope from the nearest full curve,
        # scaled by frequency, since Kvco/f stays near constant across the bands.
        full = [band for band, (grid, _) in self.bands.items() if len(grid) >= 2]
        for band, (grid, freq) in self.bands.items():
            if len(grid) >= 2:
                self._curves[band] = _Curve(grid, freq)
        for band, (grid, freq) in self.bands.items():
            if len(grid) == 1:
                nearest = min(full, key=lambda other: (abs(other - band), other))
                relative = self._curves[nearest].slope(grid[0]) / self._curves[nearest](grid[0])
                slope = relative * freq[0]
                self._curves[band] = _Curve([grid[0] - 0.05, grid[0] + 0.05],
                                            [freq[0] - 0.05 * slope, freq[0] + 0.05 * slope])

    def curve(self, band):
        if band not in self._curves:
            raise ModelError(f"band {band} has no ring table")
        return self._curves[band]

    def ring_frequency(self, band, vctrl):
        return self.curve(band)(vctrl)

    def kvco(self, band, vctrl):
        return self.curve(band).slope(vctrl)

    def gain_i(self, trim):
        return self.gi[_trim_code(trim)]

    def gain_p(self, trim, band, vctrl):
        """Proportional ring frequency change in Hz per volt of sample, at a band and VCTRL.

        kp holds the gain in the reference band at the middle preset; a band measured on its own
        (kp_bands) scales it by its own ratio, the nearest measured band stands in for one that was
        not, and without such a table the gain follows the ring's Kvco from the reference point.
        kp_share scales it by VCTRL, linearly between the levels at which it was read and held
        beyond them, since the ring's virtual ground, into which the transconductor works, moves
        with VCTRL.
        """
        kp = self.kp[_trim_code(trim)]
        if self.kp_share is not None:
            kp *= float(np.interp(vctrl, *self.kp_share))
        if self.kp_bands:
            nearest = min(self.kp_bands, key=lambda other: (abs(other - band), other))
            return kp * self.kp_bands[nearest]
        if self.kp_reference is None:
            return kp
        reference = self.kvco(self.kp_reference["band"], self.kp_reference["vctrl"])
        return kp * self.kvco(band, vctrl) / reference

    def common_mode(self, sample):
        """VCTRL's share through VCMR at equilibrium, for a steady sample."""
        return self.cm_gain * sample / self.cm_leak if self.cm_leak else 0.0

    def clamp_v(self, vctrl):
        return min(max(vctrl, self.clamp[0]), self.clamp[1])

    def preset_level(self, psel):
        return self.presets[{0: "mid", 1: "low", 2: "high", 3: "mid"}[int(psel) & 3]]

    def prop_share(self, n):
        """Proportional term at equilibrium per volt of a steady sample, averaged over a period."""
        reset = self.instant("reset_p", n)
        if reset is None:
            return 1.0 / (1 - self.prop_memory)
        return (reset - self.instant("update_p", n)) / self.period / (1 - self.prop_memory)


def _trim_code(trim):
    code = int(trim)
    if not 0 <= code < TRIM_CODES:
        raise ModelError(f"trim {trim} is outside 0 to {TRIM_CODES - 1}")
    return code


class _Curve:
    """Monotone cubic through the measured points (Fritsch and Carlson), straight beyond them."""

    def __init__(self, grid, freq):
        self.x = np.asarray(grid, dtype=float)
        self.y = np.asarray(freq, dtype=float)
        h = np.diff(self.x)
        delta = np.diff(self.y) / h
        if len(self.x) == 2:
            self.m = np.array([delta[0], delta[0]])
            return
        m = np.empty_like(self.x)
        m[0], m[-1] = delta[0], delta[-1]
        for i in range(1, len(self.x) - 1):
            if delta[i - 1] * delta[i] <= 0:
                m[i] = 0.0
            else:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                m[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
        self.m = m

    def _segment(self, v):
        i = int(np.clip(np.searchsorted(self.x, v) - 1, 0, len(self.x) - 2))
        h = self.x[i + 1] - self.x[i]
        return i, h, (v - self.x[i]) / h

    def __call__(self, v):
        if v <= self.x[0]:
            return float(self.y[0] + self.m[0] * (v - self.x[0]))
        if v >= self.x[-1]:
            return float(self.y[-1] + self.m[-1] * (v - self.x[-1]))
        i, h, s = self._segment(v)
        h00, h10 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s
        h01, h11 = -2 * s**3 + 3 * s**2, s**3 - s**2
        return float(h00 * self.y[i] + h10 * h * self.m[i] + h01 * self.y[i + 1] + h11 * h * self.m[i + 1])

    def slope(self, v):
        if v <= self.x[0]:
            return float(self.m[0])
        if v >= self.x[-1]:
            return float(self.m[-1])
        i, h, s = self._segment(v)
        d00, d10 = (6 * s**2 - 6 * s) / h, 3 * s**2 - 4 * s + 1
        d01, d11 = (-6 * s**2 + 6 * s) / h, 3 * s**2 - 2 * s
        return float(d00 * self.y[i] + d10 * self.m[i] + d01 * self.y[i + 1] + d11 * self.m[i + 1])

    def inverse(self, f, low, high):
        """VCTRL in [low, high] at which the curve gives f, or None."""
        if not self(low) <= f <= self(high):
            return None
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self(middle) < f:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# Time-domain plant: equations (9) to (20) with the period split at the update instants

class Plant:
    """The analog loop around the logic: sampler, both paths, ring and divider.

    The ring's phase is counted in ring cycles. Every event of the divider (sampling instant,
    DIVCLK, the proportional update, its reset and the integral update) is a ring phase, since the
    counter decodes them all from its count, so between events the ring frequency is constant and
    each event time follows exactly.
    """

    def __init__(self, params, ref_phase=0.0):
        self.params = params
        self._t = 0.0
        self._phase = 0.0
        self._ref_phase = float(ref_phase)
        self._ref_on = True
        self._ref_history = [(0.0, True, self._ref_phase)]

        self.enable = False
        self.preset = True
        self.psel = 0
        self.band = 16
        self.trim = 32
        self.ndiv = 24
        self._integral = params.presets["mid"]
        self._common = 0.0
        self._prop_sample = 0.0
        self._sample = 0.0
        self._previous_sample = 0.0
        self._last_error = None
        self.samples = []

        self._last_boundary = 0.0
        self._next_boundary = float(self.ndiv)
        self._events = {}
        self._schedule_divclk()

    # Read-only state

    @property
    def t(self):
        return self._t

    @property
    def phase(self):
        """Ring cycles since the start."""
        return self._phase

    @property
    def vctrl(self):
        if self.preset:
            return self.params.preset_level(self.psel)
        return self.params.clamp_v(self._integral + self._common)

    @property
    def frequency(self):
        return self._frequency()

    @property
    def last_phase_error(self):
        return self._last_error

    @property
    def ref_phase(self):
        return self._ref_phase

    @ref_phase.setter
    def ref_phase(self, value):
        self._ref_phase = float(value)
        self._ref_history.append((self._t, self._ref_on, self._ref_phase))

    @property
    def ref_on(self):
        return self._ref_on

    @ref_on.setter
    def ref_on(self, value):
        self._ref_on = bool(value)
        self._ref_history.append((self._t, self._ref_on, self._ref_phase))

    # Controls from the logic

    def set_controls(self, enable=None, preset=None, psel=None, band=None, trim=None, ndiv=None):
        if band is not None:
            self.params.curve(int(band))
            self.band = int(band)
        if trim is not None:
            _trim_code(trim)
            self.trim = int(trim)
        if psel is not None:
            self.psel = int(psel) & 3
        if preset is not None:
            preset = bool(preset)
            if self.preset and not preset:
                self._integral = self.params.preset_level(self.psel)
            if preset and self.params.instant("reset_p", self.ndiv) is not None:
                self._prop_sample = 0.0
            self.preset = preset
        if ndiv is not None:
            ndiv = int(ndiv)
            if ndiv < 2:
                raise ModelError(f"ndiv {ndiv} is below 2")
            self.ndiv = ndiv
            following = self._last_boundary + ndiv
            self._next_boundary = following if following > self._phase else self._phase + ndiv
            self._schedule_divclk()
        if enable is not None:
            enable = bool(enable)
            if enable and not self.enable:
                self._last_boundary = self._phase
                self._next_boundary = self._phase + self.ndiv
                self._events.clear()
                self._schedule_divclk()
            self.enable = enable

    def slip(self, cycles=1):
        """Moves the divider by whole reference periods of phase (later for positive cycles)."""
        self._next_boundary += int(cycles) * self.ndiv
        if "reset_p" in self._events:
            self._events["reset_p"] += int(cycles) * self.ndiv
        self._schedule_divclk()

    # Ring frequency now

    def _frequency(self):
        if not self.enable:
            return 0.0
        params = self.params
        if self.preset:
            return params.ring_frequency(self.band, params.preset_level(self.psel))
        v = self.vctrl
        f = params.ring_frequency(self.band, v) + params.gain_p(self.trim, self.band, v) * self._prop_sample
        return max(f, 1e6)

    # Events, as ring phases

    def _cycles(self, delay):
        return delay * self.ndiv * self.params.f_ref

    def _schedule_divclk(self):
        # A DIVCLK edge after its sampling instant stays where it was counted; one before it
        # follows the boundary.
        d = self._cycles(self.params.divclk_delay)
        if d < 0 or "divclk" not in self._events:
            self._events["divclk"] = self._next_boundary + d

    ORDER = {"sample": 0, "update_p": 1, "update_i": 2, "divclk": 3, "reset_p": 4}

    def _next_event(self):
        pending = dict(self._events)
        pending["sample"] = self._next_boundary
        return min(pending.items(), key=lambda item: (item[1], self.ORDER[item[0]]))

    def _reference(self, t):
        """Sample value and phase error at an instant."""
        params = self.params
        if not self._ref_on:
            return params.offset, None
        angle = 2 * math.pi * params.f_ref * t - self._ref_phase
        x = params.amplitude * math.sin(angle) + params.offset
        error = (math.remainder(angle, 2 * math.pi)) / (2 * math.pi * params.f_ref)
        return x, error

    def _take_sample(self):
        params = self.params
        boundary = self._next_boundary
        self._last_boundary = boundary
        self._next_boundary = boundary + self.ndiv
        self._sample, self._last_error = self._reference(self._t)
        self.samples.append((self._t, self._last_error))

        self._events["update_p"] = boundary + self._cycles(params.instant("update_p", self.ndiv))
        self._events["update_i"] = boundary + self._cycles(params.instant("update_i", self.ndiv))
        reset = params.instant("reset_p", self.ndiv)
        if reset is not None:
            self._events["reset_p"] = boundary + self._cycles(reset)
        d = self._cycles(params.divclk_delay)
        self._events["divclk"] = boundary + d if d >= 0 else self._next_boundary + d

    def _handle(self, name, edges):
        params = self.params
        if name == "sample":
            self._take_sample()
            return
        del self._events[name]
        if name == "divclk":
            edges.append(self._t)
        elif name == "update_p":
            if self.preset and params.instant("reset_p", self.ndiv) is not None:
                self._prop_sample = 0.0
            else:
                self._prop_sample = self._sample + params.prop_memory * self._prop_sample
        elif name == "update_i":
            self._common += params.cm_gain * self._sample - params.cm_leak * self._common
            if not self.preset:
                v = self._integral
                v += (params.gain_i(self.trim) * self._sample + params.gi_memory * self._previous_sample
                      - params.leak * (v - params.leak_rest))
                self._integral = params.clamp_v(v)
            self._previous_sample = self._sample
        elif name == "reset_p":
            self._prop_sample = 0.0

    def advance(self, t_end):
        """Runs to t_end and returns the DIVCLK rising-edge times in (t, t_end]."""
        t_end = float(t_end)
        if t_end < self._t:
            raise ModelError(f"advance to {t_end} s, before the plant's time {self._t} s")
        edges = []
        while True:
            f = self._frequency()
            if f <= 0:
                self._t = t_end
                return edges
            name, target = self._next_event()
            dt = max(target - self._phase, 0.0) / f
            if self._t + dt > t_end:
                self._phase += f * (t_end - self._t)
                self._t = t_end
                return edges
            self._t += dt
            self._phase = max(self._phase, target)
            self._handle(name, edges)

    def refclk_edges(self, t_start, t_end):
        """REFCLK rising edges in (t_start, t_end], leaving out spans with the reference stopped."""
        params = self.params
        edges = []
        history = self._ref_history + [(math.inf, None, None)]
        for (since, on, phase), (until, _, _) in zip(history, history[1:]):
            low, high = max(t_start, since), min(t_end, until)
            if not on or high <= low:
                continue
            offset = phase / (2 * math.pi * params.f_ref) + params.refclk_delay
            first = math.floor((low - offset) * params.f_ref) + 1
            k = first
            while True:
                edge = k * params.period + offset
                if edge > high:
                    break
                if edge > low:
                    edges.append(edge)
                k += 1
        return edges


# Lock point and linear analysis

def lock_point(params, n, band, trim):
    """Equilibrium at N·f_ref: VCTRL, sample, phase and the small-signal gains there."""
    curve = params.curve(band)
    target = n * params.f_ref
    gi = params.gain_i(trim)
    share = params.prop_share(n)
    low, high = params.clamp

    def sample(v):
        return params.leak * (v - params.leak_rest) / (gi + params.gi_memory)

    def ring(v):
        return params.clamp_v(v + params.common_mode(sample(v)))

    def residual(v):
        return curve(ring(v)) + params.gain_p(trim, band, ring(v)) * share * sample(v) - target

    if residual(low) > 0 or residual(high) < 0:
        raise ModelError(f"N = {n} ({target / 1e9:.4g} GHz) has no lock point in band {band} inside the clamp")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if residual(middle) < 0:
            low = middle
        else:
            high = middle
    v = 0.5 * (low + high)
    x = sample(v)
    v = ring(v)
    s = (x - params.offset) / params.amplitude
    if abs(s) >= 1:
        raise ModelError(f"N = {n}: the sample needed to hold VCTRL at {v:.4g} V exceeds the amplitude")
    theta = math.asin(s)
    return {
        "vctrl": v, "sample": x, "theta": theta,
        "kd": 2 * math.pi * params.f_ref * params.amplitude * math.cos(theta),
        "kv": params.kvco(band, v), "kp": params.gain_p(trim, band, v), "gi": gi, "f": target, "n": n,
    }


def loop_path_polynomials(params, point):
    """Open-loop gain L(z) = (integral + proportional)/den from the linearised equations at a lock point,
    with the numerator of each path apart.

    With e the phase error, u the integral term and p the proportional term (both in Hz), one
    period gives t(k+1) - t(k) - T = -(1/f) times the integral of the frequency deviation:
        e(k+1) = e(k) - [d_i·u(k-1) + (T - d_i)·u(k) + a1·p(k) + a0·p(k-1)] / f
        u(k) = (1 - leak)·u(k-1) + Kv·Kd·(gi·e(k) + m·e(k-1)),   p(k) = kp·Kd·e(k) + b·p(k-1)
    where d_i is the integral update instant and the proportional term of a sample acts from d_p
    to its reset (or to d_p of the next period), a1 within its own period and a0 in the next.
    b is the memory of the proportional hold, whose charge is shared with the next sample.
    """
    T = params.period
    n = point["n"]
    d_i = params.instant("update_i", n)
    d_p = params.instant("update_p", n)
    reset = params.instant("reset_p", n)
    end_p = reset if reset is not None else T + d_p
    a1 = min(end_p, T) - d_p
    a0 = max(0.0, end_p - T)
    q = 1 - params.leak
    c = 1 - params.cm_leak if params.cm_gain else 0.0
    b = params.prop_memory
    scale = point["kd"] / point["f"]

    # VCTRL's two terms, the integral with the memory m of its input and VCMR's motion, act from d_i:
    #   U = Kv·Kd·E·[(gi z + m)(z - c) + g_cm z (z - q)] / ((z - q)(z - c))
    # and over a period ((T - d_i) z + d_i)/z of U, so with z taken into the denominator
    # num = scale·[Kv·((T - d_i) z + d_i)·control·(z - b) + kp·(a1 z + a0)(z - q)(z - c)·z]
    # den = z (z - b)(z - q)(z - c)(z - 1)
    control = np.polyadd(np.polymul([point["gi"], params.gi_memory], [1, -c]),
                         np.multiply(params.cm_gain, [1, -q, 0]))
    integral = scale * point["kv"] * np.polymul(np.polymul([T - d_i, d_i], control), [1, -b])
    proportional = scale * point["kp"] * np.polymul(np.polymul(np.polymul([a1, a0], [1, -q]), [1, -c]), [1, 0])
    den = np.polymul(np.polymul(np.polymul(np.polymul([1, 0], [1, -b]), [1, -q]), [1, -c]), [1, -1])
    return integral, proportional, den


def loop_polynomials(params, point):
    """Open-loop gain L(z) = num/den at a lock point, both paths together."""
    integral, proportional, den = loop_path_polynomials(params, point)
    return np.trim_zeros(np.polyadd(integral, proportional), "f"), den


def closed_loop_poles(params, n, band, trim):
    num, den = loop_polynomials(params, lock_point(params, n, band, trim))
    return np.roots(np.polyadd(den, num))


def closed_loop(params, n, band, trim, points=20000):
    """Bandwidth (Hz) and peaking (dB) of the jitter transfer t/c = L/(1 + L)."""
    num, den = loop_polynomials(params, lock_point(params, n, band, trim))
    poles = np.roots(np.polyadd(den, num))
    if np.any(np.abs(poles) >= 1):
        raise ModelError(f"N = {n}, band {band}, trim {trim}: the linearised loop is unstable")

    frequency = np.linspace(1e-6, 0.5, points) * params.f_ref
    z = np.exp(2j * math.pi * frequency / params.f_ref)
    n_z, d_z = np.polyval(num, z), np.polyval(den, z)
    gain_db = 20 * np.log10(np.abs(n_z / (d_z + n_z)))
    below = np.flatnonzero(gain_db < -3.0103)
    if below.size == 0:
        raise ModelError(f"N = {n}: the jitter transfer stays above -3 dB up to half the reference")
    i = below[0]
    fraction = (gain_db[i - 1] + 3.0103) / (gain_db[i - 1] - gain_db[i])
    bandwidth = frequency[i - 1] + fraction * (frequency[i] - frequency[i - 1])
    return float(bandwidth), float(max(0.0, gain_db.max()))


def _stable(params, point):
    num, den = loop_polynomials(params, point)
    return bool(np.all(np.abs(np.roots(np.polyadd(den, num))) < 1))


def hold_in_range(params, band, trim, points=201):
    """Lowest and highest output frequency with a stable equilibrium inside the clamp."""
    curve = params.curve(band)
    gi = params.gain_i(trim)
    held = []
    for v in np.linspace(params.clamp[0], params.clamp[1], points):
        x = params.leak * (v - params.leak_rest) / (gi + params.gi_memory)
        s = (x - params.offset) / params.amplitude
        if abs(s) >= 1:
            continue
        ring = params.clamp_v(v + params.common_mode(x))
        n = round(curve(ring) / params.f_ref)
        f = curve(ring) + params.gain_p(trim, band, ring) * params.prop_share(n) * x
        n = max(2, round(f / params.f_ref))
        theta = math.asin(s)
        point = {"vctrl": ring, "sample": x, "theta": theta, "f": f, "n": n,
                 "kd": 2 * math.pi * params.f_ref * params.amplitude * math.cos(theta),
                 "kv": params.kvco(band, ring), "kp": params.gain_p(trim, band, ring), "gi": gi}
        if _stable(params, point):
            held.append(f)
    if not held:
        raise ModelError(f"band {band}, trim {trim}: no stable equilibrium inside the clamp")
    return float(min(held)), float(max(held))


# Phase-step response from a measured state

def phase_step_response(params, n, band, trim, vctrl0, phase_error0, step_deg=10.0, cycles=80,
                        prop_sample0=None, frequency0=None):
    """Phase errors (s) of the sampling instants after a step of REF's phase.

    The loop starts at a sampling instant with phase error phase_error0 and the integral control
    vctrl0 in force before that sample's own update. The previous sample is taken equal to this
    one unless prop_sample0 gives the proportional path's held value (in volts of sample). With
    frequency0, the ring's frequency over the period before the step, VCTRL starts where the
    model's ring runs at that frequency instead, since the ring's table and the loop read the same
    VCTRL a few tenths of a percent apart, which is a large error in a loop's frequency. The step
    moves REF's rising crossings earlier by step_deg, so the next phase error is larger by the step.
    """
    plant = Plant(params)
    plant.set_controls(enable=True, preset=False, band=band, trim=trim, ndiv=n)
    plant._t = float(phase_error0)
    plant._next_boundary = plant._phase
    plant._events.clear()
    plant._take_sample()
    plant._common = params.common_mode(plant._sample)
    plant._previous_sample = plant._sample
    if prop_sample0 is None:
        prop_sample0 = plant._sample / (1 - params.prop_memory)
    plant._prop_sample = float(prop_sample0)
    plant._integral = float(vctrl0) - plant._common
    if frequency0 is not None:
        rest = float(frequency0) - params.gain_p(trim, band, vctrl0) * plant._prop_sample
        level = params.curve(band).inverse(rest, -1.0, 2.0)
        if level is None:
            raise ModelError(f"band {band} does not reach {rest / 1e9:.5g} GHz")
        plant._integral = level - plant._common

    plant.ref_phase = -math.radians(step_deg)
    period = params.period
    while len(plant.samples) < cycles + 1:
        plant.advance(plant.t + period)
    return np.array([error for _, error in plant.samples[1:cycles + 1]])
