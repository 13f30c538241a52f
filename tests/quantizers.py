import numpy as np

IDEAL_WEIGHTS = [2**bit for bit in range(8)]


def sar(levels, weights):
    # weights[bit] is what the DAC adds when that bit is tried, so a swapped pair of bit lines is a swapped pair here
    code = np.zeros(levels.shape, dtype=np.int64)
    level = np.zeros(levels.shape)
    for bit in range(7, -1, -1):
        trial = level + weights[bit]
        kept = levels >= trial
        level = np.where(kept, trial, level)
        code |= kept.astype(np.int64) << bit
    return code
