import math
import re

import numpy as np

from .wrdata import DataError, column

BOLTZMANN = 1.380649e-23
T0 = 290.0


# WAVEFORMS
def _window(t, start, stop):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise DataError("time axis has fewer than two points")
    if np.any(np.diff(t) < 0):
        raise DataError("time axis is not in order")
    if not (stop > start):
        raise DataError(f"window {start}..{stop} is empty")
    if start < t[0] or stop > t[-1]:
        raise DataError(f"window {start}..{stop} lies outside the run {t[0]}..{t[-1]}")
    return t


def fit_tones(t, y, frequencies, start, stop):
    """Amplitude of each component at frequencies, by one least squares over start..stop.

    On the simulator's own time points with trapezoid weights, so that LO ripple
    averages out as in an integral instead of folding onto a grid. The tones are
    fitted together, so a strong one does not leak into a weak one's amplitude."""
    t = _window(t, start, stop)
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise DataError(f"{y.size} values for {t.size} time points")
    frequencies = [float(value) for value in frequencies]
    if not frequencies or any(not value > 0 for value in frequencies):
        raise DataError(f"frequencies {frequencies} must be positive")
    if len(set(frequencies)) != len(frequencies):
        raise DataError(f"frequencies {frequencies} repeat")
    inside = (t > start) & (t < stop)
    time = np.concatenate([[start], t[inside], [stop]])
    samples = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    if not np.all(np.isfinite(samples)):
        raise DataError(f"a value in {start}..{stop} is not finite")
    steps = np.diff(time)
    weights = np.concatenate([steps, [0.0]]) / 2 + np.concatenate([[0.0], steps]) / 2
    columns = []
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns + [np.ones_like(time)])
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    if rank < basis.shape[1]:
        raise DataError(f"window {start}..{stop} holds too few time points to fit {len(frequencies)} tones")
    return [math.hypot(solution[2 * index], solution[2 * index + 1]) for index in range(len(frequencies))]


def fit_sine(t, y, frequency, start, stop):
    """Amplitude of the component at frequency, by least squares over start..stop."""
    return fit_tones(t, y, [frequency], start, stop)[0]


def intercept(amplitude, fundamental, product):
    """Third-order intercept from one two-tone run, in the input's unit.

    amplitude: input amplitude a tone; fundamental and product: output amplitudes
    of the two tones and of the two third-order products. The weaker tone and
    the stronger product are taken, so the intercept is the lower of the two sides'."""
    values = [float(value) for value in (amplitude, *fundamental, *product)]
    if len(fundamental) != 2 or len(product) != 2:
        raise DataError("needs two tones and two products")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DataError(f"two-tone amplitudes {values} must be positive numbers")
    return amplitude * math.sqrt(min(fundamental) / max(product))


def cycle_average(t, y, period, start, stop):
    """Mean of y over each whole period from start; returns cycle ends and means."""
    t = _window(t, start, stop)
    cycles = int(math.floor((stop - start) / period + 1e-9))
    if cycles < 1:
        raise DataError(f"window {start}..{stop} holds no whole period of {period}")
    y = np.asarray(y, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])
    edges = start + period * np.arange(cycles + 1)
    at_edges = np.interp(edges, t, integral)
    return edges[1:], np.diff(at_edges) / period


