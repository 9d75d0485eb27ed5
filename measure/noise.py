import numpy as np

from measure import MeasureError

TAIL_LIMIT = 0.01  # of the folded noise power


def input_noise_zf(noise_v, gain_v_per_ff):
    """Input-referred capacitance noise in zF/rtHz from output noise in V/rtHz and gain in V/fF."""
    if not noise_v > 0 or not gain_v_per_ff > 0:
        raise MeasureError(f"noise {noise_v} V/rtHz and gain {gain_v_per_ff} V/fF must both be above zero")
    return noise_v / gain_v_per_ff * 1e6


def odd_tail(last):
    """Sum of 1/k^2 over the odd harmonics above last."""
    return np.pi ** 2 / 8 - sum(1 / k ** 2 for k in range(1, last + 1, 2))


def fold_factor(densities):
    """Noise growth of a square-wave demodulator, and the odd harmonics that hold all but 1 % of it.

    densities are output noise densities (V/rtHz) at every odd harmonic from the first. Past the
    last one the density is taken as flat, which bounds the tail only if it no longer rises there.
    """
    harmonics = sorted(densities)
    if not harmonics or harmonics != list(range(1, 2 * len(harmonics), 2)):
        raise MeasureError(f"folding needs densities at every odd harmonic from 1, got {harmonics}")
    if not all(density > 0 for density in densities.values()):
        raise MeasureError("noise densities must be above zero")

    last = harmonics[-1]
    if last > 1 and densities[last] > densities[last - 2]:
        raise MeasureError(f"the noise still rises at harmonic {last}, so its tail is unknown")

    terms = np.array([(densities[k] / densities[1]) ** 2 / k ** 2 for k in harmonics])
    beyond = (densities[last] / densities[1]) ** 2 * odd_tail(last)
    total = terms.sum() + beyond
    if not beyond < TAIL_LIMIT * total:
        raise MeasureError(f"the tail past harmonic {last} is {100 * beyond / total:.2f} % of the folded "
                           f"noise, not under {100 * TAIL_LIMIT:g} %")

    remaining = total - np.cumsum(terms)
    count = harmonics[int(np.argmax(remaining < TAIL_LIMIT * total))]
    return float(np.sqrt(total)), count
