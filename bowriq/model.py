"""Edge-by-edge model of the BOWRIQ loop, and its linear small-signal form."""

import ast
import bisect
import json
import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import eigh, expm
from scipy.optimize import brentq, minimize_scalar

BANDS = 16
TAPS = 16
ICP_CODES = 32
NDIV_CODES = 4
DIVIDE_BASE = 6

# Sub-step for the ring phase on a curved tuning table, and Newton's stop on an fb edge
PHASE_STEPS = 8
EDGE_TOLERANCE = 1e-18


def _real(name, value, minimum=None, strict=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    if minimum is not None and (number < minimum or (strict and number == minimum)):
        bound = "above" if strict else "at least"
        raise ValueError(f"{name} must be {bound} {minimum}, not {number}")
    return number


def _code(name, value, count):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if not 0 <= value < count:
        raise ValueError(f"{name} must be 0 to {count - 1}, not {value}")
    return int(value)


def _flag(name, value):
    if isinstance(value, (bool, np.bool_)) or value in (0, 1):
        return bool(value)
    raise ValueError(f"{name} must be 0 or 1, not {value!r}")


# Ring

class _Curve:
    """One band's tuning curve: pchip between the measured points, straight lines past the ends."""

    def __init__(self, vtune, frequency):
        spline = PchipInterpolator(vtune, frequency, extrapolate=False)
        self.knots = list(vtune)
        self.pieces = [tuple(float(value) for value in spline.c[:, index]) for index in range(len(vtune) - 1)]
        cubic, square, slope, _ = self.pieces[-1]
        width = vtune[-1] - vtune[-2]
        self.low = (vtune[0], frequency[0], self.pieces[0][2])
        self.high = (vtune[-1], frequency[-1], (3 * cubic * width + 2 * square) * width + slope)

        # a straight table needs no numerical phase integral
        slopes = [piece[2] for piece in self.pieces]
        scale = max(abs(value) for value in slopes)
        self.linear = all(abs(piece[0]) * width ** 2 + abs(piece[1]) * width <= 1e-12 * scale
                          for piece in self.pieces) and max(slopes) - min(slopes) <= 1e-12 * scale

    def value(self, vtune):
        if vtune <= self.knots[0]:
            knot, value, slope = self.low
            return value + slope * (vtune - knot)
        if vtune >= self.knots[-1]:
            knot, value, slope = self.high
            return value + slope * (vtune - knot)
        index = bisect.bisect_right(self.knots, vtune) - 1
        cubic, square, slope, value = self.pieces[index]
        offset = vtune - self.knots[index]
        return ((cubic * offset + square) * offset + slope) * offset + value

    def value_and_slope(self, vtune):
        if vtune <= self.knots[0]:
            knot, value, slope = self.low
            return value + slope * (vtune - knot), slope
        if vtune >= self.knots[-1]:
            knot, value, slope = self.high
            return value + slope * (vtune - knot), slope
        index = bisect.bisect_right(self.knots, vtune) - 1
        cubic, square, slope, value = self.pieces[index]
        offset = vtune - self.knots[index]
        return (((cubic * offset + square) * offset + slope) * offset + value,
                (3 * cubic * offset + 2 * square) * offset + slope)


@dataclass(frozen=True)
class Ring:
    """Measured tuning of the ring, {band: (vtune in volts, ascending; frequency in Hz)}."""

    bands: dict
    _curves: dict = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if not isinstance(self.bands, dict) or not self.bands:
            raise ValueError("the ring needs at least one measured band")
        bands, curves = {}, {}
        for key, points in self.bands.items():
            band = _code("band", key, BANDS)
            try:
                vtune, frequency = points
                vtune = tuple(_real(f"band {band} vtune", value) for value in vtune)
                frequency = tuple(_real(f"band {band} frequency", value, 0.0, strict=True) for value in frequency)
            except (TypeError, ValueError) as error:
                raise ValueError(f"band {band}: {error}") from None
            if len(vtune) < 2 or len(vtune) != len(frequency):
                raise ValueError(f"band {band} has {len(vtune)} vtune and {len(frequency)} frequency points; "
                                 "equal counts of at least 2 are needed")
            if any(high <= low for low, high in zip(vtune, vtune[1:])):
                raise ValueError(f"band {band}: vtune is not strictly ascending")
            if any(high <= low for low, high in zip(frequency, frequency[1:])):
                raise ValueError(f"band {band}: frequency does not rise with vtune")
            bands[band] = (vtune, frequency)
            curves[band] = _Curve(vtune, frequency)
        object.__setattr__(self, "bands", dict(sorted(bands.items())))
        object.__setattr__(self, "_curves", curves)

    def curve(self, band):
        try:
            return self._curves[band]
        except (KeyError, TypeError):
            raise ValueError(f"band {band!r} was not measured (bands {sorted(self._curves)})") from None

    def frequency(self, band, vtune):
        curve = self.curve(band)
        if np.ndim(vtune):
            return np.array([curve.value(_real("vtune", value)) for value in np.ravel(vtune)]).reshape(np.shape(vtune))
        return curve.value(_real("vtune", vtune))

    def gain(self, band, vtune):
        curve = self.curve(band)
        if np.ndim(vtune):
            return np.array([curve.value_and_slope(_real("vtune", value))[1]
                             for value in np.ravel(vtune)]).reshape(np.shape(vtune))
        return curve.value_and_slope(_real("vtune", vtune))[1]


# Pump, filter and the parameter set

@dataclass(frozen=True)
class Pump:
    """Pump currents measured at one trim code, with the PFD's reset pulse and the glitch residue.

    The pump holds 8 fixed units beside the 5-bit trim, so Icp goes as (8 + icp). Its amplifiers need `settle`
    seconds from enable to reach their balance, and the loop takes no charge from the pump before that.
    """

    code: int
    up: float
    dn: float
    zero_charge: float
    reset_pulse: float
    base: int = 8
    settle: float = 0.0

    def __post_init__(self):
        _code("pump code", self.code, ICP_CODES)
        if isinstance(self.base, bool) or not isinstance(self.base, numbers.Integral) or self.base < 1:
            raise ValueError(f"pump base must be a positive whole number, not {self.base!r}")
        object.__setattr__(self, "up", _real("UP current", self.up, 0.0, strict=True))
        object.__setattr__(self, "dn", _real("DN current", self.dn, 0.0, strict=True))
        object.__setattr__(self, "zero_charge", _real("zero-error charge", self.zero_charge))
        object.__setattr__(self, "reset_pulse", _real("reset pulse", self.reset_pulse, 0.0))
        object.__setattr__(self, "settle", _real("pump settling time", self.settle, 0.0))

    def currents(self, code):
        scale = (self.base + _code("icp", code, ICP_CODES)) / (self.base + self.code)
        return self.up * scale, self.dn * scale


FILTER_ELEMENTS = {
    "r1": ("vctrl", "vc1"),
    "c1": ("vc1", "vss"),
    "c2": ("vctrl", "vss"),
    "r3": ("vctrl", "vtune"),
    "c3": ("vtune", "vss"),
}

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", re.IGNORECASE)


def _spice_value(text, names):
    """A SPICE value or brace expression, with the given parameter names."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = SPICE_NUMBER.sub(
        lambda found: repr(float(found[1]) * SPICE_SCALE.get((found[2] or "").lower(), 1.0)), expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read the value {text!r}") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = evaluate(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = evaluate(node.left), evaluate(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ValueError(f"division by zero in {text!r}")
            return left / right
        raise ValueError(f"cannot read the value {text!r}")

    return evaluate(tree)


@dataclass(frozen=True)
class Filter:
    """The loop filter: R1 and C1 in series and C2 on vctrl, then R3 to vtune and C3."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in FILTER_ELEMENTS:
            object.__setattr__(self, name, _real(name.upper(), getattr(self, name), 0.0, strict=True))

    @classmethod
    def from_netlist(cls, path, res_scale, cap_scale):
        names = {"res_scale": _real("res_scale", res_scale, 0.0, strict=True),
                 "cap_scale": _real("cap_scale", cap_scale, 0.0, strict=True)}
        text = Path(path).read_text().replace("\n+", " ")
        body = re.search(r"(?ims)^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", text)
        if body is None:
            raise ValueError(f"{path}: no .subckt lf")
        ports = body[1].lower().split()
        if sorted(ports) != sorted({"vctrl", "vc1", "vtune", "vss"}):
            raise ValueError(f"{path}: lf has ports {ports}, not vctrl, vc1, vtune and vss")

        values = {}
        for line in body[2].splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            fields = line.split(None, 3)
            name = fields[0].lower()
            if name not in FILTER_ELEMENTS:
                raise ValueError(f"{path}: lf holds {fields[0]}, which the model does not have")
            if name in values:
                raise ValueError(f"{path}: {fields[0]} appears twice")
            if len(fields) != 4:
                raise ValueError(f"{path}: cannot read {line!r}")
            if sorted(node.lower() for node in fields[1:3]) != sorted(FILTER_ELEMENTS[name]):
                raise ValueError(f"{path}: {fields[0]} joins {fields[1]} and {fields[2]}, "
                                 f"not {' and '.join(FILTER_ELEMENTS[name])}")
            try:
                values[name] = _spice_value(fields[3], names)
            except ValueError as error:
                raise ValueError(f"{path}: {fields[0]}: {error}") from None

        missing = [name.upper() for name in FILTER_ELEMENTS if name not in values]
        if missing:
            raise ValueError(f"{path}: lf has no {', '.join(missing)}")
        return cls(**values)

    def state_space(self):
        """dx/dt = A x + B i for x = [vc1, vctrl, vtune] and a current i into vctrl."""
        g1, g3 = 1 / self.r1, 1 / self.r3
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        capacitance = np.array([self.c1, self.c2, self.c3])
        return -conductance / capacitance[:, None], np.array([0.0, 1 / self.c2, 0.0])

    def transimpedance(self, s):
        """vtune over the pump current, as a function of the complex frequency s."""
        s = np.asarray(s, dtype=complex)
        series = self.r1 + 1 / (s * self.c1)
        output = self.r3 + 1 / (s * self.c3)
        at_vctrl = 1 / (s * self.c2 + 1 / series + 1 / output)
        return at_vctrl / (1 + s * self.r3 * self.c3)


def tap_volts(tap, vdd):
    """The preset ladder's tap voltage: 2/7 to 5/7 of vdd over 16 taps."""
    return (2 + 3 * tap / 15) / 7 * vdd


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the block benches at one corner.

    bias_fast_step is the ring's relative frequency change when ring_ref's bypass opens (bias_fast falls).
    The ring table is measured with the bypass closed, so the loop runs the ring that much off it from then on.
    """

    vdd: float
    ring: Ring
    pump: Pump
    filter: Filter
    latency: float
    f_ref: float = 400e6
    near_threshold: float = 20e-12
    bias_fast_step: float = 0.0

    def __post_init__(self):
        for name, kind in (("ring", Ring), ("pump", Pump), ("filter", Filter)):
            if not isinstance(getattr(self, name), kind):
                raise ValueError(f"{name} must be a {kind.__name__}, not {type(getattr(self, name)).__name__}")
        object.__setattr__(self, "vdd", _real("vdd", self.vdd, 0.0, strict=True))
        object.__setattr__(self, "f_ref", _real("f_ref", self.f_ref, 0.0, strict=True))
        object.__setattr__(self, "latency", _real("divider latency", self.latency, 0.0))
        object.__setattr__(self, "near_threshold", _real("near threshold", self.near_threshold, 0.0, strict=True))
        object.__setattr__(self, "bias_fast_step", _real("bias_fast step", self.bias_fast_step))
        if abs(self.bias_fast_step) >= 0.5:
            raise ValueError(f"a bias_fast step of {self.bias_fast_step} is not a small relative change")
        if self.latency >= self.period:
            raise ValueError(f"divider latency {self.latency} s is not under a reference period")

    @property
    def period(self):
        return 1 / self.f_ref

    def tap_volts(self, tap):
        return tap_volts(_code("preset tap", tap, TAPS), self.vdd)

    def to_dict(self):
        bands = {str(band): {"vtune": list(vtune), "frequency": list(frequency)}
                 for band, (vtune, frequency) in self.ring.bands.items()}
        pump = {name: getattr(self.pump, name) for name in ("code", "up", "dn", "zero_charge", "reset_pulse", "base",
                                                          "settle")}
        return {"vdd": self.vdd, "f_ref": self.f_ref, "latency": self.latency, "near_threshold": self.near_threshold,
                "bias_fast_step": self.bias_fast_step, "ring": bands, "pump": pump, "filter": {name: getattr(self.filter, name) for name in FILTER_ELEMENTS}}

    @classmethod
    def from_dict(cls, data):
        expected = {"vdd", "f_ref", "latency", "near_threshold", "ring", "pump", "filter"}
        optional = {"bias_fast_step"}
        if not isinstance(data, dict) or not expected <= set(data) <= expected | optional:
            found = set(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"parameters need exactly {sorted(expected)} and may add {sorted(optional)}, "
                             f"found {found}")
        try:
            bands = {}
            for key, points in data["ring"].items():
                if not re.fullmatch(r"\d+", key) or set(points) != {"vtune", "frequency"}:
                    raise ValueError(f"ring band {key!r} is garbled")
                bands[int(key)] = (points["vtune"], points["frequency"])
            return cls(vdd=data["vdd"], ring=Ring(bands), pump=Pump(**data["pump"]), filter=Filter(**data["filter"]),
                       latency=data["latency"], f_ref=data["f_ref"], near_threshold=data["near_threshold"],
                       bias_fast_step=data.get("bias_fast_step", 0.0))
        except (TypeError, AttributeError) as error:
            raise ValueError(f"garbled parameters: {error}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        return cls.from_dict(data)


# Edge-by-edge loop

@dataclass
class Controls:
    """What the logic presents at a reference edge."""

    enable: bool
    band: int
    icp: int
    ndiv: int
    preset_en: bool
    preset_tap: int
    div_hold: bool
    bias_fast: bool | None = None


@dataclass
class Cycle:
    """One reference period, from this reference edge to the next."""

    fb_edges: list
    phase_error: float | None
    near: bool
    vc1: float
    vctrl: float
    vtune: float


class _Modes:
    """The filter in its eigenbasis, for an exact solution under a constant pump current.

    With the capacitances as weights the filter matrix is symmetric, so one eigh gives its exponential for
    any interval: x(t) = V (exp(lam t) z + (exp(lam t) - 1)/lam w). The charge-conserving mode has lam = 0.
    """

    def __init__(self, filter):
        g1, g3 = 1 / filter.r1, 1 / filter.r3
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        root = np.sqrt([filter.c1, filter.c2, filter.c3])
        rates, basis = eigh(-conductance / np.outer(root, root))
        rates[np.abs(rates) < 1e-9 * np.max(np.abs(rates))] = 0.0
        self.rates = [float(rate) for rate in rates]
        self.to_volts = (basis / root[:, None]).tolist()
        self.to_modes = (basis.T * root[None, :]).tolist()
        self.charge = [float(value) for value in basis[1, :] / root[1]]

    def modal(self, volts):
        return [sum(row[node] * volts[node] for node in range(3)) for row in self.to_modes]

    def volts(self, modes):
        return [sum(row[mode] * modes[mode] for mode in range(3)) for row in self.to_volts]


def _decay(rate, time):
    """exp(rate t), its integral from 0 to t, and the integral of that."""
    if rate == 0.0:
        return 1.0, time, time * time / 2
    x = rate * time
    if abs(x) < 1e-3:
        first = time * (1 + x / 2 + x * x / 6 + x * x * x / 24)
        second = time * time * (0.5 + x / 6 + x * x / 24 + x * x * x / 120)
        return math.exp(x), first, second
    change = math.expm1(x)
    return change + 1, change / rate, (change - x) / (rate * rate)


GAUSS = ((0.5 - math.sqrt(0.15), 5 / 18), (0.5, 8 / 18), (0.5 + math.sqrt(0.15), 5 / 18))


class Loop:
    """The whole loop, advanced one reference period at a time.

    The filter starts at the given node voltages (uncharged where none is given), the PFD idle and the divider
    held with fb low, so the first cycle with div_hold low releases it. The controls of a cycle take effect at
    its own reference edge, which the PFD ignores while preset_en is high and in the cycle that releases it.
    A test can set ring_scale to move the ring's frequency by that factor from the next cycle on.

    While bias_fast is low the ring runs at (1 + bias_fast_step) times its table. Controls that leave bias_fast
    unset (the cosim harness) take it from the sequence as pll_ctrl drives it, low from the PRESET step
    (div_hold and preset_en high) until preset_en is high again with div_hold low.
    """

    def __init__(self, parameters, vc1=None, vctrl=None, vtune=None):
        if not isinstance(parameters, Parameters):
            raise ValueError(f"the loop needs Parameters, not {type(parameters).__name__}")
        self.parameters = parameters
        self.ring_scale = 1.0
        self._modes = _Modes(parameters.filter)
        volts = [0.0 if value is None else _real(name, value)
                 for name, value in (("vc1", vc1), ("vctrl", vctrl), ("vtune", vtune))]
        self._state = self._modes.modal(volts)

        # PFD and pump
        self._up = self._dn = False
        self._reset_at = None
        self._blocked = 0
        self._pfd_on = True
        self._preset_before = False
        self._currents = (0.0, 0.0)
        self._enabled_for = 0.0

        # ring and divider
        self._curve = None
        self._running = False
        self._held = True
        self._divide = DIVIDE_BASE
        self._remaining = 0.0
        self._next_level = 1
        self._fb = 0
        self._pending = []
        self._last_rise = None
        self._shift = 0.0
        self._bias_fast = True

    @property
    def volts(self):
        """(vc1, vctrl, vtune) now."""
        return tuple(self._modes.volts(self._state))

    def cycle(self, controls, ref_shift=0.0):
        """Advance from this reference edge to the next, which is ref_shift later than its place on the grid.

        A phase step is a constant ref_shift from some cycle on. The phase error returned is that of this
        cycle's own reference edge and is always settled by the end of the period, because a rising fb edge
        more than half a period away counts as missing (None, and near low).
        """
        parameters = self.parameters
        period = parameters.period + _real("ref_shift", ref_shift) - self._shift
        if period <= parameters.period / 2:
            raise ValueError(f"a reference shift of {ref_shift} s after {self._shift} s leaves a period of {period} s")
        self._shift = float(ref_shift)
        self._apply(controls)
        self._enabled_for = self._enabled_for + period if controls.enable else 0.0

        if self._pfd_on and not self._preset_before:
            self._reference_edge(0.0)
        self._preset_before = not self._pfd_on

        before = self._last_rise
        edges = self._advance(period)
        rises = [time for time, level in edges if level == 1]
        self._last_rise = rises[-1] if rises else before
        if self._last_rise is not None:
            self._last_rise -= period

        half = parameters.period / 2
        candidates = [time for time in [before, *rises] if time is not None and abs(time) <= half]
        phase_error = min(candidates, key=abs) if candidates else None
        near = phase_error is not None and abs(phase_error) < parameters.near_threshold
        vc1, vctrl, vtune = self.volts
        return Cycle(edges, phase_error, near, vc1, vctrl, vtune)

    def close(self, controls, phase):
        """Set the divider running as if in lock, with its next rising fb edge `phase` after the next reference edge.

        The controls must have the loop closed (enable high, preset_en and div_hold low). The ring is taken to
        have run at its present frequency for the part of an fb cycle before that reference edge.
        """
        phase = _real("initial phase", phase)
        if abs(phase) >= self.parameters.period / 2:
            raise ValueError(f"an initial phase of {phase} s is not within half a reference period")
        if not (controls.enable and not controls.preset_en and not controls.div_hold):
            raise ValueError("close needs enable high and preset_en and div_hold low")
        self._enabled_for = max(self._enabled_for, self.parameters.pump.settle)
        self._apply(controls)
        self._preset_before = False
        self._up = self._dn = False
        self._reset_at = None

        # the rising edge's own divider event lies the latency before it
        frequency = self._curve.value(self.volts[2]) * self._scale()
        latency = self.parameters.latency
        start = min(phase, 0.0)
        self._held = False
        self._fb = 0
        self._pending = [(phase - start, 1)]
        self._next_level = 0
        self._remaining = self._divide - frequency * (latency - (phase - start))
        self._last_rise = None
        if self._remaining <= 0:
            raise ValueError("the divider latency is longer than half an fb cycle")

        # an early fb edge turns DN on before the reference edge
        if start < 0:
            self._advance(-start)
            self._last_rise = start

    # Controls

    def _apply(self, controls):
        parameters = self.parameters
        enable = _flag("enable", controls.enable)
        band = _code("band", controls.band, BANDS)
        icp = _code("icp", controls.icp, ICP_CODES)
        ndiv = _code("ndiv", controls.ndiv, NDIV_CODES)
        preset = _flag("preset_en", controls.preset_en)
        tap = _code("preset_tap", controls.preset_tap, TAPS)
        hold = _flag("div_hold", controls.div_hold)

        # bias_fast, inferred where not given
        # PREDICT and DIVIDE_ICP already have bias_fast low but look like a count step here. The ring is
        # neither counted nor compared there, so taking the step from PRESET on gives the same result.
        if controls.bias_fast is not None:
            self._bias_fast = _flag("bias_fast", controls.bias_fast)
        elif enable and preset and hold:
            self._bias_fast = False
        elif not enable or (preset and not hold):
            self._bias_fast = True

        self._running = enable
        self._curve = parameters.ring.curve(band) if enable else None
        self._divide = DIVIDE_BASE + ndiv
        self._blocked = 0

        # an unsettled pump is held off
        if self._enabled_for >= parameters.pump.settle:
            self._currents = parameters.pump.currents(icp)
        else:
            self._currents = (0.0, 0.0)

        # preset ladder, with the PFD held in reset
        self._pfd_on = not preset
        if preset:
            self._state = self._modes.modal([parameters.tap_volts(tap)] * 3)
            self._up = self._dn = False
            self._reset_at = None

        # divider hold clears the count and takes fb low
        if hold and not self._held:
            self._held = True
            self._pending = [(parameters.latency, 0)] if self._fb else []
        elif not hold and self._held:
            self._held = False
            self._remaining = 2.0 * self._divide
            self._next_level = 1

    def _scale(self):
        return self.ring_scale * (1.0 if self._bias_fast else 1.0 + self.parameters.bias_fast_step)

    # PFD

    def _reference_edge(self, time):
        if self._reset_at is None and not self._up:
            self._up = True
            self._blocked = 0
            if self._dn:
                self._reset_at = time + self.parameters.pump.reset_pulse

    def _feedback_edge(self, time):
        if self._pfd_on and self._reset_at is None and not self._dn:
            self._dn = True
            self._blocked = 0
            if self._up:
                self._reset_at = time + self.parameters.pump.reset_pulse

    def _reset(self):
        self._up = self._dn = False
        self._reset_at = None
        self._blocked = 0
        charge = self.parameters.pump.zero_charge
        if charge:
            self._state = [mode + step * charge for mode, step in zip(self._state, self._modes.charge)]

    # Time

    def _advance(self, end):
        """Run to `end` seconds after the present reference edge; return the fb transitions on the way."""
        edges = []
        time = 0.0
        while True:
            if self._reset_at is not None and self._reset_at <= time and self._reset_at < end:
                self._reset()
            while self._pending and self._pending[0][0] <= time and self._pending[0][0] < end:
                at, level = self._pending.pop(0)
                self._fb = level
                edges.append((at, level))
                if level:
                    self._feedback_edge(at)
            if time >= end:
                break
            stop = end
            if self._pending:
                stop = min(stop, self._pending[0][0])
            if self._reset_at is not None:
                stop = min(stop, self._reset_at)
            time = self._segment(time, stop)

        self._pending = [(at - end, level) for at, level in self._pending]
        if self._reset_at is not None:
            self._reset_at -= end
        return edges

    def _segment(self, start, stop):
        """Advance under a constant pump current, stopping early at a divider event or where vctrl meets a rail."""
        modes = self._modes
        up, dn = self._currents
        current = (up if self._up else 0.0) - (dn if self._dn else 0.0)
        if current * self._blocked > 0:
            current = 0.0
        state = self._state
        drive = [step * current for step in modes.charge]
        span = stop - start

        # A current source has no headroom at a rail, so the current stops where vctrl reaches one and stays
        # off until the PFD changes state or the next reference edge.
        blocked = 0
        if current:
            rail = self.parameters.vdd if current > 0 else 0.0
            sense = 1.0 if current > 0 else -1.0

            def beyond(time):
                decays = [_decay(rate, time) for rate in modes.rates]
                vctrl = sum(modes.to_volts[1][mode] * (decays[mode][0] * state[mode] + decays[mode][1] * drive[mode])
                            for mode in range(3))
                return sense * (vctrl - rail)

            if beyond(span) > 0:
                span = 0.0 if beyond(0.0) >= 0 else brentq(beyond, 0.0, span, xtol=1e-16)
                blocked = int(sense)

        event = False
        if self._running and not self._held:
            crossing, cycles = self._ring_cycles(state, drive, span, self._remaining)
            if crossing is None:
                self._remaining -= cycles
            else:
                span = crossing
                event = True
                blocked = 0

        decays = [_decay(rate, span) for rate in modes.rates]
        self._state = [decays[mode][0] * state[mode] + decays[mode][1] * drive[mode] for mode in range(3)]
        if blocked:
            self._blocked = blocked
        time = start + span
        if event:
            self._pending.append((time + self.parameters.latency, self._next_level))
            self._pending.sort()
            self._next_level = 1 - self._next_level
            self._remaining = float(self._divide)
        return time

    def _ring_cycles(self, state, drive, span, target):
        """The time within the span at which the ring completes `target` cycles (None if it does not), and the
        cycles it completes.

        The ring phase is the integral of f(vtune) over the span. We take f's tangent at the start exactly,
        through the integral of vtune in closed form, and only the curvature left over numerically.
        """
        modes = self._modes
        rates = modes.rates
        row = modes.to_volts[2]
        curve = self._curve
        scale = self._scale()
        start = sum(row[mode] * state[mode] for mode in range(3))
        frequency, slope = curve.value_and_slope(start)
        if frequency <= 0:
            raise ValueError(f"the ring frequency is {frequency} Hz at vtune {start} V")

        def vtune(time):
            total = 0.0
            for mode in range(3):
                level, first, _ = _decay(rates[mode], time)
                total += row[mode] * (level * state[mode] + first * drive[mode])
            return total

        def tangent(time):
            total = 0.0
            for mode in range(3):
                _, first, second = _decay(rates[mode], time)
                total += row[mode] * (first * state[mode] + second * drive[mode])
            return frequency * time + slope * (total - start * time)

        def curvature(low, high):
            width = high - low
            total = 0.0
            for place, weight in GAUSS:
                volts = vtune(low + place * width)
                total += weight * (curve.value(volts) - frequency - slope * (volts - start))
            return total * width

        # cycles at the sub-step bounds
        steps = 1 if curve.linear else max(1, math.ceil(PHASE_STEPS * span * self.parameters.f_ref))
        bounds = [span * index / steps for index in range(steps + 1)]
        residue = [0.0]
        for low, high in zip(bounds, bounds[1:]):
            residue.append(residue[-1] + (0.0 if curve.linear else curvature(low, high)))
        cycles = [scale * (tangent(bound) + extra) for bound, extra in zip(bounds, residue)]
        if cycles[-1] < target:
            return None, cycles[-1]

        # Newton within the sub-step that holds the edge
        index = next(index for index in range(steps) if cycles[index + 1] >= target)
        low, high = bounds[index], bounds[index + 1]
        base = bounds[index]

        def phase(time):
            extra = 0.0 if curve.linear else curvature(base, time)
            return scale * (tangent(time) + residue[index] + extra) - target

        if cycles[index + 1] == cycles[index]:
            return low, target
        time = low + (high - low) * (target - cycles[index]) / (cycles[index + 1] - cycles[index])
        for _ in range(40):
            error = phase(time)
            if error < 0:
                low = time
            else:
                high = time
            step = error / (scale * curve.value(vtune(time)))
            guess = time - step
            if not low <= guess <= high:
                guess = (low + high) / 2
            if abs(guess - time) < EDGE_TOLERANCE:
                return guess, target
            time = guess
        raise ValueError("the fb edge search did not converge")


def run_closed(parameters, band, icp, ndiv, vc1, vctrl, vtune, cycles, phase=0.0, shifts=None):
    """The loop closed from the given filter state, with the first fb edge `phase` seconds after reference edge 0.

    shifts maps a cycle k (1 and on) to the time by which reference edge k and the later ones move, until
    another entry changes it; a positive shift is a later reference. Arrays hold one entry per cycle: the phase
    error of that cycle's reference edge (NaN where fb was missing) and the filter at its end.
    """
    controls = Controls(enable=True, band=band, icp=icp, ndiv=ndiv, preset_en=False, preset_tap=0, div_hold=False,
                        bias_fast=False)
    shifts = dict(shifts or {})
    for cycle, shift in shifts.items():
        if isinstance(cycle, bool) or not isinstance(cycle, numbers.Integral) or cycle < 1:
            raise ValueError(f"a reference shift needs a cycle of 1 or more, not {cycle!r}")
        _real(f"shift at cycle {cycle}", shift)

    loop = Loop(parameters, vc1, vctrl, vtune)
    loop.close(controls, phase)
    results = {name: np.empty(cycles) for name in ("phase_error", "vtune", "vctrl", "vc1")}
    results["near"] = np.zeros(cycles, dtype=bool)
    shift = 0.0
    for index in range(cycles):
        shift = shifts.get(index + 1, shift)
        cycle = loop.cycle(controls, ref_shift=shift)
        results["phase_error"][index] = np.nan if cycle.phase_error is None else cycle.phase_error
        results["near"][index] = cycle.near
        results["vtune"][index] = cycle.vtune
        results["vctrl"][index] = cycle.vctrl
        results["vc1"][index] = cycle.vc1
    return results


# Linear loop

def _sampled_loop(parameters, band, icp, ndiv, vtune):
    """The small-signal loop from one reference edge to the next, as (Phi, gamma, out).

    The state is the filter and the fb edge's displacement in seconds; a phase error e adds gamma e just after a
    reference edge, and out picks the displacement at the next one.
    """
    ring, pump = parameters.ring, parameters.pump
    gain = ring.gain(band, vtune)
    current = sum(pump.currents(icp)) / 2
    ratio = 2 * (DIVIDE_BASE + _code("ndiv", ndiv, NDIV_CODES))
    period = parameters.period

    filter_matrix, into_vctrl = parameters.filter.state_space()
    system = np.zeros((4, 4))
    system[:3, :3] = filter_matrix
    system[3, 2] = -gain * period / ratio
    transition = expm(system * period)
    kick = np.append(into_vctrl * current, 0.0)
    return transition, kick, np.array([0.0, 0.0, 0.0, 1.0])


def closed_loop(parameters, band, icp, ndiv, vtune, frequencies):
    """Phase transfer from the reference to fb (the output over N), sampled at the reference edges.

    The pump delivers one charge packet at each reference edge, so we take the exact sampled loop gain,
    L(z) = sum over n >= 1 of l(nT) z^-n, where l is the impulse response of Icp Z(s) Kvco / (N s). By
    Poisson's sum this is the sum of L(s + j m 2 pi f_ref) over m, less l(0+)/2. In our filter C2 spreads
    each packet over R1 C2, which is longer than a reference period, so l(0+) is zero, the aliases are
    small, and L(z) equals L(s) near the bandwidth with no added delay (within 0.05% and 0.05 degree at
    10 MHz for the typical filter). The half-period delay of the usual approximation belongs to a filter
    whose vtune steps with the charge, as with a very small C2, and this form then shows it by itself.
    """
    transition, kick, out = _sampled_loop(parameters, band, icp, ndiv, vtune)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be finite and not negative")

    response = np.ones(len(frequencies), dtype=complex)
    moving = frequencies > 0
    z = np.exp(2j * np.pi * frequencies[moving] / parameters.f_ref)
    matrices = z[:, None, None] * np.eye(4) - transition
    solved = np.linalg.solve(matrices, np.broadcast_to(transition @ kick, (len(z), 4))[..., None])[..., 0]
    gain = -solved @ out
    response[moving] = gain / (1 + gain)
    return response


def bandwidth_and_peaking(parameters, band, icp, ndiv, vtune):
    """(-3 dB frequency of the closed loop in Hz, its peaking in dB), from closed_loop."""
    nyquist = parameters.f_ref / 2

    def magnitude(frequency):
        return abs(closed_loop(parameters, band, icp, ndiv, vtune, [frequency])[0])

    grid = np.geomspace(nyquist * 1e-5, nyquist, 1201)
    response = np.abs(closed_loop(parameters, band, icp, ndiv, vtune, grid))
    top = int(np.argmax(response))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    best = minimize_scalar(lambda log: -magnitude(math.exp(log)), bounds=(math.log(low), math.log(high)),
                           method="bounded", options={"xatol": 1e-9})
    peak = max(response[top], -best.fun)

    half = 1 / math.sqrt(2)
    below = np.flatnonzero(response[top:] < half)
    if not len(below):
        raise ValueError("the closed loop does not fall by 3 dB below half the reference frequency")
    index = top + below[0]
    corner = brentq(lambda frequency: magnitude(frequency) - half, grid[index - 1], grid[index], xtol=1e-6)
    return corner, 20 * math.log10(peak)


# Noise transfers

def filter_impedance(filter_, frequencies):
    """The filter's impedance matrix at each frequency, nodes ordered vc1, vctrl, vtune."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be finite and positive")
    g1, g3 = 1 / filter_.r1, 1 / filter_.r3
    conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
    capacitance = np.diag([filter_.c1, filter_.c2, filter_.c3])
    admittance = conductance + 2j * np.pi * frequencies[:, None, None] * capacitance
    return np.linalg.inv(admittance)


def resistor_to_vtune(filter_, frequencies):
    """vtune over the series noise voltage of R1 and of R3, with the pump's output open.

    A noise voltage v in series with a resistor R between nodes a and b acts as the current v/R leaving
    a and entering b, beside the noiseless resistor.
    """
    impedance = filter_impedance(filter_, frequencies)
    vc1, vctrl, vtune = 0, 1, 2
    return {"r1": (impedance[:, vtune, vc1] - impedance[:, vtune, vctrl]) / filter_.r1,
            "r3": (impedance[:, vtune, vtune] - impedance[:, vtune, vctrl]) / filter_.r3}


def noise_transfers(parameters, band, icp, ndiv, vtune, frequencies):
    """Squared magnitudes that take each kind of loop noise to the ring's phase, at the given offsets.

    reference: |H|^2 for phase noise at fb, times N^2 on the ring's phase. oscillator: |1 - H|^2 for phase
    noise of the free ring. pump: (2 pi N / Icp)^2 |H|^2 for a current noise into vctrl. r1, r3: the
    resistor's noise voltage through the filter and the ring's gain, (Kvco |T| / f)^2 |1 - H|^2.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be finite and positive")
    if np.any(frequencies > parameters.f_ref / 2):
        raise ValueError("the sampled loop holds only up to half the reference frequency")
    ratio = 2 * (DIVIDE_BASE + _code("ndiv", ndiv, NDIV_CODES))
    closed = closed_loop(parameters, band, icp, ndiv, vtune, frequencies)
    high_pass = np.abs(1 - closed) ** 2
    current = sum(parameters.pump.currents(icp)) / 2
    gain = parameters.ring.gain(band, vtune)
    through = resistor_to_vtune(parameters.filter, frequencies)
    found = {"reference": ratio ** 2 * np.abs(closed) ** 2, "oscillator": high_pass,
             "pump": (2 * np.pi * ratio / current) ** 2 * np.abs(closed) ** 2}
    for name, transfer in through.items():
        found[name] = (gain * np.abs(transfer) / frequencies) ** 2 * high_pass
    return found
