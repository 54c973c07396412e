"""PRBS7 generator matching the slice's generator and checker (x^7 + x^6 + 1)."""

SEED = 0x7F


def prbs7(count, seed=SEED):
    """Return `count` bits of PRBS7, starting from a 7-bit state.

    Each step feeds back state[6] ^ state[5], shifts it in at the bottom and
    emits it, so the sequence obeys b[n] = b[n-6] ^ b[n-7].
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"prbs7 seed must be a non-zero 7-bit value, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count!r}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def burst_bits(burst, length=64, seed=SEED):
    """Bits of burst number `burst` (0, 1, ...) of one continuous sequence."""
    return prbs7((burst + 1) * length, seed)[burst * length:]
