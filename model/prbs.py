def prbs7(n_bits, seed=0x7F):
    """PRBS7 from a Fibonacci LFSR on x^7 + x^6 + 1, period 127 with 64 ones.

    Each new bit is the XOR of register bits 6 and 5, shifted in at bit 0 and sent.
    The default all-ones seed starts 0000001 0000011 0000101 0001111.
    """
    if n_bits < 0:
        raise ValueError("n_bits must not be negative")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a zero seed locks the PRBS7 register")
    bits = []
    for _ in range(int(n_bits)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
