"""Behavioural loop model"""

import numpy as np

from fagri.measure import MeasureError, crossings


# control path dynamics

class Dynamics:
    """The path from vctrl to frequency, exp(-s*T)/(1 + s*tau).

    The transient oscillator carries the delay as its first-order Pade
    approximant (1 - s*T/2)/(1 + s*T/2), and the step response here is that
    of the approximant, so that a fit to a transistor step gives exactly the
    model's response. The .ac model carries the exact delay.
    """

    def __init__(self, delay, pole):
        if not (np.isfinite(delay) and np.isfinite(pole)) or delay < 0 or pole < 0:
            raise MeasureError(f"delay {delay:.4g} s and pole {pole:.4g} s must be finite and not negative")
        self.delay = float(delay)
        self.pole = float(pole)

    def step(self, t):
        """Step response at times t after the step, 0 before it."""
        t = np.asarray(t, dtype=float)
        u = np.maximum(t, 0.0)
        a, tau = 0.5 * self.delay, self.pole
        if a == 0 and tau == 0:
            y = np.ones_like(u)
        elif tau == 0:
            y = 1.0 - 2.0 * np.exp(-u / a)
        elif a == 0:
            y = -np.expm1(-u / tau)
        elif abs(tau - a) <= 1e-6 * (tau + a):
            y = 1.0 - np.exp(-u / a) * (1.0 + 2.0 * u / a)
        else:
            y = 1.0 + 2.0 * a / (tau - a) * np.exp(-u / a) - (tau + a) / (tau - a) * np.exp(-u / tau)
        return np.where(t > 0, y, 0.0)

    def integral(self, t):
        """Integral of the step response from the step to t."""
        t = np.asarray(t, dtype=float)
        u = np.maximum(t, 0.0)
        a, tau = 0.5 * self.delay, self.pole
        if a == 0 and tau == 0:
            y = u
        elif tau == 0:
            y = u + 2.0 * a * np.expm1(-u / a)
        elif a == 0:
            y = u + tau * np.expm1(-u / tau)
        elif abs(tau - a) <= 1e-6 * (tau + a):
            y = u + a * np.expm1(-u / a) - 2.0 * a * (1.0 - np.exp(-u / a) * (1.0 + u / a))
        else:
            y = (u - 2.0 * a * a / (tau - a) * np.expm1(-u / a)
                 + tau * (tau + a) / (tau - a) * np.expm1(-u / tau))
        return np.where(t > 0, y, 0.0)

    def mean(self, start, stop):
        """Mean of the step response over each interval."""
        start = np.asarray(start, dtype=float)
        stop = np.asarray(stop, dtype=float)
        return (self.integral(stop) - self.integral(start)) / (stop - start)

    def response(self, omega):
        """Exact transfer at angular frequencies omega."""
        s = 1j * np.asarray(omega, dtype=float)
        return np.exp(-s * self.delay) / (1.0 + s * self.pole)


def period_means(t, signal, level=0.0):
    """Whole periods between like crossings of both edges: (start, stop, mean frequency).

    Rising-to-rising and falling-to-falling periods are both taken, so a duty
    error of the waveform does not alternate the estimate.
    """
    starts, stops = [], []
    for edge in ("rise", "fall"):
        edges = crossings(t, signal, level, edge)
        starts.append(edges[:-1])
        stops.append(edges[1:])
    start = np.concatenate(starts)
    stop = np.concatenate(stops)
    order = np.argsort(start)
    start, stop = start[order], stop[order]
    return start, stop, 1.0 / (stop - start)


class StepFit:
    """Least-squares fit of f0 + df * mean step response to period means after a vctrl step."""

    # bounds of the search, in seconds
    SHORTEST = 1e-12
    LONGEST = 30e-9

    def __init__(self, t, signal, step_time, before=3e-9, min_periods=8, settled=0.98, tolerance=0.03, drift=0.05):
        start, stop, means = period_means(t, signal)
        if start.size == 0:
            raise MeasureError("no whole period in the record")
        pre = (start >= step_time - before) & (stop <= step_time)
        post = start >= step_time - before
        ahead = int(np.count_nonzero(pre)) // 2
        if ahead < min_periods:
            raise MeasureError(f"{ahead} periods before the step, {min_periods} needed")
        if int(np.count_nonzero(start >= step_time)) // 2 < 4 * min_periods:
            raise MeasureError(f"{int(np.count_nonzero(start >= step_time)) // 2} periods after the step,"
                               f" {4 * min_periods} needed")
        self.step_time = float(step_time)
        self.start = start[post] - step_time
        self.stop = stop[post] - step_time
        self.means = means[post]
        self.record = float(stop[-1] - step_time)

        self.delay, self.pole = self._search()
        self.dynamics = Dynamics(self.delay, self.pole)
        self.f_before, self.f_step, rms = self._linear(self.dynamics)
        self.f_after = self.f_before + self.f_step
        self.residual = rms / abs(self.f_step) if self.f_step else np.inf

        # the record must hold the start-up settled, the whole response and a good fit
        first = means[pre][: ahead]
        last = means[pre][-ahead:]
        if abs(np.mean(last) - np.mean(first)) > drift * abs(self.f_step):
            raise MeasureError(f"the frequency drifts {abs(np.mean(last) - np.mean(first)) / 1e6:.4g} MHz before"
                               f" the step of {abs(self.f_step) / 1e6:.4g} MHz: start-up has not settled")
        reached = float(self.dynamics.step(self.record * 2 / 3))
        if reached < settled:
            raise MeasureError(f"the fitted response reaches {reached:.3f} of its step two thirds into the"
                               f" {self.record * 1e9:.3g} ns after the step: the record does not settle")
        if self.residual > tolerance:
            raise MeasureError(f"fit error {self.residual:.3g} of the step, {tolerance} allowed")
        tail = self.start >= self.record * 2 / 3
        if abs(np.mean(self.means[tail]) - self.f_after) > drift * abs(self.f_step):
            raise MeasureError("the last third of the record stands off the fitted final frequency")

    def _linear(self, dynamics):
        basis = np.column_stack([np.ones_like(self.means), dynamics.mean(self.start, self.stop)])
        coefficients, *_ = np.linalg.lstsq(basis, self.means, rcond=None)
        error = basis @ coefficients - self.means
        return float(coefficients[0]), float(coefficients[1]), float(np.sqrt(np.mean(error**2)))

    def _cost(self, delay, pole):
        return self._linear(Dynamics(delay, pole))[2]

    def _search(self):
        """Delay and pole of least error: a log grid, then grids zoomed about the best point."""
        low, high = np.log(self.SHORTEST), np.log(self.LONGEST)
        grid = np.linspace(low, high, 41)
        best = min(((self._cost(np.exp(x), np.exp(y)), x, y) for x in grid for y in grid))
        width = grid[1] - grid[0]
        for _ in range(12):
            xs = np.clip(best[1] + width * np.linspace(-1, 1, 9), low, high)
            ys = np.clip(best[2] + width * np.linspace(-1, 1, 9), low, high)
            best = min([best] + [(self._cost(np.exp(x), np.exp(y)), x, y) for x in xs for y in ys])
            width /= 3
        return float(np.exp(best[1])), float(np.exp(best[2]))
