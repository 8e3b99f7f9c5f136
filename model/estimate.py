"""DC estimate of the loop"""
import numpy as np

FULL_SCALE = 0.6
INTEGRATOR_GAIN = 0.5

# Window of the whole-modulator DC runs, which the model's DC estimate takes too
SETTLE_CLOCKS = 12
WINDOW_CLOCKS = 64


def code_volts(codes):
    """Differential value of each code, -0.6 V for 0 to +0.6 V for 3."""
    return FULL_SCALE * (2 * np.asarray(codes) / 3 - 1)


def loop_estimate(codes, steps):
    """DC input that the loop equation gives over a window: the mean of the codes plus the residual
    of integrator 1 over the window.

    Integrator 1 follows x1[n+1] = x1[n] + a1 (u - v[n]) + e[n], where e holds every error of the
    circuit, so mean(v) + (x1[end] - x1[start]) / (a1 N) = u + mean(e) / a1 exactly: the value that
    the mean code reaches over an unbounded record. steps holds N + 1 samples of x1 and codes the N
    codes registered at the ends of the N steps between them.
    """
    codes = np.asarray(codes)
    steps = np.asarray(steps)
    if len(steps) != len(codes) + 1:
        raise ValueError("the loop estimate needs one integrator sample more than codes")
    return float(np.mean(code_volts(codes)) + (steps[-1] - steps[0]) / (INTEGRATOR_GAIN * len(codes)))
