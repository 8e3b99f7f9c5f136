#!/usr/bin/env python3
"""Study of the whole-modulator measurement window in the ideal loop, outside CI.

Runs the loop equations of the architecture (a1 = a2 = 0.5, k1 = 2, k2 = 1.4, four levels at
-0.6, -0.2, 0.2 and 0.6 V) at DC inputs from -0.3 to 0.3 V and prints, for each window of
settling + measured clocks, the worst error of the triangular-window mean code and how much of the
long-run peak of each integrator the window sees. doc/notes/modulator-run-time.md quotes it.
"""
import numpy as np

from mod_post import FULL_SCALE, triangular_mean

A1 = A2 = 0.5
K1, K2 = 2.0, 1.4
THRESHOLDS = (-0.4, 0.0, 0.4)
LONG_RUN = 3000


def ideal_loop(vin, clocks):
    """Code voltages and both integrator states, clock by clock."""
    x1 = x2 = 0.0
    codes, first, second = np.zeros(clocks), np.zeros(clocks), np.zeros(clocks)
    for n in range(clocks):
        y = vin + K1 * x1 + K2 * x2
        v = -0.6 + 0.4 * int(np.searchsorted(THRESHOLDS, y))
        codes[n], first[n], second[n] = v, x1, x2
        x1, x2 = x1 + A1 * (vin - v), x2 + A2 * x1
    return codes, first, second


def main():
    windows = [(16, 128), (12, 64)]
    print("triangular-mean error, worst over 601 levels from -0.3 to 0.3 V (%FS):")
    for settle, measured in windows:
        errors = [abs(triangular_mean(ideal_loop(vin, settle + measured)[0][settle:]) - vin) / FULL_SCALE * 100
                  for vin in np.linspace(-0.3, 0.3, 601)]
        print(f"  {settle} + {measured}: {max(errors):.3f}")
    # Levels offset by a small irrational step, so that few of them sit where the states stay at zero
    levels = np.linspace(-0.3, 0.3, 1201) + 1e-4 * np.pi
    records = [ideal_loop(vin, LONG_RUN) for vin in levels]
    print(f"share of the peak over {LONG_RUN} clocks that a window sees, 1201 levels (mean, 5th percentile):")
    for settle, measured in windows:
        for name, index in (("x1", 1), ("x2", 2)):
            shares = [np.max(np.abs(record[index][settle:settle + measured])) /
                      np.max(np.abs(record[index][16:])) for record in records]
            print(f"  {settle} + {measured}, {name}: {np.mean(shares):.2f}, {np.percentile(shares, 5):.2f}")
    print("share at the five levels of the rows (x1, x2):")
    for vin in (-0.3, -0.21, 0.0, 0.18, 0.3):
        record = ideal_loop(vin, LONG_RUN)
        for settle, measured in windows:
            shares = [np.max(np.abs(record[index][settle:settle + measured])) / peak if peak > 0 else 1.0
                      for index in (1, 2) for peak in [np.max(np.abs(record[index][16:]))]]
            print(f"  {vin:+.2f} V, {settle} + {measured}: {shares[0]:.3f}, {shares[1]:.3f}")


if __name__ == "__main__":
    main()
