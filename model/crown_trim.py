import math
from dataclasses import dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_TEMP = 27.0

BITS = 5
FIXED_UNITS = 15.5
SEARCH_FIXED_UNITS = 16.0
MID_SCALE = 16
BISECTION_STEPS = 64
BRANCH_PASSES = 8
LOOP_PASSES = 4
# the Q2 current is searched between these, so that no exponential overflows
Q2_BRACKET = (1e-10, 1e-4)

CORE_UNITS = ("q1", "q2", "r1", "r3a", "r3b", "r2")
CORRECTION_UNITS = ("q3", "r4")
NEWTON_STEPS = 6
# floor of the Q3 current in the Newton steps, reached only at the far ends of the core's bracket
LEAST_CURRENT = 1e-30


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def _checked(name, value, unit, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} ({unit}): not a number ({value!r})") from None
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} ({unit}): not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{name} ({unit}): must be positive")
    return array


def _temperatures(temp_c, count=1):
    temp_c = _checked("temp_c", temp_c, "C")
    if temp_c.ndim != 1 or temp_c.size < count or np.any(np.diff(temp_c) <= 0):
        raise ModelError(f"temp_c: at least {count} temperatures in increasing order")
    if temp_c.min() <= -KELVIN:
        raise ModelError("temp_c: below absolute zero")
    return temp_c


@dataclass
class Drift:
    """A value with first and second temperature coefficients about 27 C, as the kit writes its resistors."""

    value: float
    tc1: float = 0.0
    tc2: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            setattr(self, item.name, float(_checked(item.name, getattr(self, item.name), "1")))

    def at(self, temp_c):
        delta = np.asarray(temp_c, dtype=float) - NOMINAL_TEMP
        return self.value * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    @classmethod
    def fit(cls, temp_c, values):
        temp_c = _temperatures(temp_c, 3)
        values = _checked("values", values, "1")
        if values.shape != temp_c.shape:
            raise ModelError(f"values: {values.shape} points against {temp_c.size} temperatures")
        second, first, value = np.polyfit(temp_c - NOMINAL_TEMP, values, 2)
        if value == 0:
            raise ModelError("values: zero at 27 C, so no relative coefficients")
        return cls(value, first / value, second / value)


@dataclass
class Pnp:
    """One pnp unit, I = IS(T) exp(VBE / (N(T) VT)) with the kit's law for the saturation current,
    IS(T) = IS (T/T0)^XTI exp(EG/VT (T/T0 - 1)) about T0 = 27 C."""

    saturation: float   # A at 27 C
    exponent: float     # XTI
    band_gap: float     # eV
    emission: Drift     # N

    def __post_init__(self):
        self.saturation = float(_checked("saturation", self.saturation, "A", positive=True))
        self.exponent = float(_checked("exponent", self.exponent, "1"))
        self.band_gap = float(_checked("band_gap", self.band_gap, "eV", positive=True))
        if not isinstance(self.emission, Drift) or self.emission.value <= 0:
            raise ModelError("emission: a positive Drift")

    def saturation_at(self, temp_c):
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (NOMINAL_TEMP + KELVIN)
        return self.saturation * ratio ** self.exponent * np.exp(self.band_gap / thermal_voltage(temp_c) * (ratio - 1))

    def slope(self, temp_c):
        return self.emission.at(temp_c) * thermal_voltage(temp_c)

    def vbe(self, current, temp_c, units=1, error=0.0):
        return self.slope(temp_c) * np.log(current / (units * (1 + error) * self.saturation_at(temp_c)))

    def current(self, vbe, temp_c, units=1, error=0.0):
        return units * (1 + error) * self.saturation_at(temp_c) * np.exp(vbe / self.slope(temp_c))

    @classmethod
    def fit(cls, temp_c, low_current, low_vbe, high_current, high_vbe):
        """From one unit forced at two currents at each temperature. The emission coefficient comes from
        the step between them, the saturation current's law from a least-squares fit of its logarithm."""
        temp_c = _temperatures(temp_c, 3)
        data = [_checked(name, value, unit, positive=True) for name, value, unit in [
            ("low_current", low_current, "A"), ("low_vbe", low_vbe, "V"),
            ("high_current", high_current, "A"), ("high_vbe", high_vbe, "V")]]
        for array in data:
            if array.shape != temp_c.shape:
                raise ModelError(f"pnp fixture: {array.shape} points against {temp_c.size} temperatures")
        low_current, low_vbe, high_current, high_vbe = data
        if np.any(high_current <= low_current) or np.any(high_vbe <= low_vbe):
            raise ModelError("pnp fixture: the high current must give the higher VBE")
        vt = thermal_voltage(temp_c)
        emission = Drift.fit(temp_c, (high_vbe - low_vbe) / (vt * np.log(high_current / low_current)))
        slope = emission.at(temp_c) * vt
        log_saturation = 0.5 * (np.log(low_current) - low_vbe / slope + np.log(high_current) - high_vbe / slope)
        ratio = (temp_c + KELVIN) / (NOMINAL_TEMP + KELVIN)
        columns = np.column_stack([np.ones_like(ratio), np.log(ratio), (ratio - 1) / vt])
        (log_is, exponent, band_gap), *_ = np.linalg.lstsq(columns, log_saturation, rcond=None)
        return cls(saturation=math.exp(log_is), exponent=exponent, band_gap=band_gap, emission=emission)


