"""Behavioural model of the biaxon column: OTANNO synapses on two drain buses, summer and Rf.

Each weight converter branch is a square law with its own beta, threshold offset and mobility
degradation, copied into a pair tail by a mirror. Each pair is a square-law differential pair whose
beta is fitted at many tail levels and interpolated, because the tails run from weak into strong
inversion. The buses feed the summer's mirror, and the summing amplifier turns the net current
into SUM - VREF across Rf. Voltages are in volts relative to VREF, currents in amperes.
"""

from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import least_squares

# zero-weight overdrive of both converter branches, set by the replica followers in wref
V0 = 0.1

SYNAPSES = 8


class FitError(ValueError):
    """A sweep that the model can't be fitted to."""


# Converter

@dataclass
class Branch:
    """I = beta/2 v^2 / (1 + theta v), v = sign w + V0 - dvt, with the weak-inversion knee below.

    sign is +1 for the NMOS branch (I1, on above VREF) and -1 for the PMOS branch (I2). The
    overdrive is smoothed as 2 nUT ln(1 + exp(v / 2 nUT)) (EKV), which is v in strong inversion and
    an exponential tail below threshold. The knee matters because the standing current sits in
    moderate inversion (V0 is only about 3 nUT)."""

    sign: int
    beta: float
    dvt: float
    theta: float
    slope_voltage: float

    def overdrive(self, w):
        v = self.sign * np.asarray(w, dtype=float) + V0 - self.dvt
        knee = 2 * self.slope_voltage
        return knee * np.logaddexp(0.0, v / knee)

    def current(self, w):
        v = self.overdrive(w)
        return self.beta / 2 * v**2 / (1 + self.theta * v)


@dataclass
class Mirror:
    """Tail = ratio (I - bleed), never below zero. The bleed is the gate pull-down's current."""

    ratio: float
    bleed: float

    def tail(self, current):
        return self.ratio * np.maximum(np.asarray(current, dtype=float) - self.bleed, 0.0)


# Pair

def pair_output(x, tail, beta):
    """Square-law pair: dI = beta x sqrt(4 I / beta - x^2) / 2, and +-I past full steering."""
    x, tail, beta = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (x, tail, beta)))
    edge = np.sqrt(2 * tail / beta)
    inside = np.abs(x) < edge
    root = np.sqrt(np.maximum(4 * tail / beta - x**2, 0.0))
    return np.where(inside, beta * x * root / 2, np.sign(x) * tail)


@dataclass
class Pair:
    """beta and input offset at each fitted tail level, interpolated in log(tail)."""

    levels: list
    betas: list
    offsets: list

    def beta(self, tail):
        return np.exp(np.interp(np.log(np.maximum(tail, 1e-15)), np.log(self.levels), np.log(self.betas)))

    def offset(self, tail):
        return np.interp(np.log(np.maximum(tail, 1e-15)), np.log(self.levels), self.offsets)

    def output(self, x, tail):
        """Drain current of the input device less that of the VREF device."""
        tail = np.asarray(tail, dtype=float)
        return pair_output(np.asarray(x, dtype=float) - self.offset(tail), tail, self.beta(tail))


# Summer and amplifier

@dataclass
class Summer:
    """Net current into SUMN: i0 + gain_p Idp - gain_n Idn + the bilinear and square terms."""

    coefficients: list

    @staticmethod
    def terms(idp, idn):
        idp, idn = np.broadcast_arrays(np.asarray(idp, dtype=float), np.asarray(idn, dtype=float))
        return np.stack([np.ones_like(idp), idp, idn, idp * idp, idn * idn, idp * idn], axis=-1)

    def current(self, idp, idn):
        return self.terms(idp, idn) @ np.asarray(self.coefficients)

    @property
    def gain_p(self):
        return self.coefficients[1]

    @property
    def gain_n(self):
        return -self.coefficients[2]


