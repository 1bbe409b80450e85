# ====================================================================
# device.py
# Compact nfet equations, raw reader and least squares
# ====================================================================

import math

BOLTZMANN_OVER_Q = 8.617333262e-5

# Surface potential is held at one value, because the fit trades it
# against gamma without improving the error.
PHI = 0.8

DC_NAMES = ["vt0", "gamma", "n0", "nb", "beta", "a", "theta", "kv",
            "lam", "eta0", "etab"]


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def softplus(x):
    if x > 40.0:
        return x
    if x < -40.0:
        return math.exp(x)
    return math.log1p(math.exp(x))


# --------------------------------------------------------------------
# Drain current
# --------------------------------------------------------------------

def threshold(dc, vds, vsb):
    vt0, gamma, _, _, _, _, _, _, _, eta0, etab = dc
    vsb = max(vsb, -0.5 * PHI)
    return (vt0 + gamma * (math.sqrt(PHI + vsb) - math.sqrt(PHI))
            - (eta0 + etab * vsb) * vds)


def current(dc, vgs, vds, vsb, ut):
    """Drain current of one finger in A, from source-referenced voltages.

    The square of the smoothed overdrive at the source less that at the
    drain runs from weak to strong inversion in one expression, and is
    divided down for mobility (theta) and velocity saturation (kv).
    """
    if vds < 0:
        return -current(dc, vgs - vds, -vds, vsb + vds, ut)
    _, _, n0, nb, beta, a, theta, kv, lam, _, _ = dc
    vt = threshold(dc, vds, vsb)
    root = math.sqrt(PHI + max(vsb, -0.5 * PHI))
    slope = max(n0 + nb * (1.0 / root - 1.0 / math.sqrt(PHI)), 1.0)
    scale = 2.0 * slope * ut
    source = scale * softplus((vgs - vt) / scale)
    drain = scale * softplus((vgs - vt - a * vds) / scale)
    return (beta / (2.0 * a) * (source * source - drain * drain)
            * (1.0 + lam * vds) / (1.0 + theta * source)
            / (1.0 + kv * (source - drain)))


# --------------------------------------------------------------------
# ngspice ASCII raw files
# --------------------------------------------------------------------

class RawError(Exception):
    pass


def read_raw(path):
    """Every plot of an ASCII raw file, as dicts of name -> list."""
    with open(path) as handle:
        text = handle.read()
    plots = []
    for block in text.split("Title:")[1:]:
        if "Values:" not in block:
            raise RawError(f"{path}: a plot has no values")
        head, values = block.split("Values:", 1)
        try:
            flags = head.split("Flags:")[1].split("\n")[0]
            count = int(head.split("No. Variables:")[1].split()[0])
            points = int(head.split("No. Points:")[1].split()[0])
            listing = head.split("\nVariables:")[1].strip().split("\n")
            names = [line.split()[1] for line in listing[:count]]
        except (IndexError, ValueError):
            raise RawError(f"{path}: unreadable plot header")
        complex_values = "complex" in flags
        tokens = values.split()
        if len(tokens) < points * (count + 1):
            raise RawError(f"{path}: plot is cut short")
        data = {name: [] for name in names}
        position = 0
        for _ in range(points):
            position += 1
            for name in names:
                token = tokens[position]
                position += 1
                if complex_values:
                    real, imag = token.split(",")
                    data[name].append(complex(float(real), float(imag)))
                else:
                    data[name].append(float(token))
        plots.append(data)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


# --------------------------------------------------------------------
# Least squares
# --------------------------------------------------------------------

def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [vector[i]] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0.0:
            raise ZeroDivisionError("singular system")
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for k in range(column, size + 1):
                    rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def least_squares(residuals, start, free, bounds, iterations=200):
    """Levenberg-Marquardt on the parameters named by index in free."""
    params = list(start)
    current_r = residuals(params)
    cost = sum(r * r for r in current_r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for index in free:
            step = 1e-6 * max(abs(params[index]), 1e-4)
            trial = list(params)
            trial[index] += step
            jacobian.append([(a - b) / step
                             for a, b in zip(residuals(trial), current_r)])
        normal = [[sum(x * y for x, y in zip(ji, jj)) for jj in jacobian]
                  for ji in jacobian]
        gradient = [sum(x * y for x, y in zip(ji, current_r))
                    for ji in jacobian]
        improved = False
        for _ in range(12):
            damped = [[value + (damping * row[i] if i == j else 0.0)
                       for j, value in enumerate(row)]
                      for i, row in enumerate(normal)]
            try:
                delta = solve(damped, [-g for g in gradient])
            except ZeroDivisionError:
                damping *= 10.0
                continue
            trial = list(params)
            for index, change in zip(free, delta):
                low, high = bounds[index]
                trial[index] = min(max(trial[index] + change, low), high)
            try:
                trial_r = residuals(trial)
                trial_cost = sum(r * r for r in trial_r)
            except (ValueError, OverflowError, ZeroDivisionError):
                trial_cost = math.inf
            if trial_cost < cost:
                gain = (cost - trial_cost) / cost
                params, current_r, cost = trial, trial_r, trial_cost
                damping = max(damping / 3.0, 1e-10)
                improved = True
                break
            damping *= 4.0
        if not improved or gain < 1e-10:
            break
    return params, cost
