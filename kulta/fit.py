"""Fits of the channel model's blocks to transistor waveforms."""

import math

import numpy as np

from kulta import measure

# Step of the fitting simulations, well under every fitted time constant
STEP = 1e-12


def resample(time, value, step=STEP):
    """Put a waveform on a uniform grid from its first to its last time."""
    time, value = measure._arrays(time, value)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def baseline(time, value, before):
    """Mean of a waveform before a given time."""
    time, value = measure._arrays(time, value)
    chosen = time < before
    if not chosen.any():
        raise ValueError(f"no samples before {before:g} s")
    return float(np.mean(value[chosen]))


def lowpass(value, tau, step=STEP, block=64):
    """One pole, tau dy/dt + y = x, by the trapezoidal rule from rest at x[0].

    The recursion is solved in blocks of 64 samples at once, with only the
    state at each block's end carried in a loop. tau may be complex, for one
    of a pair of poles.
    """
    value = np.asarray(value)
    if value.ndim != 1 or value.size == 0:
        raise ValueError("lowpass needs a 1-D waveform")
    if not (tau.real if isinstance(tau, complex) else tau) > 0:
        raise ValueError("time constant must have a positive real part")
    a = step / (2 * tau)
    ratio = (1 - a) / (1 + a)
    drive = np.zeros(value.size, dtype=complex if isinstance(tau, complex) else float)
    drive[1:] = a / (1 + a) * (value[1:] + value[:-1])
    # start at rest: the first sample holds its input
    drive[0] = (1 - ratio) * value[0]
    count = -(-value.size // block)
    padded = np.zeros(count * block, dtype=drive.dtype)
    padded[:value.size] = drive
    blocks = padded.reshape(count, block)
    powers = ratio ** np.arange(block)
    # zero-state response inside each block
    zero_state = np.cumsum(blocks / powers, axis=1) * powers
    decay = ratio * powers
    states = np.empty(count, dtype=drive.dtype)
    state = value[0]
    for index in range(count):
        states[index] = state
        state = decay[-1] * state + zero_state[index, -1]
    return (decay[None, :] * states[:, None] + zero_state).reshape(-1)[:value.size]


def highpass(value, tau, step=STEP):
    """CR high-pass, tau dy/dt + y = tau dx/dt, from rest."""
    value = np.asarray(value, dtype=float)
    return value - value[0] - lowpass(value - value[0], tau, step)


def two_pole(value, frequency, quality, step=STEP):
    """Two poles of natural frequency f and quality q, unity gain at DC, from rest.

    Solved as two one-pole sections, complex when q is above 1/2. The
    trapezoidal rule of a cascade equals that of the whole.
    """
    value = np.asarray(value, dtype=float)
    w0 = 2 * math.pi * frequency
    root = complex(1 / (4 * quality ** 2) - 1) ** 0.5
    first = -1 / (w0 * (-1 / (2 * quality) + root))
    second = -1 / (w0 * (-1 / (2 * quality) - root))
    out = lowpass(lowpass(value, complex(first), step), complex(second), step)
    return out.real


def shift(value, delay, step=STEP):
    """Delay a uniformly sampled waveform by interpolation, holding its first value."""
    value = np.asarray(value, dtype=float)
    index = np.arange(value.size)
    return np.interp(index - delay / step, index, value, left=value[0])


def nelder_mead(cost, start, scale, iterations=400, tolerance=1e-10):
    """Minimise cost over a vector by the Nelder-Mead simplex."""
    start = np.asarray(start, dtype=float)
    count = start.size
    simplex = [start]
    for axis in range(count):
        point = start.copy()
        point[axis] += scale[axis]
        simplex.append(point)
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, value
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                best = simplex[0]
                simplex = [best] + [best + 0.5 * (point - best) for point in simplex[1:]]
                values = [values[0]] + [cost(point) for point in simplex[1:]]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def scale_fit(model, target):
    """Least-squares gain k of target = k model, and the rms residual."""
    model = np.asarray(model, dtype=float)
    target = np.asarray(target, dtype=float)
    power = float(np.dot(model, model))
    if power == 0:
        raise ValueError("model waveform is zero")
    gain = float(np.dot(model, target)) / power
    return gain, float(np.sqrt(np.mean((target - gain * model) ** 2)))


def input_resistance(current, voltage, capacitance, step=STEP):
    """Resistance r of v = r (i - C dv/dt): the current that the pin capacitance leaves to the quad."""
    voltage = np.asarray(voltage, dtype=float)
    into = np.asarray(current, dtype=float) - capacitance * np.gradient(voltage, step)
    resistance, _ = scale_fit(into, voltage)
    if not resistance > 0:
        raise ValueError(f"input resistance {resistance:g} is not positive")
    return resistance


def front_end(runs, frequency=200e6, quality=0.7):
    """Fit the TIA's two poles, common to every code, and each run's gain,
    cubic term and delay: output = H(k (i + c i^3)) delayed.

    runs: list of (quad current, TIA output) on the fitting grid, from rest.
    Returns (frequency, quality, [(gain, cubic, delay)]).
    """
    def solve(columns, target):
        # Scale each column to unit norm, because i^3 is some 1e-10 of i
        basis = np.stack(columns, axis=1)
        norms = np.linalg.norm(basis, axis=0)
        norms[norms == 0] = 1.0
        solution, *_ = np.linalg.lstsq(basis / norms, target, rcond=None)
        return solution / norms

    def one_run(current, output, frequency_value, quality_value):
        linear = two_pole(current, frequency_value, quality_value)
        cubic = two_pole(current ** 3, frequency_value, quality_value)
        delay = 0.0
        # Newton steps on the delay: a small extra delay d adds -d times the slope
        for _ in range(4):
            moved = shift(linear, delay)
            gain, step, product = solve([moved, -np.gradient(moved, STEP), shift(cubic, delay)], output)
            delay += step / gain
            if abs(step / gain) < 0.01e-12:
                break
        moved = shift(linear, delay)
        gain, product = solve([moved, shift(cubic, delay)], output)
        residual = float(np.sqrt(np.mean((output - gain * moved - product * shift(cubic, delay)) ** 2)))
        return (float(gain), float(product / gain), float(delay)), residual

    def per_run(log_frequency, quality_value):
        results = []
        total = 0.0
        for current, output in runs:
            result, residual = one_run(current, output, math.exp(log_frequency), quality_value)
            results.append(result)
            total += (residual / np.max(np.abs(output))) ** 2
        return total, results

    def cost(point):
        if point[1] <= 0.2:
            return 1e9
        return per_run(point[0], point[1])[0]

    best, _ = nelder_mead(cost, [math.log(frequency), quality], [0.3, 0.2], iterations=80, tolerance=1e-7)
    _, results = per_run(best[0], best[1])
    return math.exp(best[0]), float(best[1]), results


def high_pass(runs):
    """Fit the CR's attenuation and time constant from (TIA output, post input) pairs."""
    def total(tau):
        gains = []
        error = 0.0
        for tia, post in runs:
            gain, residual = scale_fit(highpass(tia, tau), post)
            gains.append(gain)
            error += (residual / np.max(np.abs(post))) ** 2
        return error, float(np.mean(gains))

    taus = np.geomspace(0.3e-9, 30e-9, 41)
    errors = [total(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, taus.size - 1)]
    for _ in range(30):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if total(first)[0] < total(second)[0]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    return total(tau)[1], tau


def post_output(post_input, gain, swing, tau, offset):
    return lowpass(swing * np.tanh(gain * (post_input + offset) / swing), tau)


def post_amplifier(runs, idle):
    """Fit the post-amplifier's gain, limited swing and pole from (input, output)
    pairs, with the input offset that gives the idle output."""
    def offset_for(gain, swing):
        ratio = np.clip(idle / swing, -0.999, 0.999)
        return swing / gain * math.atanh(ratio)

    def cost(point):
        gain, swing, tau = math.exp(point[0]), math.exp(point[1]), math.exp(point[2])
        error = 0.0
        for post_input, output in runs:
            model = post_output(post_input, gain, swing, tau, offset_for(gain, swing))
            error += np.mean((model - output) ** 2) / np.max(np.abs(output)) ** 2
        return error

    peak = max(float(np.max(np.abs(output))) for _, output in runs)
    best, _ = nelder_mead(cost, [math.log(10), math.log(peak), math.log(100e-12)], [0.3, 0.3, 0.5], iterations=300)
    gain, swing, tau = (math.exp(value) for value in best)
    return gain, swing, tau, offset_for(gain, swing)


def extend(time, value, span, step=STEP):
    """Continue a uniformly sampled waveform in a straight line by its slope
    over the last 20 samples, so that a model that crosses later than the
    transistors still crosses inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if value.size < 21:
        raise ValueError("too few samples to extend")
    count = int(round(span / step))
    slope = (value[-1] - value[-21]) / 20
    ahead = np.arange(1, count + 1)
    return np.concatenate([time, time[-1] + step * ahead]), np.concatenate([value, value[-1] + slope * ahead])


def comparator_crossing(time, post, gain, tau, offset, after):
    """Time at which the comparator's limited and filtered state crosses zero upwards."""
    state = lowpass(np.tanh(gain * (post - offset)), tau)
    return measure.first_rising(time, state, after)


def comparator(runs, start):
    """Fit the comparator's gain, pole and threshold to the transistor
    chain's delay against input slope.

    runs: list of (grid time, comparator input, crossing time of the channel output).
    Returns (gain, tau, offset, [model crossing - transistor crossing]).
    """
    def errors(gain, tau, offset):
        found = []
        for time, post, crossing in runs:
            try:
                found.append(comparator_crossing(time, post, gain, tau, offset, start) - crossing)
            except ValueError:
                found.append(1e-9)
        return np.array(found)

    def cost(point):
        return float(np.sum(errors(math.exp(point[0]), math.exp(point[1]), point[2] * 1e-3) ** 2))

    candidates = []
    for gain in (5, 10, 20, 40, 80):
        for tau in (30e-12, 60e-12, 100e-12, 150e-12, 200e-12):
            for offset in (-2.0, -1.0, 0.0, 1.0, 2.0):
                point = [math.log(gain), math.log(tau), offset]
                candidates.append((cost(point), point))
    _, point = min(candidates)
    # Restart the simplex once, because it can stall in the long valley of gain against pole
    for _ in range(2):
        point, _ = nelder_mead(cost, point, [0.3, 0.3, 0.5], iterations=400, tolerance=1e-14)
    gain, tau, offset = math.exp(point[0]), math.exp(point[1]), point[2] * 1e-3
    return gain, tau, offset, list(errors(gain, tau, offset))


def arm_state(tia, threshold, hysteresis, width, tau, step=STEP):
    """The arming comparator's state: a pole on a limiter whose threshold
    falls by the hysteresis as the state rises, by backward Euler from rest."""
    a = step / tau
    state = np.empty_like(tia)
    value = 0.5 * (1 + math.tanh((tia[0] - threshold) / width))
    for index, level in enumerate(tia):
        drive = 0.5 * (1 + math.tanh((level - threshold + hysteresis * value) / width))
        value = (value + a * drive) / (1 + a)
        state[index] = value
    return state


def arm(runs, width, release):
    """Fit the arming comparator's threshold and pole to its firing times.

    runs: list of (grid time, TIA output, firing time). The model fires when
    its state passes one half, about a pole's ln 2 after the TIA output
    crosses the threshold. The hysteresis is the given share of the threshold.
    """
    def firing(time, tia, threshold, tau):
        state = arm_state(tia, threshold, release * threshold, width, tau)
        return measure.first_rising(time, state - 0.5, time[0])

    def cost(point):
        threshold, tau = point[0], math.exp(point[1])
        total = 0.0
        for time, tia, fired in runs:
            try:
                total += (firing(time, tia, threshold, tau) - fired) ** 2
            except ValueError:
                total += 1e-18
        return total

    peak = min(float(np.max(tia)) for _, tia, _ in runs)
    candidates = [(cost([threshold, math.log(tau)]), threshold, tau)
                  for threshold in np.linspace(0.1, 0.9, 9) * peak for tau in np.geomspace(30e-12, 1e-9, 7)]
    _, threshold, tau = min(candidates)
    best, _ = nelder_mead(cost, [threshold, math.log(tau)], [0.05 * peak, 0.3], iterations=200, tolerance=1e-12)
    threshold, tau = float(best[0]), math.exp(best[1])
    errors = [firing(time, tia, threshold, tau) - fired for time, tia, fired in runs]
    return threshold, tau, errors
