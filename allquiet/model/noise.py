"""Noise densities from .noise at frozen phases, weighted as a periodically time-varying system."""
import math
import pathlib

import numpy as np

from allquiet import measure
from allquiet.model import decks

BOLTZMANN = 1.380649e-23
T0 = 290.0
FLICKER_MARKS = ("flicker", "1/f")
HARMONICS = 5


def read_raw(path):
    """Names and real columns of an ASCII ngspice raw file. Repeated names are kept apart."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasurementError(f"{path} is not an ASCII raw file: {error}") from error
    if len(numbers) != points * (count + 1):
        raise measure.MeasurementError(f"{path} holds {len(numbers)} numbers, {points * (count + 1)} expected")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} holds a value that is not a number: {error}") from error
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path} has a garbled point index or a value that is not finite")
    return names, table[:, 1:]


def densities(path, groups):
    """Total and white noise power density (A^2/Hz at the output) of each group, [group, frequency].

    A device's parts are the vectors onoise_<device>_<part>; the parts named flicker or 1/f
    are its flicker noise, the rest its white noise.
    """
    names, table = read_raw(path)
    if "frequency" not in names[0]:
        raise measure.MeasurementError(f"{path} does not start with a frequency column")
    owner = {}
    for index, group in enumerate(groups):
        for finger in group.paths:
            owner["onoise_" + decks.noise_name(finger, group.model) + "_"] = index
    total = np.zeros((len(groups), table.shape[0]))
    white = np.zeros_like(total)
    seen = set()
    for column, name in enumerate(names):
        prefix = name[:name.rfind("_") + 1] if name.startswith("onoise_n.") else None
        if prefix not in owner:
            continue
        part = name[len(prefix):]
        index = owner[prefix]
        seen.add(prefix)
        power = table[:, column] ** 2
        total[index] += power
        if not any(mark in part for mark in FLICKER_MARKS):
            white[index] += power
    missing = set(owner) - seen
    if missing:
        raise measure.MeasurementError(f"{path} has no noise for {len(missing)} devices, {sorted(missing)[0]} among them")
    return table[:, 0], total, white


def output_density(path):
    """Whole and white output density of a .noise run (V^2/Hz): onoise_spectrum, less the flicker parts."""
    names, table = read_raw(path)
    if "onoise_spectrum" not in names:
        raise measure.MeasurementError(f"{path} has no onoise_spectrum")
    total = table[:, names.index("onoise_spectrum")] ** 2
    flicker = sum((table[:, column] ** 2 for column, name in enumerate(names)
                   if name.startswith("onoise_n.") and any(mark in name for mark in FLICKER_MARKS)),
                  np.zeros_like(total))
    return table[:, 0], total, total - flicker


def coefficient(values, phases, weights, harmonic):
    """Fourier coefficient (1/2 pi) sum w x e^{+j k theta} over the phase axis (axis 0)."""
    kernel = weights * np.exp(1j * harmonic * phases) / (2 * math.pi)
    return np.tensordot(kernel, values, axes=(0, 0))


def signed(density, transfer):
    """Noise amplitude at the output with the sign and phase of the source's transfer."""
    magnitude = np.abs(transfer)
    unit = np.divide(transfer, magnitude, out=np.zeros_like(transfer), where=magnitude > 0)
    return np.sqrt(density) * unit


def band_power(amplitude_if, amplitude_lo, phases, weights):
    """Output density at IF from a source's amplitude at IF (band k = 0) and at k fLO (both sidebands).

    amplitude_if is [phase, ..., IF frequency] and amplitude_lo [phase, ..., harmonic]; the
    result is [..., IF frequency] for k = 0 and [...] for the LO bands, returned apart.
    """
    baseband = np.abs(coefficient(amplitude_if, phases, weights, 0)) ** 2
    upper = sum(2 * np.abs(coefficient(amplitude_lo[..., k - 1], phases, weights, k)) ** 2
                for k in range(1, HARMONICS + 1))
    return baseband, upper


def gate_referred(density, transfer, gm, weights, floor=1e-3):
    """Gate-referred density (V^2/Hz) of a device that stands for a stationary gate source.

    It is the gm^2-weighted mean over the phases of S_id / gm^2, where S_id is the density at
    the output over the device's transfer squared, on the phases where the transfer and gm
    are above floor times their largest.
    """
    magnitude = np.abs(transfer)
    valid = (magnitude > floor * magnitude.max(axis=0)) & (gm[:, None] > floor * gm.max())
    current = np.divide(density, magnitude ** 2, out=np.zeros_like(density), where=valid)
    denominator = np.sum(weights[:, None] * gm[:, None] ** 2 * valid, axis=0)
    if np.any(denominator <= 0):
        raise measure.MeasurementError("a stepped device has no phase with both transfer and gm")
    return np.sum(weights[:, None] * current, axis=0) / denominator


def resistor_density(ohms, kelvin):
    return 4 * BOLTZMANN * kelvin * ohms