def crossing(t, v, level, rising=True, after=None):
    """First time v crosses level in the given sense, at or after 'after'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    first = 0 if after is None else int(np.searchsorted(t, after))
    below = v < level
    for index in range(max(first, 1), len(t)):
        if rising and below[index - 1] and not below[index]:
            break
        if not rising and not below[index - 1] and below[index]:
            break
    else:
        raise DataError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    share = (level - v[index - 1]) / (v[index] - v[index - 1])
    return t[index - 1] + share * (t[index] - t[index - 1])


def settling_time(t, y, period, edge, final_start, final_stop, tolerance):
    """Time from edge until the period average of y stays within tolerance of its final value.

    The final value is the mean over final_start..final_stop."""
    ends, means = cycle_average(t, y, period, edge, final_stop)
    final = np.mean(cycle_average(t, y, period, final_start, final_stop)[1])
    outside = np.nonzero(np.abs(means - final) > tolerance(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if ends[last] > final_start:
        raise DataError("not settled before the final window")
    return ends[last] - edge


def wakeup_time(t, supply, common_mode, edge, period, final_start, final_stop,
                current_share=0.02, common_mode_volts=5e-3):
    """Later of the supply-current and IF common-mode settling times after edge."""
    current = settling_time(t, supply, period, edge, final_start, final_stop,
                            lambda final: current_share * abs(final))
    common = settling_time(t, common_mode, period, edge, final_start, final_stop,
                           lambda final: common_mode_volts)
    return max(current, common)


# SMALL SIGNAL
def noise_figure_db(input_noise, source_ohms, temp_c):
    """NF from the input-referred noise density (V/rtHz at the source EMF).

    The source's own noise at the run's temperature is replaced by its noise at 290 K."""
    input_noise = float(abs(input_noise))
    kelvin = temp_c + 273.15
    if not (math.isfinite(input_noise) and input_noise > 0):
        raise DataError(f"input noise {input_noise} is not a positive number")
    if kelvin <= 0:
        raise DataError(f"temperature {temp_c} C is below absolute zero")
    source_here = 4 * BOLTZMANN * kelvin * source_ohms
    source_t0 = 4 * BOLTZMANN * T0 * source_ohms
    factor = (input_noise**2 - source_here + source_t0) / source_t0
    if factor < 1:
        raise DataError(f"noise factor {factor:.4f} is below 1: less noise than the source")
    return 10 * math.log10(factor)


def s11_db(port_voltage, emf=1.0):
    """S11 from the port voltage of a source of EMF emf behind its reference resistance."""
    reflection = 2 * complex(port_voltage) / emf - 1
    if not math.isfinite(abs(reflection)):
        raise DataError("port voltage is not finite")
    if abs(reflection) == 0:
        return -math.inf
    return 20 * math.log10(abs(reflection))


def _loop(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop_gain):
        raise DataError("loop gain needs at least two points, one per frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError("frequencies must be positive and rising")
    return frequency, loop_gain


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of loop gain T, closed loop A / (1 + T), at its first unity crossing."""
    frequency, loop_gain = _loop(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise DataError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above 1")
    if abs(phase[0]) > 45:
        raise DataError(f"loop gain phase {phase[0]:.1f} deg at low frequency: not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise DataError("loop gain never falls to 1")
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (0 - np.log10(magnitude[index - 1])) / (np.log10(magnitude[index]) - np.log10(magnitude[index - 1]))
    at_crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + at_crossing, 10 ** (low + share * (high - low))


def noise_shares(table, groups, source="onoise_rsource"):
    """Shares of the output noise power of device groups, and of the rest but the source.

    table holds a noise run's vectors: onoise_spectrum and each device's own
    output noise (onoise.m.PATH.MODEL for a MOSFET, onoise_r.PATH.rbody and
    .rhead for a resistor), all in V/sqrt(Hz)."""
    total = float(np.real(column(table, "onoise_spectrum")[0])) ** 2
    if not (math.isfinite(total) and total > 0):
        raise DataError(f"output noise {total} is not a positive number")
    devices = {}
    for name, values in table.items():
        mos = re.fullmatch(r"onoise\.m\.(.*)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"onoise_r\.(.*)\.(rbody|rhead)", name)
        if mos or resistor:
            path = (mos or resistor).group(1) + "."
            devices[path] = devices.get(path, 0.0) + float(np.real(values[0])) ** 2
    if not devices:
        raise DataError("no device noise in the run (noise ... 1, then wrdata of the noise plot)")
    shares = {}
    for group, prefixes in groups.items():
        found = [path for path in devices if any(prefix in path for prefix in prefixes)]
        if not found:
            raise DataError(f"no device of {group} ({', '.join(prefixes)}) in the noise run")
        shares[group] = sum(devices[path] for path in found) / total
    grouped = sum(shares.values())
    shares["rest"] = 1 - grouped - float(np.real(column(table, source)[0])) ** 2 / total
    return shares


def modulus_margin(frequency, loop_gain):
    """Least distance of loop gain T from -1 over the sweep, min |1 + T|.

    Defined whether or not |T| crosses 1; a phase margin of 60 degrees at the
    crossover is a distance of 1 there."""
    frequency, loop_gain = _loop(frequency, loop_gain)
    if not np.all(np.isfinite(loop_gain)):
        raise DataError("loop gain is not finite")
    if np.real(loop_gain[0]) <= 0:
        raise DataError(f"loop gain {loop_gain[0]:.3g} at low frequency: not negative feedback")
    return float(np.min(np.abs(1 + loop_gain)))


# TRIM
def best_code(codes, nf_db):
    """Code with the lowest NF; a tie goes to the code nearest mid-range."""
    if len(codes) == 0 or len(codes) != len(nf_db):
        raise DataError("need one NF for each code")
    if len(set(codes)) != len(codes):
        raise DataError("a code is repeated")
    for value in nf_db:
        if not math.isfinite(value):
            raise DataError(f"NF {value} is not finite")
    order = sorted(range(len(codes)), key=lambda k: (nf_db[k], abs(codes[k] - 15.5)))
    return codes[order[0]], nf_db[order[0]]
