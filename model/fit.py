import re

import numpy as np

PAIRS = 5
ITERATIONS = 300


class FitError(Exception):
    pass


# TANH SUM

def tanh_sum(vdiff, offsets, currents, width):
    """Output current sum_k I_k tanh((v - d_k) / w)."""
    vdiff = np.asarray(vdiff, float)[:, None]
    return np.sum(np.asarray(currents) * np.tanh((vdiff - np.asarray(offsets)) / width), axis=1)


def _residual(parameters, vdiff, current, slope, weight):
    """Residuals of the current and, weighted, of its slope, with their Jacobian."""
    offsets, logs, log_width = parameters[:PAIRS], parameters[PAIRS:2 * PAIRS], parameters[-1]
    currents, width = np.exp(logs), np.exp(log_width)
    argument = (vdiff[:, None] - offsets) / width
    shape, bell = np.tanh(argument), 1 / np.cosh(argument) ** 2
    residual = np.concatenate([np.sum(currents * shape, axis=1) - current,
                               weight * (np.sum(currents * bell, axis=1) / width - slope)])
    jacobian = np.vstack([
        np.hstack([-currents * bell / width, currents * shape,
                   -np.sum(currents * bell * argument, axis=1, keepdims=True)]),
        weight * np.hstack([2 * currents * bell * shape / width ** 2, currents * bell / width,
                            np.sum(currents * bell * (2 * argument * shape - 1), axis=1, keepdims=True) / width])])
    return residual, jacobian


def _start(vdiff, current):
    """Even offsets about zero and equal currents, with the spacing and width that fit best on a grid."""
    best = None
    for spacing in np.linspace(0.02, 0.2, 19):
        for width in np.linspace(0.01, 0.15, 15):
            offsets = spacing * (np.arange(PAIRS) - (PAIRS - 1) / 2)
            shape = tanh_sum(vdiff, offsets, np.ones(PAIRS), width)
            share = shape @ current / (shape @ shape)
            if share <= 0:
                continue
            cost = np.sum((share * shape - current) ** 2)
            if best is None or cost < best[0]:
                best = (cost, np.concatenate([offsets, np.full(PAIRS, np.log(share)), [np.log(width)]]))
    if best is None:
        raise FitError("the current does not rise with the input: output sign or connection is wrong")
    return best[1]


def fit_tanh_sum(vdiff, current):
    """Offsets d_k (V, ascending), currents I_k (A) and width w (V) of the tanh sum that fits a DC sweep.

    Levenberg-Marquardt on the offsets and the logarithms of the currents and the width, for a fixed
    number of steps, from the best even grid. The slope of the sweep is fitted beside the current, so
    that gm about zero, which sets the filter's corner, is held as well as the large-signal shape.
    """
    vdiff, current = np.asarray(vdiff, float), np.asarray(current, float)
    if vdiff.shape != current.shape or len(vdiff) < 4 * (2 * PAIRS + 1):
        raise FitError("the sweep needs at least 44 points, as many currents as inputs")
    if not (np.all(np.isfinite(vdiff)) and np.all(np.isfinite(current))):
        raise FitError("the sweep holds a value that is not finite")
    if vdiff.min() >= 0 or vdiff.max() <= 0:
        raise FitError("the sweep must cross zero")
    scale = (current.max() - current.min()) / 2
    if scale <= 0:
        raise FitError("the current does not move over the sweep")
    current = current / scale

    order = np.argsort(vdiff)
    vdiff, current = vdiff[order], current[order]
    slope = np.gradient(current, vdiff)
    weight = 1 / np.max(np.abs(slope))
    parameters = _start(vdiff, current)
    residual, jacobian = _residual(parameters, vdiff, current, slope, weight)
    cost, damping = residual @ residual, 1e-3
    for _ in range(ITERATIONS):
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = parameters + step
        trial_residual, trial_jacobian = _residual(trial, vdiff, current, slope, weight)
        trial_cost = trial_residual @ trial_residual
        if trial_cost < cost:
            parameters, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
            damping = max(damping / 3, 1e-12)
        else:
            damping *= 4
    order = np.argsort(parameters[:PAIRS])
    offsets = parameters[:PAIRS][order]
    currents = np.exp(parameters[PAIRS:2 * PAIRS][order]) * scale
    width = float(np.exp(parameters[-1]))
    error = np.sqrt(np.mean(residual[:len(vdiff)] ** 2))
    return {"offsets": offsets, "currents": currents, "width": width, "residual": float(error)}


