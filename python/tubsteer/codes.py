import numpy as np

FULL_SCALE = 1023
BITS = 10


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
    return [0, 0, 1023, 1023, 511, 511, 512, 511, 512, 512]


def superposition_codes():
    # every single bit between two code-0 steps, so each step turns one bit on or off and
    # starts from the last solution; 1023 and 511 then show whether the bits add
    sequence = [0]
    for bit in range(BITS):
        sequence += [1 << bit, 0]
    return sequence[:-1] + [FULL_SCALE, FULL_SCALE >> 1]


def step_codes():
    # each bit alone turns on and off again from code 0, then off and on again from full
    # scale, so the model sees every bit's timing with the outputs at both ends of their swing
    sequence = [0, 0]
    for bit in range(BITS):
        sequence += [1 << bit, 0]
    sequence += [FULL_SCALE, FULL_SCALE]
    for bit in range(BITS):
        sequence += [FULL_SCALE - (1 << bit), FULL_SCALE]
    return sequence