@dataclass
class Feedback:
    """SUM - VREF against the net current into SUMN: -Rf I (1 + a I + b I^2), a polynomial fit."""

    coefficients: list

    def output(self, current):
        return np.polyval(self.coefficients, np.asarray(current, dtype=float))

    @property
    def rf(self):
        return -self.coefficients[-2]


# Column

@dataclass
class Column:
    branch_n: Branch
    branch_p: Branch
    mirror_n: Mirror
    mirror_p: Mirror
    pair: Pair
    summer: Summer
    feedback: Feedback
    noise_density: float = float("nan")
    extra: dict = field(default_factory=dict)

    def bus_currents(self, x, w):
        """Currents that one synapse sinks from DP and DN."""
        tail_a = self.mirror_n.tail(self.branch_n.current(w))
        tail_b = self.mirror_p.tail(self.branch_p.current(w))
        out_a = self.pair.output(x, tail_a)
        out_b = self.pair.output(x, tail_b)
        dn = (tail_a + out_a) / 2 + (tail_b - out_b) / 2
        dp = (tail_a - out_a) / 2 + (tail_b + out_b) / 2
        return dp, dn

    def output(self, x, w):
        """SUM - VREF for inputs x and weights w, one row of SYNAPSES values each (or scalars)."""
        x, w = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(w, dtype=float))
        if x.ndim == 0 or x.shape[-1] != SYNAPSES:
            x = np.repeat(x[..., None], SYNAPSES, axis=-1)
            w = np.repeat(w[..., None], SYNAPSES, axis=-1)
        dp, dn = self.bus_currents(x, w)
        return self.feedback.output(self.summer.current(dp.sum(axis=-1), dn.sum(axis=-1)))

    def np_gain_ratio(self):
        """Synapse gain of positive over negative weights, from the tails' square-law slopes."""
        positive = self.mirror_n.ratio * self.branch_n.beta
        negative = self.mirror_p.ratio * self.branch_p.beta
        return float(np.sqrt(positive / negative))

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        return cls(
            branch_n=Branch(**data["branch_n"]),
            branch_p=Branch(**data["branch_p"]),
            mirror_n=Mirror(**data["mirror_n"]),
            mirror_p=Mirror(**data["mirror_p"]),
            pair=Pair(**data["pair"]),
            summer=Summer(**data["summer"]),
            feedback=Feedback(**data["feedback"]),
            noise_density=data.get("noise_density", float("nan")),
            extra=data.get("extra", {}),
        )


# Fits

def _check(name, *arrays, least=4):
    for array in arrays:
        if len(array) < least:
            raise FitError(f"{name}: {len(array)} points, at least {least} needed")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: a value is not finite")


def fit_branch(w, current, sign, standing_weight=4.0, floor=0.02, span=0.45):
    """Fit one converter branch on sqrt(I), over |w| <= span and the points above floor times
    the standing current.

    Points near zero weight count standing_weight times more, because the standing current sets
    the zero-weight balance and the gain of small weights."""
    w, current = np.asarray(w, dtype=float), np.asarray(current, dtype=float)
    _check("converter sweep", w, current)
    if w.min() > 0 or w.max() < 0:
        raise FitError("converter sweep: zero weight is outside the swept range")
    standing = float(np.interp(0.0, w, current))
    if not standing > 0:
        raise FitError(f"converter sweep: standing current {standing:.3g} A is not positive")
    used = (current >= floor * standing) & (np.abs(w) <= span)
    if np.count_nonzero(used) < 5:
        raise FitError("converter sweep: fewer than 5 points above the floor")
    wu, root = w[used], np.sqrt(current[used])
    weight = (1 + standing_weight * np.exp(-(wu / 0.1) ** 2)) / np.sqrt(standing)

    def residual(params):
        return weight * (np.sqrt(Branch(sign, *params).current(wu)) - root)

    start = [10e-6, 0.0, 0.1, 0.035]
    lower, upper = [1e-8, -0.5, 0.0, 0.01], [1e-3, 0.5, 20.0, 0.1]
    solution = least_squares(residual, start, bounds=(lower, upper), x_scale=[1e-5, 0.01, 0.1, 0.01])
    if not solution.success:
        raise FitError(f"converter fit failed: {solution.message}")
    return Branch(sign, *(float(value) for value in solution.x))


