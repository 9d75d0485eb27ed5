import re

import numpy as np

from measure import MeasureError, post
from measure.files import read_values, read_wave
from measure.noise import fold_factor, input_noise_zf
from measure.periodic import demodulated_mean

NAMES = ["gain_v_per_ff", "crossbar_gain_v_per_ff", "onoise_v", "en_v", "lowpass_noise_v", "demod_drive_ff"]
LEVELS = ["outp_level_v", "outn_level_v", "bufp_level_v", "bufn_level_v", "follower_alone_level_v"]
HARMONIC = re.compile(r"crossbar_noise_v_h(\d+)")
VCM = 1.1                   # V, the stand-alone follower's input
LEVEL_TOLERANCE = 0.1       # V, of a follower output against its expected level


def follower_errors(path, levels):
    """Each follower output less its expected level, the stand-alone follower's output moved with the amplifier's.

    A follower held off by a false operating point sits far from that level, so the bench fails there.
    """
    errors = {}
    for side in ("p", "n"):
        expected = levels["follower_alone_level_v"] + levels[f"out{side}_level_v"] - VCM
        errors[side] = levels[f"buf{side}_level_v"] - expected
        if not abs(errors[side]) <= LEVEL_TOLERANCE:
            raise MeasureError(f"{path}: buf{side} sits at {levels[f'buf{side}_level_v']:.4g} V at the operating "
                               f"point, {1e3 * errors[side]:.0f} mV from its expected {expected:.4g} V")
    return errors


def demodulated_noise(path, values, demod_gain):
    """Noise fold, harmonics that hold it, and the carrier and low-pass parts (zF/rtHz) after the demodulator.

    values hold crossbar_noise_v_hK at every odd harmonic K, crossbar_gain_v_per_ff and lowpass_noise_v.
    """
    densities = {int(match[1]): value for name, value in values.items() if (match := HARMONIC.fullmatch(name))}
    if not densities:
        raise MeasureError(f"{path}: no crossbar_noise_v_h values")
    fold, harmonics = fold_factor(densities)

    # The carrier harmonics are referred through the in-phase gain to the crossbar input and the
    # low-pass noise through the demodulated gain, which includes the crossbar's load on the filter.
    carrier_zf = fold * input_noise_zf(densities[1], values["crossbar_gain_v_per_ff"])
    lowpass_zf = input_noise_zf(values["lowpass_noise_v"], demod_gain)
    return fold, harmonics, carrier_zf, lowpass_zf


def main():
    periods = post.options("Gain, input-referred noise and the estimate after the demodulator "
                           "from frontend.values and frontend.wave.", periods=4).periods
    folder = post.folder()
    values = read_values(folder / "frontend.values", NAMES + LEVELS)
    errors = follower_errors(folder / "frontend.values", values)
    for name in NAMES:
        if not values[name] > 0:
            raise MeasureError(f"{folder / 'frontend.values'}: {name} = {values[name]} must be above zero")

    wave = read_wave(folder / "frontend.wave", ["vdem"])
    demod_gain = demodulated_mean(wave["time"], wave["vdem"], post.frequency(), periods) / values["demod_drive_ff"]
    crossbar_gain = values["crossbar_gain_v_per_ff"]
    fold, harmonics, carrier_zf, lowpass_zf = demodulated_noise(folder / "frontend.values", values, demod_gain)

    post.report({
        "gain_mv_per_ff": 1e3 * values["gain_v_per_ff"],
        "noise_zf": input_noise_zf(values["onoise_v"], values["gain_v_per_ff"]),
        "en_nv": 1e9 * values["en_v"],
        "crossbar_gain_mv_per_ff": 1e3 * crossbar_gain,
        "demod_gain_mv_per_ff": 1e3 * demod_gain,
        "noise_fold": fold,
        "noise_demod_harmonics": harmonics,
        "noise_carrier_zf": carrier_zf,
        "noise_lowpass_zf": lowpass_zf,
        "noise_demod_zf": np.hypot(carrier_zf, lowpass_zf),
        "follower_level_p_mv": 1e3 * errors["p"],
        "follower_level_n_mv": 1e3 * errors["n"],
    }, notes=["noise_demod_zf is an estimate from .noise of the linear front end, folded from the odd "
              "harmonics at the crossbar input, not a periodic noise analysis",
             f"follower_level_p_mv and _n_mv: each follower output at the operating point less the level of a "
             f"follower held at {VCM} V, moved with the amplifier output; the bench fails beyond "
             f"{1e3 * LEVEL_TOLERANCE:.0f} mV"])


if __name__ == "__main__":
    post.guard(main)
