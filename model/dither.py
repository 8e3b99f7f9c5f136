"""Dither sequence of the quantizer"""
import functools

import numpy as np

# 15-bit Fibonacci LFSR, x^15 + x^14 + 1, as the DWA logic builds it:
# state <= {state[13:0], state[14] ^ state[13]}, dither bit d = state[14]
LFSR_BITS = 15
LFSR_TAPS = (14, 13)
LFSR_SEED = 0x0001
LFSR_PERIOD = 2**LFSR_BITS - 1

# Updates of the state between reset and the comparison of clock 0, the first after rst_n rises
ALIGNMENT_CLOCKS = 0

# Mode the locked rows are judged in
DEFAULT_MODE = False


def lfsr_step(state):
    feedback = ((state >> LFSR_TAPS[0]) ^ (state >> LFSR_TAPS[1])) & 1
    return ((state << 1) | feedback) & LFSR_PERIOD


@functools.lru_cache(maxsize=1)
def one_period():
    """d for one period of the LFSR, index k after k updates from the seed."""
    bits = np.empty(LFSR_PERIOD, np.int8)
    state = LFSR_SEED
    for k in range(LFSR_PERIOD):
        bits[k] = (state >> (LFSR_BITS - 1)) & 1
        state = lfsr_step(state)
    if state != LFSR_SEED:
        raise RuntimeError("the LFSR does not return to its seed after one period")
    bits.flags.writeable = False
    return bits


def dither_bits(count, offset=ALIGNMENT_CLOCKS):
    """d seen by the comparisons of clocks 0 to count - 1."""
    index = (np.arange(count) + offset) % LFSR_PERIOD
    return one_period()[index]


def dither_steps(count, amplitude_v, offset=ALIGNMENT_CLOCKS):
    """Shift of y at each clock: +amplitude for d = 1, -amplitude for d = 0."""
    return amplitude_v * (2.0 * dither_bits(count, offset) - 1.0)


def amplitude_at_y(dither_capacitance, input_capacitance, reference_v):
    """Dither amplitude at y. Each side's bottom plate steps from vcm to refp or refn, so the
    differential step is refp - refn, and y is scaled to the adder's input capacitor."""
    if not dither_capacitance > 0 or not input_capacitance > 0:
        raise ValueError("both capacitances must be positive")
    return reference_v * dither_capacitance / input_capacitance
