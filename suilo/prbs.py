import numpy as np

WORD_BITS = 64
STREAMS = 8
SLOTS = 8


def prbs(order, count, seed=None):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), oldest first."""
    taps = {7: (7, 6), 31: (31, 28)}[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError(f"seed {state} is no state of a PRBS{order}")
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[n] = new
    return bits


def words(bits, width=WORD_BITS):
    """Consecutive serial bits grouped into words, bit 0 of each word sent first."""
    bits = np.asarray(bits)
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill whole {width}-bit words")
    return bits.reshape(-1, width)


def stream_and_slot(bit):
    """mux8_cmos stream and slot that carry serial bit `bit` of a 64-bit word.

    The final mux sends D0 first, so bit n leaves through D(n mod 2) of the final mux,
    D((n div 2) mod 2) of its 4 GHz mux and D((n div 4) mod 2) of its 2 GHz mux, which
    together name stream n mod 8; the slot is n div 8.
    """
    if not 0 <= bit < WORD_BITS:
        raise ValueError(f"bit {bit} is outside a {WORD_BITS}-bit word")
    return bit % STREAMS, bit // STREAMS


def slots_of(word):
    """The [stream][slot] array of one 64-bit word."""
    word = np.asarray(word)
    table = np.zeros((STREAMS, SLOTS), dtype=word.dtype)
    for bit in range(WORD_BITS):
        stream, slot = stream_and_slot(bit)
        table[stream, slot] = word[bit]
    return table
