import dataclasses
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import vectors  # noqa: E402

UNITS = 8
BITS = 3
CODE_BITS = 6
MID_CODE = 32


@dataclasses.dataclass
class Unit:
    """One compute unit, from the unit testbench at the corner."""

    c1: float               # DAC node of C1 in a share, F
    c2: float               # DAC node of C2 in a share, F
    cacc: float             # accumulation node, F
    share_offset: float     # channel charge of a share and its hold, as volts on the joined nodes
    reset_level: float      # accumulation node once the reset has opened, V
    hold_level: tuple       # DAC nodes left at VCM, (C1, C2), V
    positive_level: tuple   # DAC nodes charged to VREFP, (C1, C2), V
    negative_level: tuple   # DAC nodes charged to VREFN, (C1, C2), V
    leakage: float          # drift of the accumulation node before the column share, V
    column_charge: float    # charge pushed onto the line by the column switch and its dummy, C
    line_load: float        # the unit's capacitance on the line with the column switch on, F
    vcm: float


@dataclasses.dataclass
class Readout:
    """Readout DAC, from the readout testbench at the corner."""

    group_charge: np.ndarray   # charge taken from the line as group k moves VREFP -> VREFN, C
    half_charge: float         # charge pushed onto the line as the half-LSB unit moves VCM -> VREFP, C
    top_capacitance: float     # F
    unit_capacitance: float    # the drawn MIM of one unit, F
    reference: float           # VREFP - VCM at the DAC, V


@dataclasses.dataclass
class Comparator:
    gain: float                # preamp, at the latch edge
    input_capacitance: float   # F
    offset_sigma: float        # after auto-zero, V
    raw_offset_sigma: float    # before auto-zero, V


@dataclasses.dataclass
class Noise:
    """kT/C estimates from .noise, not from a noisy transient."""

    unit_sigma: float          # accumulation node as its reset opens, V rms
    line_sigma: float          # column line as the auto-zero opens, V rms


@dataclasses.dataclass
class Column:
    unit: Unit
    readout: Readout
    comparator: Comparator
    noise: Noise
    wire: float                # column line wire, F

    @property
    def line_capacitance(self):
        """Every capacitance on the line during the search."""
        return (self.readout.top_capacitance + self.comparator.input_capacitance
                + UNITS * self.unit.line_load + self.wire)

    @property
    def release_capacitance(self):
        """The line as the auto-zero opens, before the units join it."""
        return self.line_capacitance - UNITS * self.unit.cacc

    @property
    def lsb_charge(self):
        return float(np.sum(self.readout.group_charge)) / (2 ** CODE_BITS - 1)


def weight_bits(w):
    return vectors.weight_bits(w)


def activation_bits(x):
    return vectors.activation_bits(x)


def accumulate(unit, w, x, c1=None, c2=None, cacc=None, share_noise=None, noise_sigma=0.0):
    """Accumulation node after three bits.

    Capacitances may be arrays (one a mismatch draw). share_noise, when given, holds unit-normal
    samples of shape (4, draws): the reset takes the accumulation node's kT/C, and each share
    that figure scaled to the joined nodes.
    """
    c1 = unit.c1 if c1 is None else c1
    c2 = unit.c2 if c2 is None else c2
    cacc = unit.cacc if cacc is None else cacc
    b0, b1, weight_negative = weight_bits(w)
    activation, activation_negative = activation_bits(x)[:BITS], activation_bits(x)[BITS]
    levels = unit.negative_level if weight_negative ^ activation_negative else unit.positive_level
    joined = c1 + c2 + cacc

    vacc = unit.reset_level
    if share_noise is not None:
        vacc = vacc + share_noise[0] * noise_sigma
    for p in range(BITS):
        v1 = levels[0] if b0 and activation[p] else unit.hold_level[0]
        v2 = levels[1] if b1 and activation[p] else unit.hold_level[1]
        vacc = (c1 * v1 + c2 * v2 + cacc * vacc) / joined + unit.share_offset
        if share_noise is not None:
            vacc = vacc + share_noise[p + 1] * noise_sigma * np.sqrt(cacc / joined)
    return vacc + unit.leakage


def unit_charge(unit, w, x, **drawn):
    """Charge that one unit pushes onto a line held at VCM in the column share."""
    cacc = drawn.get("cacc", unit.cacc)
    return cacc * (accumulate(unit, w, x, **drawn) - unit.vcm) + unit.column_charge


def signal_charge(column, weights, activations, **drawn):
    """Charge of the eight units on the line, plus the half-LSB unit, in C."""
    total = column.readout.half_charge
    for n, (w, x) in enumerate(zip(weights, activations)):
        total = total + unit_charge(column.unit, w, x, **{key: value[n] for key, value in drawn.items()})
    return total


def analog_code(column, weights, activations):
    """Code before rounding: 32 + (Q - Qlsb/2) / Qlsb, Q the charge above the mid-code threshold."""
    charge = signal_charge(column, weights, activations)
    return MID_CODE + charge / column.lsb_charge - 0.5


