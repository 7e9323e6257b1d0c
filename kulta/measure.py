"""Figures that a deck cannot print directly."""

import math

import numpy as np


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def crossings(time, value, level=0.0):
    """Return (time, +1 rising / -1 falling) for each crossing of level."""
    time, value = _arrays(time, value)
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(at), 1 if v1 > v0 else -1))
    return found


def pulse_check(time, value, start, window=(1e-9, 15e-9), min_width=1.5e-9, min_swing=0.4):
    """Judge one timed pulse of OUTP - OUTN against the pulse test's rules.

    Returns (ok, reason, delay) where delay is the rising crossing's time
    after the echo's start (None when there is no single rising crossing).
    """
    time, value = _arrays(time, value)
    edges = crossings(time, value)
    rising = [at for at, sense in edges if sense > 0]
    falling = [at for at, sense in edges if sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        return False, f"{len(rising)} rising and {len(falling)} falling crossings", None
    delay = rising[0] - start
    if not window[0] <= delay <= window[1]:
        return False, f"rising crossing {delay * 1e9:.2f} ns after the echo", delay
    width = falling[0] - rising[0]
    if width < min_width:
        return False, f"width {width * 1e9:.2f} ns", delay
    swing = float(value.max() - value.min())
    if swing < min_swing:
        return False, f"swing {swing:.3f} V", delay
    return True, f"delay {delay * 1e9:.3f} ns, width {width * 1e9:.2f} ns, swing {swing:.2f} V", delay


def pulse_shape(time, value, start):
    """Delay, width and swing of the first timed pulse of OUTP - OUTN.

    Delay is the first rising crossing after the echo's start, width the time
    to the next falling crossing, swing the peak-to-peak of the record. A
    figure that the record does not hold is None.
    """
    time, value = _arrays(time, value)
    edges = crossings(time, value)
    rising = [at for at, sense in edges if sense > 0 and at >= start]
    delay = rising[0] - start if rising else None
    falling = [at for at, sense in edges if sense < 0 and rising and at > rising[0]]
    width = falling[0] - rising[0] if falling else None
    return {"delay": delay, "width": width, "swing": float(value.max() - value.min())}


def first_rising(time, value, after):
    """Time of the first rising zero crossing at or after a given time."""
    for at, sense in crossings(time, value):
        if sense > 0 and at >= after:
            return at
    raise ValueError(f"no rising crossing after {after:g} s")


def first_falling(time, value, after):
    """Time of the first falling zero crossing at or after a given time."""
    for at, sense in crossings(time, value):
        if sense < 0 and at >= after:
            return at
    raise ValueError(f"no falling crossing after {after:g} s")


def half_spread(values):
    """Half the spread (max - min) / 2 of a set of figures."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to spread")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return (max(values) - min(values)) / 2


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections.

    Each run is (v_x, i_probe) as complex arrays: the probe node voltage and
    the probe source's current, with the voltage injection on in the first
    and the current injection on in the second.
    """
    vx1, ix1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    vx2, ix2 = (np.asarray(part, dtype=complex) for part in current_run)
    if not vx1.shape == ix1.shape == vx2.shape == ix2.shape:
        raise ValueError("the two runs differ in length")
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over the loop gain's falling unity crossings.

    Returns (margin, frequency of that crossing). A loop whose gain never
    exceeds unity has no crossing, and that is an error here.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be arrays of one length")
    magnitude = np.abs(gain)
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise ValueError("loop gain never falls through unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[np.argmax(magnitude)] / 360.0)
    worst = None
    for lo in falling:
        hi = lo + 1
        weight = math.log(magnitude[lo]) / (math.log(magnitude[lo]) - math.log(magnitude[hi]))
        at_unity = phase[lo] + weight * (phase[hi] - phase[lo])
        unity = math.exp(math.log(frequency[lo]) + weight * (math.log(frequency[hi]) - math.log(frequency[lo])))
        margin = 180.0 + at_unity
        if worst is None or margin < worst[0]:
            worst = (margin, unity)
    return worst


def rms_mean(density):
    """Root of the mean square of a noise density over its grid."""
    density = np.asarray(density, dtype=float)
    if density.size == 0:
        raise ValueError("no noise points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density holds a negative or non-finite value")
    return float(np.sqrt(np.mean(density ** 2)))


def integrated_rms(frequency, density):
    """RMS value of a noise density (per root hertz) integrated over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be arrays of one length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def settle_time(time, value, start, tolerance=0.01):
    """Time after start from which value stays within tolerance of its last sample."""
    time, value = _arrays(time, value)
    final = value[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band is undefined")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the waveform never settles inside the band")
    return max(0.0, float(time[last + 1]) - start)
