"""The model's figures from its transfers and densities, as doc/model.rst writes them."""
import math

import numpy as np

from allquiet import measure
from allquiet.model import decks, noise

SOURCE_OHM = 100.0
IF_HZ = 10e6
SWITCH_NOISE_HZ = 100e3
SMALL_DBM = -40.0
LARGE_DBM = -18.0
AMPLITUDE_DB = 0.1
MARGIN = 0.05  # least transconductor Vds - Vdsat for a cut, V
CUT_DB = 6.0   # the switch_noise row's limit
CORNER_RATIO = 2.0

# stepped device that stands for each overridden group, by the group's gate net
STAND_IN = {"xdut.quad_gate_p": "switch", "xdut.quad_gate_n": "switch",
            "xdut.bleed_gate_p": "bleeder_top", "xdut.bleed_gate_n": "bleeder_bottom",
            "xdut.xcore.cascode_gate": "splitter"}


def stand_in(group):
    """The stepped device whose low-frequency transfer a group takes, or None for frozen phases."""
    if decks.role(group) == "other":
        return None
    return STAND_IN.get(group.gate)


class Mixer:
    """One mixer's phases, frozen-phase results and step transfers, and the densities they give."""

    def __init__(self, phases, weights, frozen, groups, step_transfers, densities_if, densities_lo, temperature):
        self.phases, self.weights, self.frozen, self.groups = phases, weights, frozen, groups
        self.steps = step_transfers
        self.total_if, self.white_if = densities_if   # [phase, group, IF frequency]
        self.total_lo, self.white_lo = densities_lo   # [phase, group, harmonic]
        self.temperature = temperature

    def group_power(self, white=False, frozen_only=False):
        """Density of the quad's output current at IF from each group (A^2/Hz), [group, IF frequency].

        frozen_only keeps the frozen phases' k = 0 term for the stepped devices too, which
        misses the common-node charge; it is printed beside the real figure for comparison.
        """
        density_if = self.white_if if white else self.total_if
        density_lo = self.white_lo if white else self.total_lo
        amplitude_if = noise.signed(density_if, self.frozen.group_if)
        amplitude_lo = noise.signed(density_lo, self.frozen.group_lo)
        baseband, upper = noise.band_power(amplitude_if, amplitude_lo, self.phases, self.weights)
        for index, group in enumerate(self.groups):
            device = stand_in(group)
            if device is None or frozen_only:
                continue
            if device not in self.steps:
                raise measure.MeasurementError(f"no step transfer for {device}, which {group.name} needs")
            gate = noise.gate_referred(density_if[:, index], self.frozen.group_if[:, index],
                                       self.frozen.gm[group.name], self.weights)
            baseband[index] = self.steps[device] ** 2 * gate
        return baseband + upper[:, None]

    def source_power(self, rf_kelvin=noise.T0):
        """Density at the quad's output from the RF source resistors (290 K) and the LO source resistors."""
        kelvins = [rf_kelvin, rf_kelvin, self.temperature, self.temperature]
        total = 0
        for index, kelvin in enumerate(kelvins):
            density = noise.resistor_density(SOURCE_OHM / 2, kelvin)
            amplitude_if = self.frozen.source_if[:, index] * math.sqrt(density)
            amplitude_lo = self.frozen.source_lo[:, index] * math.sqrt(density)
            baseband, upper = noise.band_power(amplitude_if, amplitude_lo, self.phases, self.weights)
            total = total + baseband + upper
        return total

    def quad_share(self, roles, frequency, frozen_only=False):
        """Density at one IF frequency from the groups of the roles given (A^2/Hz)."""
        index = _index(self.frozen.if_hz, frequency)
        power = self.group_power(frozen_only=frozen_only)
        return sum(power[number, index] for number, group in enumerate(self.groups) if decks.role(group) in roles)


def conversion(frozen, phases, weights):
    """Quad output current at IF per volt of source EMF at RF (A/V)."""
    return abs(noise.coefficient(frozen.rf, phases, weights, 1))


def gain_db(mixer, frequency=IF_HZ):
    index = _index(mixer.frozen.if_hz, frequency)
    return 20 * math.log10(abs(mixer.frozen.transimpedance[index]) * conversion(mixer.frozen, mixer.phases, mixer.weights))


def output_density(mixer, output_side, white=False, rf_kelvin=noise.T0):
    """Whole (or white) IF output density (V^2/Hz) on the IF grid."""
    total, white_part = output_side
    current = mixer.group_power(white).sum(axis=0) + mixer.source_power(rf_kelvin)
    return np.abs(mixer.frozen.transimpedance) ** 2 * current + (white_part if white else total)


def nf_dsb_curve(mixer, output_side, rf_kelvin=noise.T0):
    """DSB NF (dB) on the IF grid: output density over twice the squared gain times 4 k T0 R."""
    gain = np.abs(mixer.frozen.transimpedance) * conversion(mixer.frozen, mixer.phases, mixer.weights)
    source = 2 * gain ** 2 * noise.resistor_density(SOURCE_OHM, noise.T0)
    return 10 * np.log10(output_density(mixer, output_side, rf_kelvin=rf_kelvin) / source)


def nf_dsb_db(mixer, output_side, frequency=IF_HZ, rf_kelvin=noise.T0):
    return float(nf_dsb_curve(mixer, output_side, rf_kelvin)[_index(mixer.frozen.if_hz, frequency)])


def flicker_corner(frequencies, total, white):
    """IF frequency (Hz) where the whole density is CORNER_RATIO times the white, and a note.

    The crossing is interpolated in log frequency. Where the ratio stays under CORNER_RATIO
    over the grid the grid's lower end is returned, and where it stays over, the upper end,
    each with a note that says so.
    """
    if np.any(~(np.asarray(white) > 0)) or np.any(~np.isfinite(total)):
        raise measure.MeasurementError("the white floor is not positive on the whole grid")
    ratio = np.asarray(total) / np.asarray(white)
    above = ratio >= CORNER_RATIO
    if not above.any():
        return frequencies[0], f"the density stays under {CORNER_RATIO:g} times the white floor down to {frequencies[0]:g} Hz"
    if above.all():
        return frequencies[-1], f"the density stays over {CORNER_RATIO:g} times the white floor up to {frequencies[-1]:g} Hz"
    last = int(np.nonzero(above)[0].max())
    if last == len(ratio) - 1:
        return frequencies[-1], f"the density is over {CORNER_RATIO:g} times the white floor at {frequencies[-1]:g} Hz"
    low, high = np.log10(frequencies[last]), np.log10(frequencies[last + 1])
    fraction = (ratio[last] - CORNER_RATIO) / (ratio[last] - ratio[last + 1])
    return 10 ** (low + fraction * (high - low)), None


def switch_noise_cut_db(mixer, reference, frozen_only=False):
    """The reference's quad share at 100 kHz over this mixer's quad and bleeder share, in dB."""
    ours = mixer.quad_share(("switch", "bleeder"), SWITCH_NOISE_HZ, frozen_only)
    theirs = reference.quad_share(("switch",), SWITCH_NOISE_HZ, frozen_only)
    if ours <= 0 or theirs <= 0:
        raise measure.MeasurementError("a quad share at 100 kHz is not positive")
    return 10 * math.log10(theirs / ours)


def printed_cut(cut_db, margin, reference_margin, amplitude_db):
    """The cut when it may be printed, else None, and the reason when it is withheld.

    The reference's transconductor in triode, or a quad-gate LO amplitude unlike this mixer's,
    inflates the reference's transfer, so the cut is then an upper bound. A bound under CUT_DB
    is an unmet figure and is printed. A bound at or over it would read as a pass, so it is
    withheld unless both transconductors keep MARGIN (V) and the amplitudes agree within
    AMPLITUDE_DB.
    """
    if not math.isfinite(cut_db):
        raise measure.MeasurementError(f"a cut of {cut_db} dB")
    if cut_db < CUT_DB:
        return cut_db, None
    if abs(amplitude_db) > AMPLITUDE_DB:
        return None, f"quad-gate LO amplitudes differ by {amplitude_db:.3f} dB, so {cut_db:.2f} dB is an upper bound"
    if min(margin, reference_margin) < MARGIN:
        return None, (f"a transconductor falls under Vdsat + 50 mV ({1e3 * margin:.0f} mV here, "
                      f"{1e3 * reference_margin:.0f} mV in the reference), so {cut_db:.2f} dB is an upper bound")
    return cut_db, None