def search(charge, group_charge, offset_charge=0.0):
    """Six-bit SAR. The comparator decides 1 while the line, with the trial code, stays above VCM."""
    charge = np.asarray(charge, dtype=float)
    group_charge = np.asarray(group_charge, dtype=float)
    mid = np.array([(MID_CODE >> k) & 1 for k in range(CODE_BITS)])
    code = np.zeros(charge.shape, dtype=int)
    for k in reversed(range(CODE_BITS)):
        trial = code | (1 << k)
        bits = (trial[..., None] >> np.arange(CODE_BITS)) & 1
        taken = np.sum((bits - mid) * group_charge, axis=-1)
        code = np.where(charge - taken - offset_charge > 0, trial, code)
    return code


def code(column, weights, activations):
    charge = signal_charge(column, weights, activations)
    return int(search(charge, column.readout.group_charge))


def column_gain(column, plus, minus):
    """Codes per product unit between two operations, from their codes before rounding."""
    (weights_plus, activations_plus), (weights_minus, activations_minus) = plus, minus
    span = vectors.product(weights_plus, activations_plus) - vectors.product(weights_minus, activations_minus)
    return (analog_code(column, weights_plus, activations_plus) - analog_code(column, weights_minus, activations_minus)) / span


def inl(column, cases):
    """Largest distance of the analog code from its least-squares line over the cases, in LSB."""
    products = np.array([vectors.product(w, x) for _, w, x in cases], dtype=float)
    analog = np.array([analog_code(column, w, x) for _, w, x in cases])
    slope, intercept = np.polyfit(products, analog, 1)
    return float(np.max(np.abs(analog - (slope * products + intercept))))


def analog_error(column, cases):
    """Largest distance of the analog code from 32 + 32 D / 168, unclamped, in LSB."""
    return max(abs(analog_code(column, w, x) - (MID_CODE + MID_CODE * vectors.product(w, x) / vectors.FULL_SCALE))
               for _, w, x in cases)


@dataclasses.dataclass
class Mismatch:
    """Sigma of each drawn capacitor, relative, and the MIM share of each node."""

    c1: list                # relative sigma of each drawn MIM on the C1 node
    c2: list
    cacc: list
    c1_mim: list            # capacitance of each drawn MIM, F
    c2_mim: list
    cacc_mim: list
    readout_unit: float     # relative sigma of one readout unit


def draw(column, mismatch, cases, draws, seed, noise=True):
    """Codes of the cases over mismatch draws, shape (draws, cases).

    Every drawn MIM gets its own normal draw, the comparator its offset, and when noise is
    set every share and the line at auto-zero a kT/C sample.
    """
    rng = np.random.default_rng(seed)

    def node(sigmas, mims):
        return sum(m * s * rng.standard_normal((UNITS, draws)) for s, m in zip(sigmas, mims))

    c1 = column.unit.c1 + node(mismatch.c1, mismatch.c1_mim)
    c2 = column.unit.c2 + node(mismatch.c2, mismatch.c2_mim)
    cacc = column.unit.cacc + node(mismatch.cacc, mismatch.cacc_mim)

    reference = 2 * column.readout.reference
    per_unit = reference * column.readout.unit_capacitance * mismatch.readout_unit
    group_charge = np.stack([column.readout.group_charge[k]
                             + per_unit * np.sum(rng.standard_normal((draws, 2 ** k)), axis=1)
                             for k in range(CODE_BITS)], axis=-1)
    half_error = per_unit / 2 * rng.standard_normal(draws)

    offset = column.comparator.offset_sigma * rng.standard_normal(draws) * column.line_capacitance
    if noise:
        line_noise = column.noise.line_sigma * column.release_capacitance * rng.standard_normal(draws)
        share_noise = rng.standard_normal((UNITS, BITS + 1, draws))
    else:
        line_noise = np.zeros(draws)
        share_noise = None

    codes = np.zeros((draws, len(cases)), dtype=int)
    for i, (_, weights, activations) in enumerate(cases):
        total = column.readout.half_charge + half_error + line_noise
        for n, (w, x) in enumerate(zip(weights, activations)):
            vacc = accumulate(column.unit, w, x, c1=c1[n], c2=c2[n], cacc=cacc[n],
                              share_noise=None if share_noise is None else share_noise[n],
                              noise_sigma=column.noise.unit_sigma)
            total = total + cacc[n] * (vacc - column.unit.vcm) + column.unit.column_charge
        codes[:, i] = search(total, group_charge, offset)
    return codes


def yield_within(codes, cases, lsb=1):
    """Share of draws whose every code lies within lsb of its ideal code."""
    ideal = np.array([vectors.ideal_code(vectors.product(w, x)) for _, w, x in cases])
    return float(np.mean(np.all(np.abs(codes - ideal) <= lsb, axis=1)))
