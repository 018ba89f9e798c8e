"""Fit of the oscillator model (model/tagclock_osc.sv) to transistor runs at one corner."""

import math

import numpy

# EQUATIONS
# Same equations, constants and step counts as model/tagclock_osc.sv

THERMAL_VOLTAGE_PER_KELVIN = 8.617333262e-5  # V/K
KELVIN = 273.15
PAIR_RATIO = 2.0  # XMN2 over XMN1 in cells/ref.spice
NEWTON_STEPS = 6  # four reach 1e-14 from the weak-inversion start for 1e-3 < i < 1e6


def v(level):
    """EKV's inverse: pinch-off voltage over U_T at inversion level i, 2 ln(exp(sqrt(i)) - 1)."""
    root = math.sqrt(level)
    return 2 * (root + math.log(1 - math.exp(-root)))


def v_slope(level):
    """i dv/di."""
    root = math.sqrt(level)
    return root / (1 - math.exp(-root))


def resistance(parameters, code, temp):
    """Reference resistor in string steps at TEMP_REF: the fixed part and the open steps, each with its TC."""
    dt = temp - parameters["TEMP_REF"]
    return (parameters["R_FIXED"] * (1 + parameters["TC_FIXED"] * dt)
            + (255 - code) * (1 + parameters["TC_STEP"] * dt))


def inversion(parameters, code, vdd, temp):
    """Inversion level i of XMN1, from i I_SPEC R = v(i) - v(i/K) + offset / U_T by Newton steps on ln i.

    I_spec goes as mu T^2 and U_T as T, so I_SPEC, taken at TEMP_REF, scales as T^(1 - MOBILITY_EXP).
    """
    ratio = (temp + KELVIN) / (parameters["TEMP_REF"] + KELVIN)
    load = parameters["I_SPEC"] * ratio ** (1 - parameters["MOBILITY_EXP"]) * resistance(parameters, code, temp)
    offset = parameters["VDD_PAIR"] * (vdd - parameters["VDD_REF"]) / (THERMAL_VOLTAGE_PER_KELVIN * (temp + KELVIN))
    pair = parameters["K"]
    log_level = math.log((math.log(pair) + offset) / load)
    for _ in range(NEWTON_STEPS):
        level = math.exp(log_level)
        drop = v(level) - v(level / pair) + offset
        slope = (v_slope(level) - v_slope(level / pair)) / drop - 1
        log_level -= (math.log(drop) - log_level - math.log(load)) / slope
    return math.exp(log_level)


def current(parameters, code, vdd, temp):
    """Reference current over XMN1's specific current at TEMP_REF."""
    ratio = (temp + KELVIN) / (parameters["TEMP_REF"] + KELVIN)
    return inversion(parameters, code, vdd, temp) * ratio ** (2 - parameters["MOBILITY_EXP"])


def frequency(parameters, code, vdd, temp):
    """Ring frequency: f goes as I over the swing, whose rail share grows as the square root of I / mu."""
    x = current(parameters, code, vdd, temp) / current(parameters, 128, parameters["VDD_REF"], parameters["TEMP_REF"])
    ratio = (temp + KELVIN) / (parameters["TEMP_REF"] + KELVIN)
    overdrive = ratio ** (parameters["MOBILITY_EXP"] / 2) * math.sqrt(x)
    dv = vdd - parameters["VDD_REF"]
    dt = temp - parameters["TEMP_REF"]
    return (parameters["F_REF"] * x / (1 + parameters["RAIL"] * (overdrive - 1))
            * (1 + parameters["VDD_RING"] * dv)
            * (1 + parameters["TC_RING"] * dt + parameters["TC2_RING"] * dt * dt))


