"""Output phase noise of the locked loop by source, and its integrated jitter."""

import dataclasses
import math

import numpy as np

from . import zdomain

F_REF = 250e6
BAND = (10e3, 100e6)
POINTS = 4000

# reference: -120 dBc/Hz at 1 kHz falling 10 dB a decade onto a -150 dBc/Hz floor
REFERENCE_AT = 1e3
REFERENCE_DBC = -120.0
REFERENCE_FLOOR_DBC = -150.0


class NoiseError(ValueError):
    """Noise sources that cannot give a figure."""


@dataclasses.dataclass
class Loop:
    """The trimmed loop at one setting: normalised gains and the code's late share."""

    kp: float
    ki: float
    late: float
    n: int
    f_ref: float = F_REF

    @property
    def f_out(self):
        return self.n * self.f_ref


@dataclasses.dataclass
class Sources:
    """Every noise source, at the output unless named otherwise.

    dco_thermal and dco_flicker give the free-running DCO's single-sided phase noise
    S(f) = dco_thermal / f^2 + dco_flicker / f^3 in rad^2/Hz. tdc_lsb is the TDC step and
    fine_step the DCO's fine step (Hz per code). edges holds the rms thermal timing noise
    (s) that each comparison picks up, by block.
    """

    dco_thermal: float
    dco_flicker: float
    tdc_lsb: float
    fine_step: float
    edges: dict

    def __post_init__(self):
        for name in ("dco_thermal", "dco_flicker", "tdc_lsb", "fine_step"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise NoiseError(f"{name} is {value!r}")
        if not self.tdc_lsb > 0 or not self.fine_step > 0:
            raise NoiseError("TDC step and fine step must be positive")
        for name, sigma in self.edges.items():
            if not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
                raise NoiseError(f"edge noise {name} is {sigma!r}")


def reference_dbc(offset):
    """The reference's own phase noise L(f) at 250 MHz, dBc/Hz."""
    offset = np.asarray(offset, dtype=float)
    slope = 10 ** (REFERENCE_DBC / 10) * REFERENCE_AT / offset
    return 10 * np.log10(slope + 10 ** (REFERENCE_FLOOR_DBC / 10))


def sampled(sigma, f_ref):
    """Single-sided PSD (s^2/Hz) of white timing noise of rms sigma, one sample a cycle."""
    return 2 * sigma ** 2 / f_ref


def spectra(loop, sources, frequency):
    """Output phase noise (rad^2/Hz, single-sided) of every source at the offsets given."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or np.any(frequency >= loop.f_ref / 2):
        raise NoiseError("offsets must lie between 0 and half the reference rate")
    transfer = zdomain.transfers(loop.kp, loop.ki, frequency, late=loop.late, f_ref=loop.f_ref)
    low_pass = np.abs(transfer["reference"]) ** 2
    high_pass = np.abs(transfer["dco"]) ** 2
    radians = (2 * math.pi * loop.f_out) ** 2

    # fine-code rounding moves DIV by this much for every reference cycle it is held
    period_step = loop.n * sources.fine_step / loop.f_out ** 2
    out = {
        "DCO thermal": high_pass * sources.dco_thermal / frequency ** 2,
        "DCO flicker": high_pass * sources.dco_flicker / frequency ** 3,
        "reference": low_pass * loop.n ** 2 * 2 * 10 ** (reference_dbc(frequency) / 10),
        "TDC quantisation": low_pass * radians * sampled(sources.tdc_lsb / math.sqrt(12), loop.f_ref),
        "DCO quantisation": np.abs(transfer["code"]) ** 2 * radians
        * sampled(period_step / math.sqrt(12), loop.f_ref),
    }
    for name, sigma in sources.edges.items():
        out[f"{name} thermal"] = low_pass * radians * sampled(sigma, loop.f_ref)
    return out


def offsets(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def jitter(loop, sources, band=BAND):
    """Integrated rms jitter (s) over band, by source and in all."""
    frequency = offsets(band)
    parts = spectra(loop, sources, frequency)
    seconds = {name: math.sqrt(np.trapezoid(s, frequency)) / (2 * math.pi * loop.f_out)
               for name, s in parts.items()}
    seconds["total"] = math.sqrt(sum(value ** 2 for value in seconds.values()))
    return seconds


def dbc(spectrum):
    """L(f) in dBc/Hz from a single-sided phase PSD."""
    return 10 * np.log10(np.asarray(spectrum) / 2)


def worst(figures):
    """The setting whose total jitter is largest, as (label, figures)."""
    if not figures:
        raise NoiseError("no setting to read the jitter from")
    label = max(figures, key=lambda key: figures[key]["total"])
    return label, figures[label]
