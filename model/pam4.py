from typing import NamedTuple

import numpy as np

MSB_STATE = 0x7F
LSB_STATE = 0x0E  # the MSB default advanced by 64 bits, half the period


class Alignment(NamedTuple):
    shift: int
    compared: int
    errors: int


def prbs7(count, state=MSB_STATE):
    """Bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit state; each new bit is shifted in."""
    state = int(state)
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1..127, got {state}")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def pam4_prbs7(count, msb_state=MSB_STATE, lsb_state=LSB_STATE):
    """MSB and LSB planes of count symbols, each plane its own PRBS7."""
    return prbs7(count, msb_state), prbs7(count, lsb_state)


def bits_to_levels(msb, lsb):
    msb = np.asarray(msb, dtype=int)
    lsb = np.asarray(lsb, dtype=int)
    if np.any((msb & ~1) != 0) or np.any((lsb & ~1) != 0):
        raise ValueError("bits must be 0 or 1")
    return 2 * (2 * msb + lsb) - 3


def levels_to_bits(symbols):
    symbols = np.asarray(symbols, dtype=int)
    if not np.all(np.isin(symbols, (-3, -1, 1, 3))):
        raise ValueError("symbols must be -3, -1, +1 or +3")
    code = (symbols + 3) // 2
    return code >> 1, code & 1


def align_and_count(sent, received, min_shift=None, max_shift=None, min_overlap=None):
    """Best alignment of received against sent, received[i] being sent[i + shift].

    Every shift from min_shift to max_shift that compares at least min_overlap
    symbols is tried. By default min_overlap is the shorter length, so every
    shift compares the same symbols and the one with the fewest errors wins.
    The lowest error ratio wins in general, and on a tie the smallest shift.
    A symbol is an error when either of its bits is.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if min_overlap is None:
        min_overlap = min(len(sent), len(received))
    if min_shift is None:
        min_shift = min_overlap - len(received)
    if max_shift is None:
        max_shift = len(sent) - min_overlap

    best = None
    for shift in range(min_shift, max_shift + 1):
        first = max(0, -shift)
        last = min(len(received), len(sent) - shift)
        compared = last - first
        if compared < min_overlap:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + shift:last + shift]))
        if best is None or errors * best.compared < best.errors * compared:
            best = Alignment(shift, compared, errors)
    if best is None:
        raise ValueError(f"no shift in {min_shift}..{max_shift} overlaps {min_overlap} symbols")
    return best
