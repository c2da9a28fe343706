"""Measurements on ngspice transients: coherent Fourier terms, window means, settling."""
import math
import pathlib
import sys

import numpy as np

SOURCE_OHM = 100.0  # differential source, the reference of every dBm figure
SETTLED = 0.01      # supply current of the last window against the window before
STOP_TOLERANCE = 1e-6


class MeasurementError(ValueError):
    """The input cannot be read: a missing or garbled file, a window outside the run."""


class NoFigure(MeasurementError):
    """The run was read but does not earn a figure: it stopped early, or did not settle."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one value column a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two points")
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected for {names}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has a time column that does not rise")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def open_circuit_peak(dbm, resistance=SOURCE_OHM):
    """Peak open-circuit voltage of a source with this available power."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * resistance * watts)


def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + STOP_TOLERANCE):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, min(stop, time[-1])])
    return grid


def window_mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own steps."""
    grid = _window(time, start, stop)
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (grid[-1] - grid[0]))


def fourier_term(time, values, frequency, start, stop):
    """Complex amplitude of the term at frequency over a coherent window (peak volts, sine phase)."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasurementError(f"window holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
    grid = _window(time, start, stop)
    samples = np.interp(grid, time, values)
    # fine resampling keeps the trapezoid exact enough for sharp LO residue
    fine = np.linspace(grid[0], grid[-1], max(len(grid) * 2, int(periods * 64) + 1))
    samples = np.interp(fine, grid, samples)
    kernel = np.exp(-2j * np.pi * frequency * fine)
    return complex(2 * np.trapezoid(samples * kernel, fine) / (fine[-1] - fine[0]))


def reached_stop(time, stop):
    return time[-1] >= stop * (1 - STOP_TOLERANCE)


def settled(time, current, window):
    """The mean of the last window equals that of the window before within 1%."""
    stop = time[-1]
    last = window_mean(time, current, stop - window, stop)
    before = window_mean(time, current, stop - 2 * window, stop - window)
    if last == 0:
        return before == 0
    return abs(before / last - 1) <= SETTLED


def check_run(time, current, stop, window):
    """Raise unless the run reached its stop time and its supply current settled."""
    if not reached_stop(time, stop):
        raise NoFigure(f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s")
    if not settled(time, current, window):
        raise NoFigure("supply current of the last window differs from the window before by more than 1%")


def gain_db(output_peak, source_peak):
    if output_peak <= 0 or source_peak <= 0:
        raise MeasurementError("gain of a zero amplitude")
    return 20 * math.log10(output_peak / source_peak)


def settle_time(time, supply, current, vdd, window, tolerance=0.02):
    """From the supply at 95% until the supply current stays within tolerance of its final value."""
    above = np.nonzero(supply >= 0.95 * vdd)[0]
    if len(above) == 0:
        raise MeasurementError("the supply never reaches 95% of its final value")
    return settle_after(time, current, time[above[0]], window, tolerance)


def settle_after(time, current, start, window, tolerance=0.02):
    """From start until the supply current stays within tolerance of its final value."""
    final = window_mean(time, current, time[-1] - window, time[-1])
    if final <= 0:
        raise MeasurementError("final supply current is not positive")
    outside = np.nonzero((time >= start) & (np.abs(current - final) > tolerance * final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise NoFigure("the supply current is still moving at the end of the run")
    return float(time[last + 1] - start)


def line_dbm(peak, resistance=SOURCE_OHM):
    """Power (dBm) that a sine of this peak voltage delivers into resistance."""
    if peak <= 0:
        raise MeasurementError("power of a zero amplitude")
    return 10 * math.log10(peak ** 2 / (2 * resistance) / 1e-3)


def whole_periods(window, frequency):
    """The number of periods of frequency in window; raise unless it is a whole number."""
    periods = window * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasurementError(f"window of {window:.6g} s holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
    return round(periods)


# LO-ONLY FIGURES
# One LO-only session (RF source at rest) gives the receiver's figures of the mixer: the LO
# leaking out of the RF pins, the IF offset without mismatch and the LO residue at the IF.
LO_ONLY_COLUMNS = ["rf_diff", "if_diff", "supply_current"]


def lo_only_figures(path, lo_hz, stop, window):
    """lo_leakage_rf_dbm (into the source's 100 ohm), offset_drawn_mv, if_lo_line and if_2lo_line (uV peak).

    Every figure is read over the window of whole LO periods that ends at stop, once the run
    reached stop with its supply current settled over that window against the one before.
    """
    whole_periods(window, lo_hz)
    waves = read_wrdata(path, LO_ONLY_COLUMNS)
    time = waves["time"]
    check_run(time, waves["supply_current"], stop, window)
    start = stop - window
    leakage = abs(fourier_term(time, waves["rf_diff"], lo_hz, start, stop))
    return {
        "lo_leakage_rf_dbm": line_dbm(leakage),
        "offset_drawn_mv": 1e3 * window_mean(time, waves["if_diff"], start, stop),
        "if_lo_line": 1e6 * abs(fourier_term(time, waves["if_diff"], lo_hz, start, stop)),
        "if_2lo_line": 1e6 * abs(fourier_term(time, waves["if_diff"], 2 * lo_hz, start, stop)),
    }


def rising_crossing(time, values, level):
    """First time that values rise through level, interpolated between samples."""
    below = values < level
    rising = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(rising) == 0:
        raise MeasurementError(f"the signal never rises through {level:.4g}")
    index = rising[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def falling_crossing(time, values, level):
    """First time that values fall through level, interpolated between samples."""
    try:
        return rising_crossing(time, -np.asarray(values), -level)
    except MeasurementError:
        raise MeasurementError(f"the signal never falls through {level:.4g}") from None


def settled_mean(time, current, stop, window, floor):
    """Mean of the last window, when it equals the window before within 1% or within floor."""
    if not reached_stop(time, stop):
        raise NoFigure(f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s")
    last = window_mean(time, current, stop - window, stop)
    before = window_mean(time, current, stop - 2 * window, stop - window)
    if abs(last - before) > max(SETTLED * abs(last), floor):
        raise NoFigure(f"mean current {last:.4g} A of the last window differs from {before:.4g} A of the window before")
    return last


def overstress(time, voltages, devices, start, stop):
    """Largest voltage between two terminals of one device over [start, stop], with where it is.

    voltages maps node names to waveforms on time; node 0 is ground. devices holds
    (path, nodes) pairs. Returns (volts, path, node, node).
    """
    inside = (time >= start) & (time <= stop * (1 + STOP_TOLERANCE))
    if start < time[0] or not reached_stop(time, stop) or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    worst = None
    for path, nodes in devices:
        terminals = sorted(set(nodes))
        for first_index, first in enumerate(terminals):
            for second in terminals[first_index + 1:]:
                difference = _node_wave(voltages, first, time)[inside] - _node_wave(voltages, second, time)[inside]
                largest = float(np.max(np.abs(difference)))
                if worst is None or largest > worst[0]:
                    worst = (largest, path, first, second)
    if worst is None:
        raise MeasurementError("no device with two distinct nodes")
    return worst


def _node_wave(voltages, node, time):
    if node == "0":
        return np.zeros_like(time)
    if node not in voltages:
        raise MeasurementError(f"no waveform for node {node}")
    return voltages[node]


def report(bench, figures, errors=(), decimals=None):
    """Print 'name = value' for each figure, or say why there is none; return the exit code.

    A run that did not earn its figures is a miss, not a crash: nothing is printed, the row
    fails, and the exit code is 0. An input that cannot be read is an error (exit 1).
    Figures are printed with four decimals, or with those that decimals gives for their name,
    so that a figure a few uV over its limit is not rounded onto it.
    """
    decimals = decimals or {}
    try:
        values = figures()
    except NoFigure as error:
        print(f"{bench}: no figure: {error}", file=sys.stderr)
        return 0
    except (MeasurementError, *errors) as error:
        print(f"{bench}: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{decimals.get(name, 4)}f}")
    return 0