def fit_mirror(current, tail, floor=0.02):
    """tail = ratio (I - bleed), fitted on the relative error of the tails above floor times the
    standing tail, so the bleed is set by the small currents."""
    current, tail = np.asarray(current, dtype=float), np.asarray(tail, dtype=float)
    _check("mirror sweep", current, tail)
    used = tail >= floor * np.median(tail[tail > 0]) if np.any(tail > 0) else np.zeros_like(tail, dtype=bool)
    if np.count_nonzero(used) < 3:
        raise FitError("mirror sweep: fewer than 3 points above the floor")
    iu, tu = current[used], tail[used]

    def residual(params):
        return (Mirror(*params).tail(iu) - tu) / tu

    solution = least_squares(residual, [4.0, 0.0], x_scale=[1.0, 1e-9])
    ratio, bleed = solution.x
    if not solution.success or not ratio > 0:
        raise FitError(f"mirror fit failed: ratio {ratio:.3g}")
    return Mirror(float(ratio), float(bleed))


def fit_pair_level(x, output, tail, span=0.12):
    """beta and input offset of one pair at one tail current, over |x| <= span."""
    x, output = np.asarray(x, dtype=float), np.asarray(output, dtype=float)
    _check("pair sweep", x, output)
    if not tail > 0:
        raise FitError(f"pair sweep: tail {tail:.3g} A is not positive")
    used = np.abs(x) <= span
    if np.count_nonzero(used) < 4:
        raise FitError("pair sweep: fewer than 4 points within the span")
    xu, yu = x[used], output[used]
    centre = np.abs(xu) <= span / 4
    if np.count_nonzero(centre) < 3:
        raise FitError("pair sweep: fewer than 3 points near x = 0")
    slope = np.polyfit(xu[centre], yu[centre], 1)[0]
    beta0 = max(slope**2 / tail, 1e-12)

    def residual(params):
        log_beta, offset = params
        return (pair_output(xu - offset, tail, np.exp(log_beta)) - yu) / tail

    solution = least_squares(residual, [np.log(beta0), 0.0], bounds=([np.log(1e-12), -0.05], [np.log(1e-1), 0.05]))
    if not solution.success:
        raise FitError(f"pair fit failed at {tail:.3g} A: {solution.message}")
    return float(np.exp(solution.x[0])), float(solution.x[1])


def fit_pair(levels, sweeps):
    """sweeps: one (x, output) per tail level."""
    if len(levels) != len(sweeps) or len(levels) < 2:
        raise FitError("pair sweep: need one sweep for each of at least two tail levels")
    order = np.argsort(levels)
    betas, offsets = [], []
    for index in order:
        beta, offset = fit_pair_level(*sweeps[index], levels[index])
        betas.append(beta)
        offsets.append(offset)
    return Pair([float(levels[index]) for index in order], betas, offsets)


def fit_summer(idp, idn, inet):
    idp, idn, inet = (np.asarray(values, dtype=float) for values in (idp, idn, inet))
    _check("summer sweep", idp, idn, inet, least=6)
    design = Summer.terms(idp, idn)
    coefficients, _, rank, _ = np.linalg.lstsq(design, inet, rcond=None)
    if rank < design.shape[1]:
        raise FitError("summer sweep: the two bus currents don't both move")
    return Summer([float(value) for value in coefficients])


def fit_feedback(current, output, order=3):
    current, output = np.asarray(current, dtype=float), np.asarray(output, dtype=float)
    _check("feedback sweep", current, output)
    coefficients = np.polyfit(current, output, order)
    if not coefficients[-2] < 0:
        raise FitError(f"feedback sweep: slope {coefficients[-2]:.3g} V/A is not negative")
    return Feedback([float(value) for value in coefficients])
