"""PRBS7 sequences."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of x^7 + x^6 + 1 from a seven-bit state."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be nonzero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits
