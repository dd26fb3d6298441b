"""Power staircases for transients, fundamentals from their waveforms, and limiter fits."""

import math

import numpy as np

from blocks import F0, ModelError

DWELL_CYCLES = 40
READ_CYCLES = 20
STEP = 20e-12


def staircase(name, amplitudes, dwell_cycles=DWELL_CYCLES):
    """A PWL source named name whose value steps through amplitudes, one dwell each."""
    dwell = dwell_cycles / F0
    points = []
    for index, amplitude in enumerate(amplitudes):
        start = index * dwell + (1e-12 if index else 0.0)
        points += [f"{start:.6e} {amplitude:.6e}", f"{(index + 1) * dwell:.6e} {amplitude:.6e}"]
    return f"{name} {name} 0 pwl(" + " ".join(points) + ")"


def emf(dbm):
    """EMF amplitude of a 50 ohm source with available power dbm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def transient_control(vectors, steps, data_file, dwell_cycles=DWELL_CYCLES):
    stop = steps * dwell_cycles / F0
    return [
        f"save {' '.join(vectors)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP * 2.5:.3e}",
        f"linearize {' '.join(vectors)}",
        f"wrdata {data_file} {' '.join(vectors)}",
    ]


def read_waveforms(path, count):
    """Time and count waveforms from an ngspice wrdata file; a short or garbled file fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"unreadable waveform file {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 100:
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{path}: time does not rise")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def fundamental(time, values, start, stop, frequency=F0):
    """Complex amplitude of the tone at frequency over [start, stop)."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 20:
        raise ModelError(f"too few samples between {start} and {stop} s")
    t = time[window]
    v = values[window] - np.mean(values[window])
    phase = 2 * math.pi * frequency * t
    return 2 * complex(np.mean(v * np.cos(phase)), np.mean(v * np.sin(phase)))


def step_amplitudes(time, values, steps, dwell_cycles=DWELL_CYCLES, read_cycles=READ_CYCLES):
    """Fundamental amplitude over the last read_cycles of every step."""
    if time[-1] < steps * dwell_cycles / F0 * 0.999:
        raise ModelError(f"waveform ends at {time[-1]:.3e} s, before its {steps} steps")
    result = []
    for step in range(steps):
        stop = (step + 1) * dwell_cycles / F0
        result.append(abs(fundamental(time, values, stop - read_cycles / F0, stop)))
    return np.array(result)


def compression_point(levels, gains_db, drop_db=1.0):
    """First level at which the gain has fallen drop_db under the first step's, interpolated in dB.

    Returns None when the gain never falls that far. Levels must rise.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.size != gains.size or levels.size < 2:
        raise ModelError("compression needs at least two levels, each with a gain")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("compression levels must rise")
    small = gains[0]
    for k in range(1, levels.size):
        if gains[k] < small - drop_db:
            before = small - gains[k - 1]
            after = small - gains[k]
            return float(levels[k - 1] + (drop_db - before) / (after - before) * (levels[k] - levels[k - 1]))
    return None


# Limiter of the model: y = u (1 + e r / (1 + r)) / (1 + r^m)^(1 / 2m), with r = (u / L)^2.
# L is the level it clips at, m the knee's sharpness (m = 1 is close to tanh, 5 nearly a
# hard clip) and e the gain change below the knee, positive for expansion. The e term fades
# above the knee, so y stays bounded.
def limiter(u, level, expansion, knee):
    r = (u / level) ** 2
    return u * (1 + expansion * r / (1 + r)) / (1 + r ** knee) ** (0.5 / knee)


def describing_gain(amplitude, level, expansion, knee, points=256):
    """Fundamental of the limiter's output over its input amplitude, for a sine input."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    u = np.outer(np.atleast_1d(amplitude), np.sin(theta))
    first = 2 * np.mean(limiter(u, level, expansion, knee) * np.sin(theta), axis=1)
    return first / np.atleast_1d(amplitude)


def limiter_values(x):
    level, knee = (min(max(value, -50.0), 50.0) for value in (x[0], x[2]))
    return math.exp(level), 0.9 * math.tanh(x[1]), 0.5 + 4.5 / (1 + math.exp(-knee))


def fit_limiter(amplitude, compression_db, steps=60):
    """Level, expansion and knee of a limiter from its input amplitudes and measured gain change
    (dB). The level starts at the largest amplitude, the expansion at zero and the knee at 2."""
    from fit import least_squares

    amplitude = np.asarray(amplitude, dtype=float)
    measured = np.asarray(compression_db, dtype=float)
    if amplitude.size < 4 or amplitude.size != measured.size or np.any(amplitude <= 0):
        raise ModelError("a limiter fit needs four or more positive amplitudes, each with a gain")

    # The region up to 2.5 dB of compression counts most, since it sets the 1 dB point.
    weight = np.where(measured > -2.5, 1.0, 0.3)

    def residual(x):
        return weight * (20 * np.log10(describing_gain(amplitude, *limiter_values(x))) - measured)

    # three starts, soft to hard knee, and the best of them
    best = None
    for knee in (0.7, 1.5, 4.0):
        start = np.array([math.log(amplitude.max()), 0.0, -math.log(4.5 / (knee - 0.5) - 1)])
        x, cost = least_squares(residual, start, steps)
        if best is None or cost < best[1]:
            best = (x, cost)
    return (*limiter_values(best[0]), best[1])
