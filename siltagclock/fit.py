"""Fit of the oscillator model (model/tagclock_osc.sv) to transistor runs at one corner."""

import math

import numpy

# Same equations as model/tagclock_osc.sv


def resistance(parameters, code, temp):
    """Reference resistor in string steps: the fixed part with its own TC and the open steps."""
    fixed = parameters["R_FIXED"] * (1 + parameters["TC_FIXED"] * (temp - parameters["TEMP_REF"]))
    return fixed + (255 - code)


def frequency(parameters, code, vdd, temp):
    ratio = resistance(parameters, code, temp) / resistance(parameters, 128, parameters["TEMP_REF"])
    dt = temp - parameters["TEMP_REF"]
    return (parameters["F_REF"] * ratio ** -parameters["EXPONENT"]
            * (1 + parameters["VDD_COEFF"] * (vdd - parameters["VDD_REF"]))
            * (1 + parameters["TC_RING"] * dt + parameters["TC2_RING"] * dt * dt))


def include_text(parameters):
    """The model's parameters as SystemVerilog localparams, read by the search bench."""
    lines = ["// Written by siltagclock/fit.py from this run's transistor cases"]
    lines += [f"localparam real FIT_{name} = {value:.12g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# FIT
# R_FIXED, F_REF and EXPONENT come from the codes at the corner's supply and temperature,
# VDD_COEFF from one code at the other VDD, and TC_FIXED, TC_RING and TC2_RING from three runs at the
# two other temperatures: two codes at the first, whose ratio holds TC_FIXED alone, and one at the second.

R_FIXED_RANGE = (1.0, 10000.0)  # string steps
TC_FIXED_LIMIT = 0.05  # 1/K


def law(parameters, codes, frequencies):
    """Least squares of log f against log(R / R(128)) for one R_FIXED; returns the residual."""
    rows, wanted = [], []
    for code, value in zip(codes, frequencies):
        x = math.log((parameters["R_FIXED"] + 255 - code) / (parameters["R_FIXED"] + 127))
        rows.append([1.0, -x])
        wanted.append(math.log(value))
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(wanted), rcond=None)
    parameters["F_REF"] = math.exp(solution[0])
    parameters["EXPONENT"] = float(solution[1])
    return float(numpy.sum((numpy.array(rows) @ solution - numpy.array(wanted)) ** 2))


def fit_codes(parameters, codes, frequencies):
    """R_FIXED by a golden-section search of the log-spaced range, the rest by least squares."""
    if len(set(codes)) < 4:
        raise ValueError("the code law needs at least four distinct codes, one more than its parameters")

    def residual(log_fixed):
        parameters["R_FIXED"] = math.exp(log_fixed)
        return law(parameters, codes, frequencies)

    low, high = map(math.log, R_FIXED_RANGE)
    grid = [low + (high - low) * k / 200 for k in range(201)]
    best = min(range(len(grid)), key=lambda k: residual(grid[k]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(first) < residual(second):
            high = second
        else:
            low = first
    residual((low + high) / 2)


def solve(function, low, high, count=200):
    """Root of a monotonic function between low and high by bisection, or the end nearer to one.

    A circuit whose code law has no root in the bracket still gets a model, which then shows
    its misfit at the judged codes rather than stopping the bench.
    """
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        return low if abs(f_low) < abs(f_high) else high
    for _ in range(count):
        middle = (low + high) / 2
        if f_low * function(middle) <= 0:
            high = middle
        else:
            low, f_low = middle, function(middle)
    return (low + high) / 2


def fit(points, vdd, temp):
    """Model parameters from (code, vdd, temp, f) points at one corner, whose supply and temperature are given."""
    parameters = dict(R_FIXED=100.0, TC_FIXED=0.0, F_REF=0.0, EXPONENT=0.0, VDD_COEFF=0.0,
                      TC_RING=0.0, TC2_RING=0.0, VDD_REF=vdd, TEMP_REF=temp)

    def at(condition):
        return [point for point in points if condition(point)]

    nominal = at(lambda p: abs(p[1] - vdd) < 1e-6 and abs(p[2] - temp) < 1e-6)
    supply = at(lambda p: abs(p[1] - vdd) >= 1e-6)
    heat = at(lambda p: abs(p[1] - vdd) < 1e-6 and abs(p[2] - temp) >= 1e-6)
    temps = sorted({p[2] for p in heat}, key=lambda t: -sum(1 for p in heat if p[2] == t))
    if len(supply) != 1 or len(temps) != 2:
        raise ValueError("the fit needs one point at another VDD and points at two other temperatures")
    first = [p for p in heat if p[2] == temps[0]]
    second = [p for p in heat if p[2] == temps[1]]
    if len(first) != 2 or len(second) != 1 or first[0][0] == first[1][0]:
        raise ValueError("the fit needs two codes at one other temperature and one code at the other")

    fit_codes(parameters, [p[0] for p in nominal], [p[3] for p in nominal])

    code, other, _, value = supply[0]
    parameters["VDD_COEFF"] = (value / frequency(parameters, code, vdd, temp) - 1) / (other - vdd)

    # TC_FIXED from the ratio of two codes at one temperature, where the ring's terms cancel
    (code_a, _, hot, value_a), (code_b, _, _, value_b) = first

    def ratio_error(tc_fixed):
        trial = dict(parameters, TC_FIXED=tc_fixed)
        model = frequency(trial, code_a, vdd, hot) / frequency(trial, code_b, vdd, hot)
        return math.log(model) - math.log(value_a / value_b)

    # the fixed part must stay positive at the temperature of the ratio
    change = hot - temp
    low, high = (-0.99 / change, TC_FIXED_LIMIT) if change > 0 else (-TC_FIXED_LIMIT, 0.99 / -change)
    parameters["TC_FIXED"] = solve(ratio_error, low, high)

    # ring terms: the rest of each temperature's change, first and second order
    changes = []
    for code, _, other_temp, value in (first[0], second[0]):
        parameters_without_ring = dict(parameters, TC_RING=0.0, TC2_RING=0.0)
        changes.append((other_temp - temp, value / frequency(parameters_without_ring, code, vdd, other_temp) - 1))
    (d1, c1), (d2, c2) = changes
    determinant = d1 * d2 * d2 - d2 * d1 * d1
    parameters["TC_RING"] = (c1 * d2 * d2 - c2 * d1 * d1) / determinant
    parameters["TC2_RING"] = (d1 * c2 - d2 * c1) / determinant
    return parameters