@dataclass
class Mirrors:
    """M1 and M3 against M2 on one gate: their current for each unit of M2's with the drains equal (m1, m3),
    and the relative output conductance (1/V) with which each follows its own drain."""

    m1: float
    m3: float
    conductance: Drift

    def __post_init__(self):
        self.m1 = float(_checked("m1", self.m1, "1", positive=True))
        self.m3 = float(_checked("m3", self.m3, "1", positive=True))
        if not isinstance(self.conductance, Drift):
            raise ModelError("conductance: a Drift")


@dataclass
class Core:
    """ct_core from its devices: a pnp unit, a resistor unit, the units in each group, and the mirrors.

    A branch is an object with drawn(core, temp_c, va, vb, current, mismatch) that returns the currents it
    takes from VA and from VB, given M2's current; a current put into a node is a negative draw.
    """

    pnp: Pnp
    resistor: Drift
    units: dict
    mirrors: Mirrors
    branches: list = field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.pnp, Pnp) or not isinstance(self.mirrors, Mirrors):
            raise ModelError("pnp and mirrors: a Pnp and a Mirrors")
        if not isinstance(self.resistor, Drift) or self.resistor.value <= 0:
            raise ModelError("resistor: a positive Drift")
        names = list(CORE_UNITS)
        for branch in self.branches:
            if not callable(getattr(branch, "drawn", None)):
                raise ModelError(f"branches: {branch!r} has no drawn method")
            names += [name for name in getattr(branch, "UNITS", ()) if name not in names]
        missing = [name for name in names if name not in self.units]
        if missing:
            raise ModelError(f"units: no count for {', '.join(missing)}")
        for name in names:
            count = self.units[name]
            if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
                raise ModelError(f"units: {name} = {count!r} is not a whole count of units")

    def resistance(self, name, temp_c, error=0.0):
        return self.units[name] * self.resistor.at(temp_c) * (1 + error)


VOLTS = ("offset", "steps", "forcing")


