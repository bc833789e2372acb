"""TOKAR output, trim code and noise from the plan's equations.

    Ip(T)  = a(T) Vt(T) ln(24) / Rp(T)       a near 2, two copies of the 96-unit side
    Ic(T)  = Vbe_c(T) / R2(T)
    vreg   = Vbe_2(T) + Ip (Rt + Rf + k Ru + 5 ron) - Ic Rt - Zout Iload + Sline (vdd - 1.3 V)
    Vbe(T) = Eg - (Eg - Vbe(T0)) T/T0 - (eta - alpha) Vt ln(T/T0)

Every parameter is fitted to figures of block runs (benches/model_bench.py).
"""

import json
import math
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 27.0 + KELVIN
PTAT_RATIO = 24
SWITCHES = 5
# m7:m6, m5:m4, and q1's units beside q3's one
LIMIT_MIRROR = 30
SENSE_MIRROR = 4
SHUNT_UNITS = 4
CODES = 32
MID_CODE = 16

# search and hold conditions
TARGET = 0.900
VREF_TEST = 0.9017
TRIM_VDD, TRIM_LOAD, TRIM_TEMP = 1.3, 50e-6, 27.0
VDD_NOMINAL = 1.3
HOLD_TEMPS = (0.0, 27.0, 70.0)
HOLD_VDDS = (1.2, 1.45)
HOLD_LOADS = (0.0, 100e-6)
BAND = (100.0, 8e3)


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


@dataclass(frozen=True)
class Linear:
    """A value linear in temperature about 27 C."""
    at_t0: float
    tc: float

    def at(self, celsius):
        return self.at_t0 * (1 + self.tc * (celsius + KELVIN - T0))


@dataclass(frozen=True)
class Junction:
    """Vbe of a bipolar against temperature; alpha is 1 for a PTAT bias, 0 for a constant one."""
    vbe_t0: float
    gap: float
    eta: float
    alpha: float = 1.0

    def at(self, celsius):
        t = celsius + KELVIN
        return (self.gap - (self.gap - self.vbe_t0) * t / T0
                - (self.eta - self.alpha) * thermal_voltage(celsius) * math.log(t / T0))


@dataclass(frozen=True)
class Parameters:
    ptat_gain: Linear
    rp: Linear
    r2: Linear
    rt: Linear
    rf: Linear
    ru: Linear
    ron: Linear
    q2: Junction
    qc: Junction
    zout: float
    sline: float
    # noise power of ip and ib1 over the band (A^2), and q2's current
    ip_noise: float = 0.0
    ib1_noise: float = 0.0
    q2_current: float = 0.4e-6
    # per-part offsets for the yield: unit resistor factors and the comparator offset
    unit_factors: tuple = field(default=(1.0,) * (CODES - 1))
    comparator_offset: float = 0.0


# block-run fits

def fit_linear(temperatures, values):
    temperatures, values = np.asarray(temperatures, float), np.asarray(values, float)
    if len(temperatures) < 2 or len(values) != len(temperatures) or not np.all(np.isfinite(values)):
        raise ModelError(f"cannot fit a line to {list(values)}")
    slope, intercept = np.polyfit(temperatures + KELVIN - T0, values, 1)
    return Linear(float(intercept), float(slope / intercept))


def fit_junction(temperatures, vbes, alpha=1.0):
    """Eg and eta by least squares, with Vbe(T0) from the 27 C run."""
    temperatures, vbes = np.asarray(temperatures, float), np.asarray(vbes, float)
    if 27.0 not in temperatures or len(temperatures) < 3 or not np.all(np.isfinite(vbes)):
        raise ModelError(f"cannot fit a junction to {list(vbes)} at {list(temperatures)}")
    vbe_t0 = float(vbes[list(temperatures).index(27.0)])

    def residual(x):
        junction = Junction(vbe_t0, x[0], x[1], alpha)
        return [junction.at(t) - v for t, v in zip(temperatures, vbes)]

    fit = least_squares(residual, x0=[1.15, 4.0])
    return Junction(vbe_t0, float(fit.x[0]), float(fit.x[1]), alpha)


