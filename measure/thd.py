from measure import MeasureError, post
from measure.files import read_wave
from measure.periodic import demodulated_mean, harmonic, thd_dbc, whole_periods


def main():
    periods = post.options("THD and full-scale demodulation error from thd.wave and thd_small.wave.",
                           periods=4).periods
    frequency = post.frequency()
    folder = post.folder()
    full = read_wave(folder / "thd.wave", ["vout", "vbuf", "vdem"])
    small = read_wave(folder / "thd_small.wave", ["vout", "vdem"])

    window = whole_periods(full["time"], frequency, periods)
    time, vout, vbuf = (full[name][window] for name in ["time", "vout", "vbuf"])

    # The demodulated gain at full scale against the gain at the small drive shows
    # whether the transmission gates and the followers hold over the whole swing.
    amplitudes, gains = [], []
    for wave in (full, small):
        window = whole_periods(wave["time"], frequency, periods)
        fundamental = abs(harmonic(wave["time"][window], wave["vout"][window], frequency, 1))
        if not fundamental > 0:
            raise MeasureError("vout has no fundamental at fdrive")
        amplitudes.append(fundamental)
        gains.append(demodulated_mean(wave["time"], wave["vdem"], frequency, periods) / fundamental)
    if not gains[1] > 0:
        raise MeasureError(f"the demodulated gain at the small drive is {gains[1]:.4g}, not above zero")

    post.report({
        "thd_dbc": thd_dbc(time, vout, frequency),
        "thd_buffered_dbc": thd_dbc(time, vbuf, frequency),
        "fullscale_demod_error_pct": 100 * (gains[0] / gains[1] - 1),
        "amplitude_v": amplitudes[0],
    })


if __name__ == "__main__":
    post.guard(main)