def step_cut_db(reference_transfer, transfer):
    """How far this mixer's switch step transfer lies under the reference's, in dB."""
    if reference_transfer == 0 or transfer == 0:
        raise measure.MeasurementError("a step moved the quad current by exactly zero")
    return 20 * math.log10(abs(reference_transfer) / abs(transfer))


def step_ratio(transfer, switch_transfer):
    """Size of a step transfer against the switch's."""
    if switch_transfer == 0:
        raise measure.MeasurementError("the switch step moved the quad current by exactly zero")
    return abs(transfer / switch_transfer)


def if_amplitude(frozen, phases, weights, gate_amplitude, points=64):
    """IF current amplitude (A) for an RF gate sine of gate_amplitude (V peak, differential).

    Each phase's DC sweep of the quad current against the differential gate offset (twice the
    offset a side) is read at a cos(phi), and the RF term over phi is commuted by the first
    Fourier coefficient over the LO phases.
    """
    offsets = 2 * frozen.sweep_offset
    if gate_amplitude > offsets[-1]:
        raise measure.MeasurementError(f"a gate amplitude of {gate_amplitude:.3g} V is beyond the DC sweep")
    angle = 2 * math.pi * np.arange(points) / points
    term = np.array([np.mean(np.interp(gate_amplitude * np.cos(angle), offsets, row) * np.exp(-1j * angle))
                     for row in frozen.sweep])
    return 2 * abs(noise.coefficient(term, phases, weights, 1))


def gate_ratio(frozen, phases, weights):
    """Differential RF gate amplitude per volt of source EMF, the mean over the phases."""
    return float(np.sum(weights * np.abs(frozen.gate)) / np.sum(weights))


def compression_db(mixer, small=SMALL_DBM, large=LARGE_DBM):
    ratio = gate_ratio(mixer.frozen, mixer.phases, mixer.weights)
    gains = []
    for dbm in (small, large):
        gate = ratio * measure.open_circuit_peak(dbm)
        gains.append(if_amplitude(mixer.frozen, mixer.phases, mixer.weights, gate) / gate)
    return 20 * math.log10(gains[0] / gains[1])


def amplitudes_agree_db(amplitude, reference_amplitude):
    return 20 * math.log10(amplitude / reference_amplitude)


def offset_sigma(sensitivities, sigmas):
    """Root sum of squares of sensitivity times threshold sigma."""
    return math.sqrt(sum((sensitivity * sigma) ** 2 for sensitivity, sigma in zip(sensitivities, sigmas)))


def _index(frequencies, frequency):
    index = int(np.argmin(np.abs(np.asarray(frequencies) - frequency)))
    if not math.isclose(frequencies[index], frequency, rel_tol=1e-6):
        raise measure.MeasurementError(f"{frequency:g} Hz is not on the IF grid")
    return index


def residual(phases_grid, crossing_phases, quad_current, reference_current, span=0.3):
    """Quad current over the commutation windows, this mixer's over the reference's (both folded).

    The windows are the phases within span of each crossing; the reference's quad carries the
    whole transconductor current there, so the ratio is the share that the bleeder leaves.
    """
    near = np.zeros(phases_grid.size, dtype=bool)
    for crossing in crossing_phases:
        near |= np.abs(np.angle(np.exp(1j * (phases_grid - crossing)))) <= span
    if not near.any():
        raise measure.MeasurementError("no phase lies in a commutation window")
    return float(np.mean(quad_current[near]) / np.mean(reference_current[near]))
