"""Fit of the real-number model to residues on transistors."""

import math

VREF = 0.8                 # differential reference, V
READ_BEFORE = 0.5e-9       # residue read before P2 falls, as midrac.convert reads it
SETTLED = 1e-3             # settling band of the tau fit, V
SLEW_WINDOW = 1e-9         # time over which the slew rate is taken, s


class FitError(ValueError):
    """Residues or waveforms from which the model cannot be fitted."""


def settle(start, target, time, sr, tau):
    """Output after `time` of phase 2 from `start` towards `target`: slewing at `sr` while the
    error exceeds sr * tau, then exponential settling with time constant `tau`."""
    step = target - start
    linear = sr * tau
    if abs(step) <= linear:
        return target - step * math.exp(-time / tau)
    slewing = (abs(step) - linear) / sr
    if time <= slewing:
        return start + math.copysign(sr * time, step)
    return target - math.copysign(linear, step) * math.exp(-(time - slewing) / tau)


class Model:
    """Vres = Gs Vs - Gd D Vref + Vo, reached by settle() over the phase-2 time."""

    def __init__(self, gs, gd, vo, sr, tau, time, vref=VREF):
        self.gs, self.gd, self.vo = gs, gd, vo
        self.sr, self.tau, self.time, self.vref = sr, tau, time, vref

    def target(self, vin, d):
        return self.gs * vin - self.gd * d * self.vref + self.vo

    def predict(self, vin, d, start=0.0):
        """Residue at the end of phase 2 for a sample `vin` and decision `d`."""
        return settle(start, self.target(vin, d), self.time, self.sr, self.tau)


def unsettle(residue, start, time, sr, tau, reach=10.0):
    """The target from which settle() gives `residue` (settle is monotonic in its target);
    FitError when no target within `reach` volts gives it."""
    low, high = residue - reach, residue + reach
    if not settle(start, low, time, sr, tau) <= residue <= settle(start, high, time, sr, tau):
        raise FitError(f"no target within {reach} V settles to {residue} V in {time} s")
    for _ in range(100):
        mid = 0.5 * (low + high)
        if settle(start, mid, time, sr, tau) < residue:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def solve(matrix, vector):
    """Solution of a small square linear system (Gaussian elimination with pivoting)."""
    n = len(vector)
    a = [row[:] + [vector[i]] for i, row in enumerate(matrix)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-12:
            raise FitError("the fit's equations are singular")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(n):
            if r != col:
                f = a[r][col] / a[col][col]
                a[r] = [x - f * y for x, y in zip(a[r], a[col])]
    return [a[i][n] / a[i][i] for i in range(n)]


def check_rows(rows, least=1):
    """Rows (vin, D, residue) must be finite, D in {-1, 0, +1}, each D at least `least` times."""
    for row in rows:
        if len(row) != 3:
            raise FitError(f"a row must be (vin, D, residue): {row}")
        vin, d, res = row
        if d not in (-1, 0, 1):
            raise FitError(f"decision {d} is not -1, 0 or +1")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (vin, res)):
            raise FitError(f"input and residue must be finite numbers: {row}")
    for d in (-1, 0, 1):
        if sum(1 for r in rows if r[1] == d) < least:
            raise FitError(f"fewer than {least} rows at D = {d:+d}")


def fit_gains(rows, sr, tau, time, vref=VREF):
    """(Gs, Gd, Vo) by least squares from cycle-1 rows (vin, D, residue), each residue taken
    back through the settling of a phase 2 that starts from zero."""
    check_rows(rows, least=2)

    # Take each residue back to the target it settled towards
    targets = [unsettle(res, 0.0, time, sr, tau) for _, _, res in rows]

    # Solve the normal equations of target = Gs vin - Gd D Vref + Vo
    basis = [(vin, -d * vref, 1.0) for vin, d, _ in rows]
    matrix = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
    vector = [sum(b[i] * y for b, y in zip(basis, targets)) for i in range(3)]
    gs, gd, vo = solve(matrix, vector)
    return gs, gd, vo


def residue_error(model, rows):
    """Worst |model - transistor| (V) over rows (vin, D, residue) of cycle 1."""
    check_rows(rows, least=1)
    return max(abs(model.predict(vin, d) - res) for vin, d, res in rows)


def slope(times, values, window=SLEW_WINDOW):
    """Largest |dv/dt| over `window` in one waveform."""
    best = 0.0
    j = 0
    for i in range(len(times)):
        while j < len(times) and times[j] - times[i] < window:
            j += 1
        if j == len(times):
            break
        best = max(best, abs(values[j] - values[i]) / (times[j] - times[i]))
    return best


def settle_time(times, values, level=SETTLED):
    """Time after which the waveform stays within `level` of its last value; None when it
    never leaves that band."""
    end = values[-1]
    late = [t for t, v in zip(times, values) if abs(v - end) > level]
    return max(late) if late else None


def model_settle_time(step, sr, tau, level=SETTLED):
    """Time that settle() takes to bring a step of `step` within `level` of its target."""
    step = abs(step)
    linear = sr * tau
    if step <= level:
        return 0.0
    if step <= linear:
        return tau * math.log(step / level)
    return (step - linear) / sr + tau * math.log(max(linear, level) / level)


def fit_settling(waves, least_step=0.2, level=SETTLED):
    """(SR V/s, tau s) from phase-2 waveforms [(times from P2's rise, output V)]."""
    if not waves:
        raise FitError("no phase-2 waveform")
    for times, values in waves:
        if len(times) != len(values) or len(times) < 10:
            raise FitError("a phase-2 waveform has too few points")
        if not all(math.isfinite(x) for x in list(times) + list(values)):
            raise FitError("a phase-2 waveform holds a value that is not finite")

    # Take the largest slope of any waveform as the slew rate
    sr = max(slope(t, v) for t, v in waves)
    if sr <= 0:
        raise FitError("the phase-2 waveforms do not move")

    # Solve the model's settling time for tau, one step at a time (monotonic in tau), so that
    # the model settles within `level` as late as the transistors do. Keep the largest tau over
    # the steps of `least_step` or more.
    taus = []
    for times, values in waves:
        step = values[-1] - values[0]
        measured = settle_time(times, values, level)
        if abs(step) < least_step or measured is None:
            continue
        low, high = 1e-13, 1e-6
        for _ in range(200):
            mid = math.sqrt(low * high)
            if model_settle_time(step, sr, mid, level) < measured:
                low = mid
            else:
                high = mid
        taus.append(math.sqrt(low * high))
    if not taus:
        raise FitError("no waveform with a step large enough to time its settling")
    return sr, max(taus)