@dataclass
class Mismatch:
    """Relative errors of one draw: mirrors d, resistor strings r, pnp saturation currents q, and the
    correction's mirrors by their device names. The input offset at mid-scale, the error of each trim bit's
    step (bit 0 first, in the last axis) and the forcing amplifier's offset are in V.

    Each may be an array over the draws and the temperatures, so that an error can move with temperature.
    """

    d1: np.ndarray = 0.0
    d2: np.ndarray = 0.0
    d3: np.ndarray = 0.0
    r1: np.ndarray = 0.0
    r3a: np.ndarray = 0.0
    r3b: np.ndarray = 0.0
    r2: np.ndarray = 0.0
    q1: np.ndarray = 0.0
    q2: np.ndarray = 0.0
    q3: np.ndarray = 0.0
    r4: np.ndarray = 0.0
    mq: np.ndarray = 0.0
    mc: np.ndarray = 0.0
    md: np.ndarray = 0.0
    mn0: np.ndarray = 0.0
    mna: np.ndarray = 0.0
    mnb: np.ndarray = 0.0
    mnq: np.ndarray = 0.0
    offset: np.ndarray = 0.0
    steps: np.ndarray = 0.0
    forcing: np.ndarray = 0.0

    def __post_init__(self):
        for item in fields(self):
            volts = item.name in VOLTS
            value = _checked(item.name, getattr(self, item.name), "V" if volts else "1")
            if volts and item.name == "steps" and value.ndim and value.shape[-1] != BITS:
                raise ModelError(f"steps: {value.shape[-1]} bits against {BITS}")
            if not volts and np.any(value <= -1):
                raise ModelError(f"{item.name}: a relative error of -100 percent or less")
            setattr(self, item.name, value)


@dataclass
class Point:
    """Operating point of the core: node voltages (V) and the currents of M2 and of the two emitters (A)."""

    va: np.ndarray
    vb: np.ndarray
    ve: np.ndarray
    vout: np.ndarray
    current: np.ndarray
    q1: np.ndarray
    q2: np.ndarray


@dataclass
class Copies:
    """The chain that copies the correction current: MD against MC on their common gate, and MNA, MNB and
    MNQ against the diode MN0, each as its current for each unit of the other's with the drains equal. The
    pfets and the nfets follow their own drains with a relative output conductance (1/V) about the diode's
    node, whose voltage is sink."""

    md: float
    mna: float
    mnb: float
    mnq: float
    pfet: Drift
    nfet: Drift
    sink: Drift

    def __post_init__(self):
        for name in ("md", "mna", "mnb", "mnq"):
            setattr(self, name, float(_checked(name, getattr(self, name), "1", positive=True)))
        for name in ("pfet", "nfet", "sink"):
            if not isinstance(getattr(self, name), Drift):
                raise ModelError(f"{name}: a Drift")

    def diode(self, temp_c, vc, mismatch):
        """MN0's current for each unit of MC's, with MC's drain at vc, over MN0's own error."""
        m = mismatch
        follow = 1 + self.pfet.at(temp_c) * (vc - self.sink.at(temp_c))
        return self.md * (1 + m.md) / (1 + m.mc) * follow / (1 + m.mn0)

    def sinks(self, temp_c, vc, drains, mismatch):
        """Currents of MNA, MNB and MNQ for each unit of MC's, their drains at drains (VA, VB, VQ)."""
        m = mismatch
        diode = self.diode(temp_c, vc, m)
        nfet = self.nfet.at(temp_c)
        sink = self.sink.at(temp_c)
        ratios = [(self.mna, m.mna), (self.mnb, m.mnb), (self.mnq, m.mnq)]
        return [diode * ratio * (1 + error) * (1 + nfet * (drain - sink)) for (ratio, error), drain in zip(ratios, drains)]


@dataclass
class CorrectionPoint:
    """Operating point of the correction: VC and VQ (V), the current of R4 and of Q3 (A), and what the sinks
    take from VA and VB (A)."""

    vc: np.ndarray
    vq: np.ndarray
    current: np.ndarray
    q3: np.ndarray
    from_a: np.ndarray
    from_b: np.ndarray