def spacing(offsets):
    """Spacing of the even grid that fits the sorted offsets best, and the largest departure from it over the spacing."""
    offsets = np.sort(np.asarray(offsets, float))
    if len(offsets) < 3:
        raise FitError("an even spacing needs three offsets or more")
    index = np.arange(len(offsets))
    slope, intercept = np.polyfit(index, offsets, 1)
    if slope <= 0:
        raise FitError("the offsets do not spread")
    return slope, np.max(np.abs(offsets - (intercept + slope * index))) / slope


# SMALL SIGNAL

def input_capacitance(omega, runs):
    """cin, cdiff and cgw (F) of one transconductor's inputs.

    Each run gives complex (vp, vn, vwell, ip, inn), the pin currents being jw [cin v + cgw (v - vwell)
    + cdiff (v - v_other)]. The three are the least-squares answer over the runs' real and imaginary parts.
    """
    rows, values = [], []
    for vp, vn, vwell, ip, inn in runs:
        rows += [[vp, vp - vwell, vp - vn], [vn, vn - vwell, vn - vp]]
        values += [ip / (1j * omega), inn / (1j * omega)]
    rows, values = np.array(rows, complex), np.array(values, complex)
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([values.real, values.imag])
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("the runs do not set the three capacitances apart")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return dict(zip(("cin", "cgw", "cdiff"), solution))


def mirror_doublet(frequency, pole):
    """Output current over its low-frequency value when half of it passes a mirror with one pole."""
    return (1 + 1 / (1 + 1j * np.asarray(frequency, float) / pole)) / 2


def mirror_pole(frequency, response, lag_degrees=12):
    """Pole (Hz) of the mirror from the transconductor's complex output current against frequency.

    The response is taken over its value at the lowest frequency, and only up to where it lags by
    lag_degrees, below the doublet's largest lag of 19.5 degrees.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    order = np.argsort(frequency)
    frequency, response = frequency[order], response[order]
    if len(frequency) < 3 or frequency[0] <= 0 or response[0] == 0:
        raise FitError("the mirror fit needs three positive frequencies and a response at the lowest")
    ratio = response / response[0]
    lag = -np.degrees(np.angle(ratio))
    inside = np.nonzero(lag > lag_degrees)[0]
    last = inside[0] if len(inside) else len(frequency)
    if last < 3:
        raise FitError("the output lags too much at the lowest frequencies to be a mirror pole")
    frequency, ratio = frequency[:last], ratio[:last]
    if not len(inside) and lag.max() < 1:
        raise FitError("the output does not lag inside the sweep: no mirror pole is seen")
    low, high = np.log10(frequency[0]) - 1, np.log10(frequency[-1]) + 3
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(100):
        one, two = high - golden * (high - low), low + golden * (high - low)
        costs = [np.sum(np.abs(mirror_doublet(frequency, 10 ** point) - ratio) ** 2) for point in (one, two)]
        if costs[0] < costs[1]:
            high = two
        else:
            low = one
    return 10 ** ((low + high) / 2)


# TOP NETLIST

def node_capacitors(text, node, ground="VSS"):
    """Capacitors from node to ground in a SPICE subcircuit: (kit instances as their lines, plain values in F)."""
    kit, plain = [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or line.startswith("*"):
            continue
        nodes = {words[1].upper(), words[2].upper()}
        if nodes != {node.upper(), ground.upper()}:
            continue
        if words[0][0] in "cC":
            plain.append(spice_number(words[3]))
        elif words[0][0] in "xX" and "cap" in words[3].lower():
            kit.append(words[3:])
    return kit, plain


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        raise FitError(f"not a SPICE number: {word}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# MODEL CARD

def card_line(name, values):
    """A .model line for the Verilog-A palwell_gm from {parameter: value}."""
    return f".model {name} palwell_gm " + " ".join(f"{key}={value:.6e}" for key, value in values.items())


def model_card(name, pairs, extra):
    """A .model line from a fit of the tanh sum and further parameters."""
    values = {f"i{index + 1}": value for index, value in enumerate(pairs["currents"])}
    values |= {f"d{index + 1}": value for index, value in enumerate(pairs["offsets"])}
    return card_line(name, values | {"w": pairs["width"]} | extra)

