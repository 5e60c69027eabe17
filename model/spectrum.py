"""SFDR of a coherent tone on the DAC's continuous output."""

from dataclasses import dataclass
from math import gcd

import numpy as np

# A coherent record leaves the two bins beside the fundamental to noise and distortion, which
# lie far lower in this DAC (the 8-bit codes of tone_codes put nothing there at all). A tone a
# thousandth of a bin off its bin already spills -60 dBc into the nearer one, so a record with
# more than that beside the fundamental is refused as non-coherent rather than read.
NEIGHBOUR_LIMIT_DBC = -60.0


class SpectrumError(ValueError):
    pass


@dataclass
class Spectrum:
    sfdr_dbc: float
    spur_bin: int
    fundamental: float
    spur: float
    neighbour_dbc: float


def amplitudes(record, samples):
    """Amplitude of each bin from DC to bin samples/2, the bins of a record `samples` periods long."""
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric ({error})") from None
    if record.ndim != 1:
        raise SpectrumError(f"record has shape {record.shape}, expected one dimension")
    if samples < 4 or record.size < samples or record.size % samples:
        raise SpectrumError(f"{record.size} points do not cover {samples} periods with a whole number a period")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds non-finite values")
    spectrum = 2 * np.abs(np.fft.rfft(record)) / record.size
    spectrum[0] /= 2
    band = spectrum[: samples // 2 + 1].copy()
    # with one point a period, bin samples/2 is the record's own Nyquist bin, which is not doubled
    if record.size == samples and samples % 2 == 0:
        band[-1] /= 2
    return band


def sfdr(record, cycles, samples):
    """Fundamental over the largest other bin from bin 1 to bin samples/2, no window."""
    cycles, samples = int(cycles), int(samples)
    if not 0 < cycles < samples / 2 or gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not a coherent tone below fs/2")
    band = amplitudes(record, samples)
    fundamental = band[cycles]
    others = band.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    if not fundamental > 0 or np.max(others) >= fundamental:
        raise SpectrumError(f"bin {cycles} is not the largest, so the record holds no tone of {cycles} cycles")

    neighbours = [band[index] for index in (cycles - 1, cycles + 1) if 0 < index <= samples // 2]
    neighbour_dbc = 20 * np.log10(max(max(neighbours), 1e-300) / fundamental)
    if neighbour_dbc > NEIGHBOUR_LIMIT_DBC:
        raise SpectrumError(
            f"{neighbour_dbc:.1f} dBc beside the fundamental, above {NEIGHBOUR_LIMIT_DBC:.0f} dBc: not coherent"
        )

    spur_bin = int(np.argmax(others))
    spur = float(others[spur_bin])
    if not spur > 0:
        raise SpectrumError("no spur at all, which no real record gives")
    return Spectrum(
        sfdr_dbc=float(20 * np.log10(fundamental / spur)),
        spur_bin=spur_bin,
        fundamental=float(fundamental),
        spur=spur,
        neighbour_dbc=float(neighbour_dbc),
    )