@dataclass
class Correction:
    """The second-order correction as a branch of the core.

    The forcing amplifier holds VC at VA plus its offset, R4 carries (VC - VQ)/R4 into Q3's emitter VQ,
    and the copy chain takes that current out of VA, VB and VQ, so that Q3 runs at MQ's copy of M2's current.
    mq is MQ's current for each unit of M2's with the drains equal, and MQ follows its drain with the mirrors'
    conductance. The offset (V) is a table over offset_temps.
    """

    UNITS = CORRECTION_UNITS

    mq: float
    copies: Copies
    offset_temps: np.ndarray
    offset: np.ndarray

    def __post_init__(self):
        self.mq = float(_checked("mq", self.mq, "1", positive=True))
        if not isinstance(self.copies, Copies):
            raise ModelError("copies: a Copies")
        self.offset_temps = _temperatures(self.offset_temps)
        self.offset = _checked("offset", self.offset, "V")
        if self.offset.shape != self.offset_temps.shape:
            raise ModelError(f"offset: {self.offset.shape} points against {self.offset_temps.size} temperatures")

    def offset_at(self, temp_c):
        return np.interp(temp_c, self.offset_temps, self.offset)

    def solve(self, core, temp_c, va, vb, current, mismatch):
        """VQ by Newton steps on Q3's law: Q3 takes MQ's current and whatever of R4's current MNQ leaves."""
        m = mismatch
        vc = va + self.offset_at(temp_c) + m.forcing
        r4 = core.resistance("r4", temp_c, m.r4)
        conductance = core.mirrors.conductance.at(temp_c)
        source = current * self.mq * (1 + m.mq)
        units = core.units["q3"]
        sink = self.copies.sink.at(temp_c)
        nfet = self.copies.nfet.at(temp_c)
        back = self.copies.diode(temp_c, vc, m) * self.copies.mnq * (1 + m.mnq)

        # MC only sources current, so far from the operating point R4 carries none rather than a negative one
        def q3_current(vq):
            returned = back * (1 + nfet * (vq - sink))
            flowing = vc > vq
            across = np.where(flowing, vc - vq, 0.0)
            value = source * (1 + conductance * (vb - vq)) + across / r4 * (1 - returned)
            slope = -source * conductance - np.where(flowing, (1 - returned) / r4 + across / r4 * back * nfet, 0.0)
            return np.maximum(value, LEAST_CURRENT), slope

        vq = core.pnp.vbe(np.maximum(source, LEAST_CURRENT), temp_c, units, m.q3)
        for _ in range(NEWTON_STEPS):
            q3, slope = q3_current(vq)
            error = vq - core.pnp.vbe(q3, temp_c, units, m.q3)
            vq = vq - error / (1 - core.pnp.slope(temp_c) * slope / q3)
        q3, _ = q3_current(vq)
        correction = np.maximum(vc - vq, 0.0) / r4
        from_a, from_b, _ = self.copies.sinks(temp_c, vc, (va, vb, vq), m)
        return CorrectionPoint(vc=vc, vq=vq, current=correction, q3=q3, from_a=correction * from_a,
                               from_b=correction * from_b)

    def drawn(self, core, temp_c, va, vb, current, mismatch):
        point = self.solve(core, temp_c, va, vb, current, mismatch)
        return point.from_a, point.from_b