def fit_ptat_gain(temperatures, currents, resistances):
    """a in Ip = a Vt ln(24) / Rp at each run, linear in temperature."""
    currents = np.asarray(currents, float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ModelError(f"ip is not a positive current: {list(currents)}")
    gains = [i * r / (thermal_voltage(t) * math.log(PTAT_RATIO))
             for t, i, r in zip(temperatures, currents, resistances)]
    return fit_linear(temperatures, gains)


# the equations

def sense_current(ilim, ip_, ic_, iload):
    """q3's current where the limit loop settles: m7 gives LIMIT_MIRROR (ilim - SENSE_MIRROR i3),
    which feeds the load, the string (ip - ic) and q1's SHUNT_UNITS units of i3."""
    return (LIMIT_MIRROR * ilim - iload - ip_ + ic_) / (LIMIT_MIRROR * SENSE_MIRROR + SHUNT_UNITS)


def q2_current(ib1, i3, beta):
    """m9 carries ib1 and the bases of q1 and q3, and m8 gives q2 the same."""
    return ib1 + (SHUNT_UNITS + 1) * i3 / beta


def ip(p, celsius):
    return p.ptat_gain.at(celsius) * thermal_voltage(celsius) * math.log(PTAT_RATIO) / p.rp.at(celsius)


def ic(p, celsius):
    return p.qc.at(celsius) / p.r2.at(celsius)


def r1(p, celsius, code):
    """Resistance from vreg to b at a code: rtop, the fixed part, the chosen units and five switches."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} outside 0 to {CODES - 1}")
    units = sum(p.unit_factors[:code])
    return p.rt.at(celsius) + p.rf.at(celsius) + units * p.ru.at(celsius) + SWITCHES * p.ron.at(celsius)


def vreg(p, celsius, code, vdd=VDD_NOMINAL, iload=0.0):
    return (p.q2.at(celsius) + ip(p, celsius) * r1(p, celsius, code) - ic(p, celsius) * p.rt.at(celsius)
            - p.zout * iload + p.sline * (vdd - VDD_NOMINAL))


def trim_code(p):
    """The search keeps a bit while vreg is at or below the tester reference."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if vreg(p, TRIM_TEMP, trial, TRIM_VDD, TRIM_LOAD) <= VREF_TEST + p.comparator_offset:
            code = trial
    return code


def centre(p, code=MID_CODE):
    """Factors on rtop and R2 that put the output at a code on TARGET at the trim conditions,
    with no first-order temperature coefficient there."""
    def scaled(x):
        return replace(p, rt=replace(p.rt, at_t0=p.rt.at_t0 * x[0]), r2=replace(p.r2, at_t0=p.r2.at_t0 * x[1]))

    def residual(x):
        q = scaled(x)
        slope = (vreg(q, TRIM_TEMP + 1, code, TRIM_VDD, TRIM_LOAD)
                 - vreg(q, TRIM_TEMP - 1, code, TRIM_VDD, TRIM_LOAD)) / 2
        return [vreg(q, TRIM_TEMP, code, TRIM_VDD, TRIM_LOAD) - TARGET, slope]

    fit = least_squares(residual, x0=[1.0, 1.0], bounds=([0.5, 0.5], [2.0, 2.0]), xtol=1e-12, ftol=1e-12)
    if max(abs(r) for r in fit.fun) > 1e-5:
        raise ModelError(f"no centred rtop and R2 near the design: residual {list(fit.fun)}")
    return float(fit.x[0]), float(fit.x[1])


def hold_outputs(p, code):
    """vreg at a held code over the hold's temperatures, supplies and loads."""
    return [vreg(p, t, code, vdd, load) for t in HOLD_TEMPS for vdd in HOLD_VDDS for load in HOLD_LOADS]


def worst_error_mv(p, code):
    return 1000 * max(abs(v - TARGET) for v in hold_outputs(p, code))


def noise_uv(p, celsius=27.0):
    """Integrated output noise over the band: the r1 string, ip's noise through r1, q2's shot
    noise and its bias ib1's noise through Vt/Ic, and r2's thermal current through rtop."""
    t = celsius + KELVIN
    vt = thermal_voltage(celsius)
    bandwidth = BAND[1] - BAND[0]
    r1_ = r1(p, celsius, trim_code(p))
    string = 4 * BOLTZMANN * t * r1_ * bandwidth
    bias = p.ip_noise * r1_ ** 2
    follower = (2 * CHARGE * p.q2_current * bandwidth + p.ib1_noise) * (vt / p.q2_current) ** 2
    source = 4 * BOLTZMANN * t / p.r2.at(celsius) * bandwidth * p.rt.at(celsius) ** 2
    return 1e6 * math.sqrt(string + bias + follower + source)


def with_offsets(p, vbe2_shift=0.0, vbec_shift=0.0, ip_factor=1.0, resistor_factors=None,
                 unit_factors=None, comparator_offset=0.0):
    """One drawn part: Vbe shifts (PTAT, from area), an ip factor, resistor factors, unit factors."""
    factors = resistor_factors or {}

    def scaled(name):
        line = getattr(p, name)
        return replace(line, at_t0=line.at_t0 * factors.get(name, 1.0))

    return replace(
        p,
        ptat_gain=replace(p.ptat_gain, at_t0=p.ptat_gain.at_t0 * ip_factor),
        q2=replace(p.q2, vbe_t0=p.q2.vbe_t0 + vbe2_shift),
        qc=replace(p.qc, vbe_t0=p.qc.vbe_t0 + vbec_shift),
        rp=scaled("rp"), r2=scaled("r2"), rt=scaled("rt"), rf=scaled("rf"),
        unit_factors=tuple(unit_factors) if unit_factors is not None else p.unit_factors,
        comparator_offset=comparator_offset)


def to_json(p):
    return json.dumps(asdict(p), indent=1)


def from_json(text):
    """Parameters written by to_json; a missing or extra field is an error."""
    try:
        data = json.loads(text)
        kinds = {"ptat_gain": Linear, "rp": Linear, "r2": Linear, "rt": Linear, "rf": Linear, "ru": Linear,
                 "ron": Linear, "q2": Junction, "qc": Junction}
        names = {f.name for f in fields(Parameters)}
        if set(data) != names:
            raise ModelError(f"parameters differ in {sorted(set(data) ^ names)}")
        for name, kind in kinds.items():
            data[name] = kind(**data[name])
        data["unit_factors"] = tuple(data["unit_factors"])
        return Parameters(**data)
    except (json.JSONDecodeError, TypeError, AttributeError) as error:
        raise ModelError(f"unreadable parameters: {error}") from None
