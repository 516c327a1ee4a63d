"""The logic's encoder: majority-of-three bubble filter, thermometer-to-Gray windows and Gray-to-binary decode."""

BITS = 7


def gray_bits(filtered):
    """Gray bit b is set while the count lies in a window from (4m + 1) 2^b up to (4m + 3) 2^b."""
    def passed(index):
        return index < len(filtered) and filtered[index]

    gray = 0
    for bit in range(BITS):
        step = 1 << bit
        for first in range(step, len(filtered), 4 * step):
            if passed(first) and not passed(first + 2 * step):
                gray |= step
    return gray


def gray_to_binary(gray):
    binary = 0
    for bit in range(BITS - 1, -1, -1):
        binary |= ((binary >> (bit + 1)) & 1 ^ (gray >> bit) & 1) << bit
    return binary


def encode(q):
    """Code of the decisions q[1] to q[127] (given as q[0] to q[126] of the list), as the logic forms it."""
    if len(q) != 127:
        raise ValueError(f"expected 127 decisions, got {len(q)}")
    taps = [1] + [int(bool(bit)) for bit in q] + [0]
    filtered = [1] + [int(taps[k - 1] + taps[k] + taps[k + 1] >= 2) for k in range(1, 128)]
    return gray_to_binary(gray_bits(filtered))