def solve_core(core, temp_c, vos=0.0, mismatch=None):
    """The core with VB - VA = vos held by the amplifier, at each temperature of temp_c.

    The Q2 current is found by bisection on its logarithm: Q2 and R1 give VB, VB's node gives M2's current,
    and M1 must then carry Q1 and R3a at VA.
    """
    m = mismatch or Mismatch()
    temp_c = np.asarray(temp_c, dtype=float)
    vos = np.asarray(vos, dtype=float)
    r1, r3a, r3b, r2 = (core.resistance(name, temp_c, getattr(m, name)) for name in ["r1", "r3a", "r3b", "r2"])
    conductance = core.mirrors.conductance.at(temp_c)

    def nodes(log_q2):
        q2 = np.exp(log_q2)
        ve = core.pnp.vbe(q2, temp_c, core.units["q2"], m.q2)
        vb = ve + r1 * q2
        va = vb - vos
        current = (q2 + vb / r3b) / (1 + m.d2)
        drawn_a = 0.0
        for _ in range(BRANCH_PASSES if core.branches else 1):
            drawn_a, drawn_b = 0.0, 0.0
            for branch in core.branches:
                from_a, from_b = branch.drawn(core, temp_c, va, vb, current, m)
                drawn_a, drawn_b = drawn_a + from_a, drawn_b + from_b
            current = (q2 + vb / r3b + drawn_b) / (1 + m.d2)
        q1 = core.pnp.current(va, temp_c, core.units["q1"], m.q1)
        into_a = current * core.mirrors.m1 * (1 + m.d1) * (1 + conductance * (vb - va))
        return q2, ve, vb, va, current, q1, into_a - q1 - va / r3a - drawn_a

    shape = np.broadcast(temp_c, vos, *(getattr(m, item.name) for item in fields(m) if item.name != "steps")).shape
    low = np.full(shape, math.log(Q2_BRACKET[0]))
    high = np.full(shape, math.log(Q2_BRACKET[1]))
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        above = nodes(middle)[-1] > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    q2, ve, vb, va, current, q1, residual = nodes(0.5 * (low + high))
    if np.any(np.abs(residual) > 1e-3 * current) or np.any(high - low > 1e-9):
        raise ModelError("the core equations found no operating point in the bracket")

    # M3 follows its own drain, so VOUT = R2 k (1 + g (VB - VOUT)) with k its current at VB
    k = current * core.mirrors.m3 * (1 + m.d3)
    vout = r2 * k * (1 + conductance * vb) / (1 + r2 * k * conductance)
    return Point(va=va, vb=vb, ve=ve, vout=vout, current=current, q1=q1, q2=q2)


def sensitivity(core, temp_c, step=1e-4):
    """dVref/d(VB - VA), the gain from amplifier offset to the reference (about R2/(ZB - ZA))."""
    up = solve_core(core, temp_c, step).vout
    down = solve_core(core, temp_c, -step).vout
    return (up - down) / (2 * step)


def forcing_gain(core, temp_c, step=1e-4):
    """dVref/d(VC - VA), the gain from the forcing amplifier's offset to the reference (about R2/R4)."""
    up = solve_core(core, temp_c, mismatch=Mismatch(forcing=step)).vout
    down = solve_core(core, temp_c, mismatch=Mismatch(forcing=-step)).vout
    return (up - down) / (2 * step)


@dataclass
class Trim:
    """The amplifier's input offset (VB - VA at balance, V) with the trim balanced, and one DAC unit (V)."""

    offset: np.ndarray
    unit: np.ndarray

    def __post_init__(self):
        self.offset = _checked("offset", self.offset, "V")
        self.unit = _checked("unit", self.unit, "V")
        if np.any(self.unit == 0):
            raise ModelError("unit (V): a trim unit of zero")

    @classmethod
    def from_mid_scale(cls, offset_15, offset_16, offset_17):
        """From the offsets at codes 15, 16 and 17. Bit 0 alone gives one unit, and code 15 places the balance,
        so that the carry into bit 4 is taken as the ideal 16 units."""
        unit = np.asarray(offset_17, dtype=float) - np.asarray(offset_16, dtype=float)
        return cls(offset=np.asarray(offset_15, dtype=float) + (FIXED_UNITS - 15) * unit, unit=unit)

    def input_offset(self, code, scale=1.0, fixed=FIXED_UNITS, draw=0.0, steps=0.0):
        """VB - VA at balance with this code; the units carry the mirror current in ratio scale. A draw is
        the random offset at mid-scale, and steps add the random error of each bit that differs from it."""
        offset = self.offset + draw + (np.asarray(code) - fixed) * self.unit * scale
        steps = np.asarray(steps, dtype=float)
        if steps.ndim:
            offset = offset + scale * np.sum((_bits(code) - _bits(MID_SCALE)) * steps, axis=-1)
        return offset