def include_text(parameters):
    """The model's parameters as SystemVerilog localparams, read by the search bench."""
    lines = ["// Written by siltagclock/fit.py from this run's transistor cases"]
    if not parameters.get("TERMS", 1):
        lines.append("// Nominal codes only: the supply and temperature terms are held at zero (FIT_TERMS = 0)")
    lines += [f"localparam real FIT_{name} = {value:.12g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# FIT
# The code law (R_FIXED, I_SPEC, F_REF, RAIL) comes from at least five codes at the corner's supply and
# temperature, VDD_PAIR and VDD_RING from two codes at the other end of VDD, and TC_FIXED, TC_RING and
# TC2_RING from two codes at one other temperature and one at the last. TC_STEP and MOBILITY_EXP are
# held at the values below.

CHECK_CODES = (0, 128, 255)  # the model is judged there, so the fit refuses them
FEWEST_CODES = 5
STEP_TC = 170e-6  # 1/K, rppd in the kit
MOBILITY_EXPONENT = 1.5  # mu as T^-1.5
SAME = 1e-6  # V or C

# Ranges of the code law: R_FIXED in steps, the inversion level at TRIM 128 and RAIL
R_FIXED_RANGE = (1.0, 10000.0)
LEVEL_RANGE = (0.01, 1e4)
RAIL_RANGE = (0.0, 0.95)
GRID = ((10.0, 2000.0), (0.3, 300.0), (0.0, 0.9))
GRID_STEPS = 16
STARTS = 12
SEARCH_STEPS = 100
FAILED = 1e3  # residual where the equations have no solution


def pair_drop(level, pair=PAIR_RATIO):
    """(v(i) - v(i/K)) / i, so that i I_SPEC R equals the pair's drop at i."""
    return (v(level) - v(level / pair)) / level


def clip(value, low, high):
    return min(max(value, low), high)


def least_squares(residuals, start, steps=SEARCH_STEPS):
    """Levenberg-Marquardt on a residual function of a parameter vector, with a numerical Jacobian."""
    x = numpy.array(start, dtype=float)
    r = residuals(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(steps):
        jacobian = numpy.empty((len(r), len(x)))
        for k in range(len(x)):
            delta = 1e-7 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += delta
            jacobian[:, k] = (residuals(shifted) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while damping < 1e12:
            step = numpy.linalg.lstsq(normal + damping * numpy.diag(numpy.diag(normal)), -gradient, rcond=None)[0]
            trial = x + step
            trial_r = residuals(trial)
            trial_cost = float(trial_r @ trial_r)
            if trial_cost < cost:
                x, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        else:
            break
        if numpy.all(numpy.abs(step) <= 1e-13 * (numpy.abs(x) + 1e-9)):
            break
    return x


def log_errors(parameters, points):
    """ln f of the model less ln f of the points, or None where the equations have no solution."""
    try:
        return numpy.array([math.log(frequency(parameters, code, vdd, temp) / value)
                            for code, vdd, temp, value in points])
    except (ValueError, ZeroDivisionError, OverflowError):
        return None


def fit_codes(parameters, points):
    """R_FIXED, I_SPEC and RAIL by a grid and least squares; F_REF follows as the mean error."""

    def apply(x):
        r_fixed, level, rail = (math.exp(clip(x[0], *map(math.log, R_FIXED_RANGE))),
                                math.exp(clip(x[1], *map(math.log, LEVEL_RANGE))), clip(x[2], *RAIL_RANGE))
        parameters.update(R_FIXED=r_fixed, I_SPEC=pair_drop(level, parameters["K"]) / (r_fixed + 127), RAIL=rail,
                          F_REF=1.0)
        errors = log_errors(parameters, points)
        if errors is None:
            return numpy.full(len(points), FAILED)
        parameters["F_REF"] = math.exp(-float(numpy.mean(errors)))
        return errors - numpy.mean(errors)

    def cost(x):
        errors = apply(x)
        return float(errors @ errors)

    def spread(low, high, logarithmic):
        if logarithmic:
            low, high = math.log(low), math.log(high)
        return [low + (high - low) * k / (GRID_STEPS - 1) for k in range(GRID_STEPS)]

    # The valley along which R_FIXED, I_SPEC and RAIL trade off holds several minima, so the search starts
    # from the best points of the grid and keeps the lowest end.
    grid = [(a, b, c) for a in spread(*GRID[0], True) for b in spread(*GRID[1], True) for c in spread(*GRID[2], False)]
    ends = [least_squares(apply, start) for start in sorted(grid, key=cost)[:STARTS]]
    apply(min(ends, key=cost))


def fit_terms(parameters, names, points):
    """The named supply or temperature terms by least squares on their points."""

    def apply(x):
        parameters.update(zip(names, map(float, x)))
        errors = log_errors(parameters, points)
        return numpy.full(len(points), FAILED) if errors is None else errors

    apply(least_squares(apply, [0.0] * len(names)))


def split(points, vdd, temp):
    """Points at the corner, at another VDD and at other temperatures; refuses what the fit cannot use."""
    nominal, supply, heat = [], [], []
    for point in points:
        code, point_vdd, point_temp, _ = point
        if code in CHECK_CODES:
            raise ValueError(f"TRIM {code} is a check code, which the fit must not use")
        other_vdd, other_temp = abs(point_vdd - vdd) > SAME, abs(point_temp - temp) > SAME
        if other_vdd and other_temp:
            raise ValueError(f"TRIM {code} at {point_vdd:g} V and {point_temp:g} C moves both supply and temperature")
        (supply if other_vdd else heat if other_temp else nominal).append(tuple(point))
    if len({point[0] for point in nominal}) < FEWEST_CODES:
        raise ValueError(f"the code law needs at least {FEWEST_CODES} distinct codes at the corner")
    if supply or heat:
        supplies = {round(point[1], 6) for point in supply}
        if len(supplies) != 1 or len({point[0] for point in supply}) < 2:
            raise ValueError("the supply terms need two codes at one other VDD")
        temps = {}
        for code, _, point_temp, _ in heat:
            temps.setdefault(round(point_temp, 6), set()).add(code)
        if len(temps) != 2 or max(map(len, temps.values())) < 2:
            raise ValueError("the temperature terms need two codes at one other temperature and one at the other")
    return nominal, supply, heat


def fit(points, vdd, temp):
    """Model parameters from (code, vdd, temp, f) points at one corner, whose supply and temperature are given.

    Points at the corner alone leave the supply and temperature terms at zero, with TERMS = 0.
    """
    nominal, supply, heat = split(points, vdd, temp)
    parameters = dict(R_FIXED=100.0, TC_FIXED=0.0, TC_STEP=STEP_TC, I_SPEC=1e-3, MOBILITY_EXP=MOBILITY_EXPONENT,
                      K=PAIR_RATIO, F_REF=1.0, RAIL=0.0, VDD_PAIR=0.0, VDD_RING=0.0, TC_RING=0.0, TC2_RING=0.0,
                      VDD_REF=vdd, TEMP_REF=temp, TERMS=0.0)
    fit_codes(parameters, nominal)
    if supply:
        fit_terms(parameters, ("VDD_PAIR", "VDD_RING"), supply)
        fit_terms(parameters, ("TC_FIXED", "TC_RING", "TC2_RING"), heat)
        parameters["TERMS"] = 1.0
    return parameters
