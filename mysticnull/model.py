from dataclasses import dataclass, field

import numpy as np

TERMS = ("pair", "mirror", "mp1mp2", "r2r1", "divider", "m3", "residual")
BITS = 6


class ModelError(ValueError):
    """Parameters that the model cannot use."""


# TERMS WITH TEMPERATURE

@dataclass(frozen=True)
class Term:
    """A quantity at the reference temperature with its slope per K and curvature per K squared."""

    value: float
    slope: float = 0.0
    curve: float = 0.0

    def at(self, temp, reference):
        delta = np.asarray(temp, dtype=float) - reference
        return self.value + self.slope * delta + self.curve * delta * delta


def fit_term(temperature, values, reference):
    temperature = np.asarray(temperature, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperature.shape != values.shape or len(temperature) < 3:
        raise ModelError("fit_term: needs at least three points, one value for each temperature")
    if not np.all(np.isfinite(values)):
        raise ModelError("fit_term: a value is not a finite number")
    curve, slope, value = np.polyfit(temperature - reference, values, 2)
    return Term(float(value), float(slope), float(curve))


# PARAMETERS

@dataclass(frozen=True)
class Core:
    """The closed core at its nominal operating point, from the core's temperature sweep.

    Voltages in V, currents in A, resistances in ohm. slope1, slope2 and slope3 are the changes of
    VGS1, VGS2 and VGS3 per e-fold of their current (n VT).
    """

    reference: float
    vgs1: Term
    vgs2: Term
    loop_error: Term  # V(b) - V(a) of the nominal run
    i1: Term
    i2: Term
    i3: Term
    i3a: Term  # through R2 and M3
    vgs3: Term
    slope1: Term
    slope2: Term
    slope3: Term
    r1: Term
    r2: Term
    ra: Term
    rb: Term


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of each block, from its Monte Carlo run (V, or relative where noted)."""

    pair: float = 0.0  # VGS1 - VGS2 at equal currents
    mirror: float = 0.0  # I3 / I1 - 1, MP3 against MP1, relative
    mp1mp2: float = 0.0  # I2 / I1 - 1, relative
    mirror_mp1mp2: float = 0.0  # correlation of the two ratios above, which share MP1
    r1: float = 0.0  # relative
    r2: float = 0.0
    ra: float = 0.0
    rb: float = 0.0
    m3: float = 0.0  # VGS3 at its current


@dataclass(frozen=True)
class Trim:
    """The offset search at the temperature of the calibration (V unless noted)."""

    step: float  # input-referred step between codes 31 and 32 (two unit currents)
    offset: float  # input offset at code 32 with the output at the level of G
    offset_sigma: float  # untrimmed offset of the input pair, one sigma
    bit_sigma: tuple = field(default=(0.0,) * BITS)  # relative, bit 0 first
    half_sigma: float = 0.0  # relative
    decision_sigma: float = 0.0  # latch offset over A0
    finite_gain: float = 0.0  # (G - mid tap) / A0, the offset at G less the one the search sees


# CORE EQUATIONS

def _newton(function, derivative, shape):
    x = np.zeros(shape)
    for _ in range(40):
        change = function(x) / derivative(x)
        x = x - change
        if np.all(np.abs(change) < 1e-12):
            return x
    raise ModelError("the core equations did not converge")


def loop_current(core, temp, epsilon, pair=0.0, mp1mp2=0.0, r1=0.0):
    """ln(I1 / I1 nominal) where V(b) = V(a) + epsilon, with I2 = I2 nominal (1 + mp1mp2) e^u through R1."""
    t = core.reference
    vgs1, vgs2 = core.vgs1.at(temp, t), core.vgs2.at(temp, t)
    slope1, slope2 = core.slope1.at(temp, t), core.slope2.at(temp, t)
    drop = core.r1.at(temp, t) * (1 + r1) * core.i2.at(temp, t) * (1 + mp1mp2)
    shift = np.log1p(mp1mp2)

    def error(u):
        return vgs2 + slope2 * (u + shift) + drop * np.exp(u) - vgs1 - slope1 * u - pair - epsilon

    def derivative(u):
        return slope2 - slope1 + drop * np.exp(u)

    return _newton(error, derivative, np.broadcast(temp, epsilon, pair, mp1mp2, r1).shape)


def output_node(core, temp, i3, r2=0.0, ra=0.0, rb=0.0, m3=0.0):
    """VZ, where I3 splits between R2 in series with M3 and the divider RA + RB."""
    t = core.reference
    vgs3, slope3, i3a = core.vgs3.at(temp, t), core.slope3.at(temp, t), core.i3a.at(temp, t)
    string = core.r2.at(temp, t) * (1 + r2)
    divider = core.ra.at(temp, t) * (1 + ra) + core.rb.at(temp, t) * (1 + rb)

    def error(w):
        return vgs3 + m3 + slope3 * w + string * i3a * np.exp(w) - divider * (i3 - i3a * np.exp(w))

    def derivative(w):
        return slope3 + (string + divider) * i3a * np.exp(w)

    w = _newton(error, derivative, np.broadcast(i3, r2, ra, rb, m3).shape)
    return divider * (i3 - i3a * np.exp(w))


def vref(core, temp, epsilon, draws=None):
    """VREF = RB / (RA + RB) VZ, with VZ from the CTAT voltage of M3 and R2 times the PTAT current."""
    draws = draws or {}
    t = core.reference
    u = loop_current(core, temp, epsilon, draws.get("pair", 0.0), draws.get("mp1mp2", 0.0), draws.get("r1", 0.0))
    i3 = core.i3.at(temp, t) * np.exp(u) * (1 + draws.get("mirror", 0.0))
    ra = core.ra.at(temp, t) * (1 + draws.get("ra", 0.0))
    rb = core.rb.at(temp, t) * (1 + draws.get("rb", 0.0))
    vz = output_node(core, temp, i3, draws.get("r2", 0.0), draws.get("ra", 0.0), draws.get("rb", 0.0), draws.get("m3", 0.0))
    return vz * rb / (ra + rb)


# OFFSET SEARCH

def dac_level(code, weights):
    """Input-referred shift of a code: every bit adds its weight when set and takes it away when clear."""
    code = np.asarray(code)
    signs = np.stack([2 * ((code >> bit) & 1) - 1 for bit in range(BITS)], axis=-1)
    return np.sum(signs * weights, axis=-1)


def search(offset, weights, half, decision=0.0):
    """Code and residual after the successive-approximation search, most significant bit first.

    offset is the untrimmed input offset, weights the input-referred weight of each bit (bit 0 first,
    last axis) and half that of the half unit. A trial code stays when the amplifier still needs a
    positive input with the half unit steered, that is when its output is below the mid tap.
    """
    offset = np.asarray(offset, dtype=float)
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        keep = offset - dac_level(trial, weights) + half + decision >= 0
        code = np.where(keep, trial, code)
    return code, offset - dac_level(code, weights)


def nominal_weights(step):
    return step / 2 * 2.0 ** np.arange(BITS)


def calibrate(trim, draws=None):
    """Code that the search ends on, and the residual it leaves, measured at the output level of G."""
    draws = draws or {}
    unit = trim.step / 2
    weights = nominal_weights(trim.step) * (1 + draws.get("bits", np.zeros(BITS)))
    half = unit * (1 + draws.get("half", 0.0))
    untrimmed = trim.offset + unit - trim.finite_gain + draws.get("offset", 0.0)
    code, left = search(untrimmed, weights, half, draws.get("decision", 0.0))
    return code, left + trim.finite_gain


def residual(trim, draws=None):
    """Input offset that the loop carries after calibration, measured at the output level of G."""
    return calibrate(trim, draws)[1]


# SAMPLES

def draw(mismatch, trim, count, seed, terms=TERMS):
    """Normal draws of every mismatch, zero for the terms that are left out."""
    rng = np.random.default_rng(seed)
    normal = {name: rng.standard_normal(count) for name in ("pair", "mirror", "mp1mp2", "r1", "r2", "ra", "rb", "m3", "offset", "half", "decision")}
    normal["bits"] = rng.standard_normal((count, BITS))
    # Both mirror ratios divide by MP1, so their draws share its part.
    correlation = mismatch.mirror_mp1mp2
    normal["mp1mp2"] = correlation * normal["mirror"] + np.sqrt(1 - correlation ** 2) * normal["mp1mp2"]
    active = set(terms)
    unknown = active - set(TERMS)
    if unknown:
        raise ModelError(f"draw: no term {', '.join(sorted(unknown))}")

    def scaled(name, sigma, term):
        return sigma * normal[name] if term in active else np.zeros_like(normal[name])

    return {
        "pair": scaled("pair", mismatch.pair, "pair"),
        "mirror": scaled("mirror", mismatch.mirror, "mirror"),
        "mp1mp2": scaled("mp1mp2", mismatch.mp1mp2, "mp1mp2"),
        "r1": scaled("r1", mismatch.r1, "r2r1"),
        "r2": scaled("r2", mismatch.r2, "r2r1"),
        "ra": scaled("ra", mismatch.ra, "divider"),
        "rb": scaled("rb", mismatch.rb, "divider"),
        "m3": scaled("m3", mismatch.m3, "m3"),
        "offset": scaled("offset", trim.offset_sigma, "residual"),
        "half": scaled("half", trim.half_sigma, "residual"),
        "decision": scaled("decision", trim.decision_sigma, "residual"),
        "bits": scaled("bits", np.asarray(trim.bit_sigma), "residual"),
    }


def samples(core, mismatch, trim, temp, count=1000, seed=1, terms=TERMS):
    """VREF after calibration at temp, one value a sample (V)."""
    draws = draw(mismatch, trim, count, seed, terms)
    epsilon = residual(trim, draws)
    return vref(core, temp, epsilon, draws)


def three_sigma_pct(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("three_sigma_pct: needs at least two finite samples")
    return float(3 * np.std(values, ddof=1) / np.mean(values) * 100)


def term_sigmas(core, mismatch, trim, temp, count=1000, seed=1):
    """One sigma of VREF (V) with each term alone, the others at their nominal values."""
    return {term: float(np.std(samples(core, mismatch, trim, temp, count, seed, (term,)), ddof=1)) for term in TERMS}


# DRIFT OF THE TRIM

def trimmed_vref(core, mismatch, trim, temp, offset_32, step, temperatures, count=1000, seed=1):
    """VREF of every sample (last axis) at each of temperatures (first axis), trimmed at temp and held.

    offset_32 and step are Terms of the untrimmed offset at code 32 and of the step against
    temperature. The DAC's weights follow the step, which is proportional to absolute temperature,
    while the mismatch offset of each sample is taken as flat, so a large trim drifts.
    """
    over = np.asarray(temperatures, dtype=float)[:, None]
    if over.size < 2 or not np.all(np.isfinite(over)):
        raise ModelError("trimmed_vref: needs at least two finite temperatures")
    draws = draw(mismatch, trim, count, seed)
    code, _ = calibrate(trim, draws)
    weights = nominal_weights(trim.step) * (1 + draws["bits"])
    steps = step.at(over, core.reference)
    epsilon = offset_32.at(over, core.reference) + steps / 2 + draws["offset"] - dac_level(code, weights) * steps / trim.step
    return vref(core, over, epsilon, draws)


def tc_ppm(values, temperatures):
    """Box-method temperature coefficient of each column of values over temperatures."""
    values = np.asarray(values, dtype=float)
    span = np.ptp(np.asarray(temperatures, dtype=float))
    if values.ndim != 2 or len(values) != len(temperatures) or span <= 0 or not np.all(np.isfinite(values)):
        raise ModelError("tc_ppm: needs one finite row of values for each of at least two temperatures")
    return (values.max(axis=0) - values.min(axis=0)) / (values.mean(axis=0) * span) * 1e6