def _bits(code):
    return (np.asarray(code)[..., None] >> np.arange(BITS)) & 1


def closed_loop(core, temp_c, trim, code, mismatch=None):
    """Vref, offset and M2 current of the closed reference at a code, the DAC following the core's current."""
    m = mismatch or Mismatch()
    nominal = solve_core(core, temp_c).current
    scale = 1.0
    for _ in range(LOOP_PASSES):
        vos = trim.input_offset(code, scale, draw=m.offset, steps=m.steps)
        point = solve_core(core, temp_c, vos, m)
        scale = point.current / nominal
    return point.vout, vos, point.current


def search(trim, draw, scale, steps=0.0):
    """The 5-bit SAR: a bit stays while the code still reads low, with 16 fixed units during the search."""
    code = np.zeros(np.broadcast(draw, scale, trim.unit).shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        residual = trim.input_offset(trial, scale, fixed=SEARCH_FIXED_UNITS, draw=draw, steps=steps)
        still_low = residual / trim.unit < 0
        code = np.where(still_low, trial, code)
    return code


def calibrate(core, temp_c, trim, mismatch=None):
    """Power-up at one temperature: settle at mid-scale, hold the gate, search, close."""
    m = mismatch or Mismatch()
    if np.ndim(temp_c) != 0:
        raise ModelError("calibrate takes one temperature")
    _, settle_offset, settle_current = closed_loop(core, temp_c, trim, MID_SCALE, m)
    nominal = solve_core(core, temp_c).current
    code = search(trim, m.offset, settle_current / nominal, m.steps)
    vref, offset, _ = closed_loop(core, temp_c, trim, code, m)
    return code, vref, offset, settle_offset


def offset_shapes(curves, count):
    """Principal shapes of a random error over temperature, each scaled to one sigma.

    Each row of curves is one seeded run less the nominal one, so that a draw is a sum of the
    shapes with independent unit normal weights.
    """
    curves = _checked("curves", curves, "1")
    if curves.ndim != 2 or curves.shape[0] <= count:
        raise ModelError(f"curves: {curves.shape} runs against {count} shapes, more runs than shapes needed")
    _, singular, rows = np.linalg.svd(curves, full_matrices=False)
    return singular[:count, None] * rows[:count] / math.sqrt(curves.shape[0] - 1)


def box_tc_ppm(temp_c, vref):
    """Box method over the last axis: the spread over the span, in ppm of the mean per C."""
    vref = np.asarray(vref, dtype=float)
    span = temp_c[-1] - temp_c[0]
    return (vref.max(axis=-1) - vref.min(axis=-1)) / (vref.mean(axis=-1) * span) * 1e6


def output_noise(freq, core_density, amplifier_density, filter_gain, filter_density, gain):
    """Vref noise density (V/sqrt(Hz)): the core with an ideal loop, the amplifier's input noise times the
    offset gain, both through the output filter, and the filter's own resistor."""
    freq = _checked("freq", freq, "Hz", positive=True)
    parts = [_checked(name, value, unit) for name, value, unit in [
        ("core_density", core_density, "V/sqrt(Hz)"), ("amplifier_density", amplifier_density, "V/sqrt(Hz)"),
        ("filter_gain", filter_gain, "1"), ("filter_density", filter_density, "V/sqrt(Hz)")]]
    core_density, amplifier_density, filter_gain, filter_density = parts
    power = filter_gain ** 2 * (core_density ** 2 + (gain * amplifier_density) ** 2) + filter_density ** 2
    return np.sqrt(power)


def rms(freq, density, low, high):
    """Integrated noise from low to high, trapezoids in power over the given points."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or freq[inside][0] > low * 1.001 or freq[inside][-1] < high * 0.999:
        raise ModelError(f"the spectrum does not cover {low} to {high} Hz")
    power = np.asarray(density, dtype=float)[inside] ** 2
    return math.sqrt(np.trapezoid(power, freq[inside]))
