from measure import MeasureError, post
from measure.files import read_wave
from measure.periodic import demodulated_mean, envelope_change, harmonic, period_amplitudes, whole_periods


def demodulated_per_ff(path, frequency, periods):
    """Demodulated output (V per fF of C1 - C2 peak), the C1 - C2 peak (fF) and the chain wave."""
    wave = read_wave(path, ["vdem", "dc"])
    time, vdem, dc = wave["time"], wave["vdem"], wave["dc"]
    window = whole_periods(time, frequency, periods)
    peak = abs(harmonic(time[window], dc[window], frequency, 1))
    if not peak > 0:
        raise MeasureError(f"{path}: dc has no fundamental at fdrive")
    return demodulated_mean(time, vdem, frequency, periods) / peak, peak, wave


def main():
    periods = post.options("Demodulated output per fF of C1 - C2 from chain.wave.", periods=8).periods
    frequency = post.frequency()
    gain, peak, wave = demodulated_per_ff(post.folder() / "chain.wave", frequency, periods)

    # The sign is kept: a negative figure means that the demodulator inverts.
    post.report({
        "demod_mv_per_ff": 1e3 * gain,
        "dc_peak_ff": peak,
        "envelope_change_pct": 100 * envelope_change(period_amplitudes(wave["time"], wave["dc"], frequency)),
    })


if __name__ == "__main__":
    post.guard(main)
