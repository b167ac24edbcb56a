import numpy as np

FULL_SCALE = 1023
BITS = 10

# segmented core: fifteen unary sources of 64 units, then six binary bits
UNARY = 15
UNARY_WEIGHT = 64
BINARY = 6
SOURCES = [f"t{index}" for index in range(UNARY)] + [f"b{bit}" for bit in range(BINARY)]
WEIGHTS = {name: (UNARY_WEIGHT if name.startswith("t") else 1 << int(name[1:])) for name in SOURCES}
WEIGHT_LIST = [WEIGHTS[name] for name in SOURCES]


def source_levels(code):
    """On (1) or off (0) for each of the 21 sources, in SOURCES order; on steers into outp."""
    code = int(code)
    if not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} outside 0 to {FULL_SCALE}")
    unary = code >> BINARY
    return [1 if index < unary else 0 for index in range(UNARY)] + [(code >> bit) & 1 for bit in range(BINARY)]


def source_mask(code):
    """The sources that code turns on, as a mask whose bit i is source i of SOURCES."""
    return sum(level << index for index, level in enumerate(source_levels(code)))


def mask_code(mask):
    """The code whose sources are exactly mask, or None when mask is no code (unary sources out of order)."""
    unary = mask & ((1 << UNARY) - 1)
    count = bin(unary).count("1")
    if unary != (1 << count) - 1:
        return None
    return (count << BINARY) | (mask >> UNARY)


def tone_codes(count=128, cycles=7, warmup=4):
    # nearest-integer rounding with the sine at phase zero on the first analysed clock is the
    # record whose ideal held output reads 70.23 dB, the 70.2 dB of the tone budget; truncation
    # reads 70.35 dB and the inverted phase 70.19 dB
    n = np.arange(-warmup, count)
    level = 511.5 + 511.5 * np.sin(2 * np.pi * cycles * n / count)
    return [int(code) for code in np.rint(level)]


def function_codes():
    return [0, 0, 0, 1023, 1023, 0, 1023, 341, 682, 341, 682, 511, 512, 511, 1023, 0, 0, 1023, 1023]


def midscale_codes():
    # every source turns on and off once before the major transitions, so the per-cell
    # timing is seen on each of the 21 cells in both directions
    return [0, 0, 1023, 1023, 0, 511, 511, 512, 511, 512, 512]


def superposition_masks():
    # each source alone between two all-off steps, so each step turns one source on or off
    # and starts from the last solution; codes 1023, 511 and 512 then show whether they add
    sequence = [0]
    for index in range(len(SOURCES)):
        sequence += [1 << index, 0]
    return sequence[:-1] + [source_mask(FULL_SCALE), source_mask(511), source_mask(512)]


def step_codes():
    # every source switches alone in both directions: each binary bit on and off again next to
    # code 0 and off and on again next to full scale, and unary source k between codes 64 k and
    # 64 (k + 1), the only place the decoder switches it alone. Each unary source turns on, off
    # and on again: a turn-on one clock after a turn-off is about 8 ps slower at tt than
    # one in a climb of turn-ons alone, and a tone always has one there.
    sequence = [0, 0]
    for bit in range(BINARY):
        sequence += [1 << bit, 0]
    for index in range(UNARY):
        sequence += [UNARY_WEIGHT * (index + 1), UNARY_WEIGHT * index, UNARY_WEIGHT * (index + 1)]
    sequence += [FULL_SCALE]
    for bit in range(BINARY):
        sequence += [FULL_SCALE - (1 << bit), FULL_SCALE]
    return sequence
