"""Filter values from the measured impedances at the pump node and at vtune."""

import numpy as np

from model.linear import Filter


def _residual(log_values, f, z_pump, z_tune):
    filter_ = Filter(*np.exp(log_values))
    s = 2j * np.pi * f
    error = np.concatenate((np.log(filter_.pump_impedance(s) / z_pump), np.log(filter_.transimpedance(s) / z_tune)))
    return np.concatenate((error.real, error.imag))


def start_values(f, z_pump):
    """A first guess from the low-frequency capacitance and the shape of a usual third-order filter."""
    if not np.imag(z_pump[0]) < 0:
        raise ValueError("the impedance at the lowest frequency is not capacitive")
    total = -1.0 / (2 * np.pi * f[0] * np.imag(z_pump[0]))
    c2 = 0.95 * total
    tau = 1.0 / (2 * np.pi * 1e5)
    return np.log([0.01 * total, tau / c2, c2, 0.05 * tau / c2, 0.03 * total])


def fit_filter(f, z_pump, z_tune, iterations=200):
    """Filter that matches both impedances over f, and the largest relative error of the match.

    Levenberg-Marquardt on the logs of the five values keeps every value positive. vtune alone would
    not do: C1, R3 and C3 can trade against each other there and leave the same transimpedance.
    """
    f = np.asarray(f, dtype=float)
    z_pump = np.asarray(z_pump, dtype=complex)
    z_tune = np.asarray(z_tune, dtype=complex)
    if f.size < 10 or f.shape != z_pump.shape or f.shape != z_tune.shape:
        raise ValueError("the fit needs at least ten frequencies with both impedances")
    values = start_values(f, z_pump)
    damping = 1e-3
    error = _residual(values, f, z_pump, z_tune)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, values.size))
        for k in range(values.size):
            shifted = values.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (_residual(shifted, f, z_pump, z_tune) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial_error = _residual(trial, f, z_pump, z_tune)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost or damping > 1e12:
                break
            damping *= 10
        if trial_cost >= cost:
            break
        improvement = (cost - trial_cost) / cost
        values, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement < 1e-12:
            break
    fitted = Filter(*np.exp(values))
    s = 2j * np.pi * f
    worst = max(float(np.max(np.abs(fitted.pump_impedance(s) / z_pump - 1))),
                float(np.max(np.abs(fitted.transimpedance(s) / z_tune - 1))))
    return fitted, worst
