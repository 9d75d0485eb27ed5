import numpy as np

from measure import MeasureError, post
from measure.files import read_wave

REFERENCE_HZ = 4e6          # finder's reference clock
ACCUMULATOR_BITS = 24       # NCO phase accumulator
HOLDOFF = 0.25              # of a nominal period, edges closer than this to the last are ignored
SWING = 0.5                 # V, each amplifier output about its common mode in linear operation
COMMON_MODE = 0.02          # V, output common mode about its value during the count

WORD = [f"word{bit}" for bit in range(ACCUMULATOR_BITS)]
COLUMNS = ["cmon", "outp", "outn", "ring", "start", "kickp", "kickn", "cmpen", "done", "fail", "idd", *WORD]


def crossings(time, values, level, rising):
    """Interpolated times where values cross level upwards (rising) or downwards."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def logic_edges(time, values, rising):
    """Edge times of a logic waveform, about the midpoint of its swing."""
    low, high = np.min(values), np.max(values)
    if not high - low > 0.5 * np.max(np.abs(values)):
        raise MeasureError("a logic waveform does not toggle")
    return crossings(time, values, (low + high) / 2, rising)


def accepted(edges, holdoff):
    """Edge times left after dropping every edge within holdoff of the last accepted one."""
    kept = []
    for edge in edges:
        if not kept or edge - kept[-1] >= holdoff:
            kept.append(edge)
    return np.array(kept)


def mean_period(edges):
    """Least-squares period of a run of edge times, one period apart."""
    if len(edges) < 3:
        raise MeasureError(f"a period needs three edges, got {len(edges)}")
    return np.polyfit(np.arange(len(edges)), edges, 1)[0]


def ring_frequency(time, values, start, end):
    """Frequency of a ring between start and end, averaged over its rising and falling crossings."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 16:
        raise MeasureError(f"the ring window {start:.6g} to {end:.6g} s holds too few samples")
    span, ring = time[window], values[window]
    level = np.mean(ring)
    periods = [mean_period(crossings(span, ring, level, rising)) for rising in (True, False)]
    return 2 / sum(periods)


def word_frequency(bits, high):
    """NCO frequency of a word given as its bit levels (least significant first) at one instant."""
    if len(bits) != ACCUMULATOR_BITS:
        raise MeasureError(f"the word has {len(bits)} bits, not {ACCUMULATOR_BITS}")
    levels = np.asarray(bits) / high
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise MeasureError(f"a word bit lies between the logic levels: {list(np.round(levels, 3))}")
    word = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
    return word * REFERENCE_HZ / 2 ** ACCUMULATOR_BITS


def count_window(ring_edges, stop, edges):
    """Start of the count: the first of the last edges accepted ring edges before stop."""
    before = ring_edges[ring_edges <= stop]
    if len(before) < edges:
        raise MeasureError(f"{len(before)} ring edges before the count ended, {edges} expected")
    return before[-edges]


def recovery_time(time, outp, outn, release, settled):
    """Time after release until both outputs last left linear operation about their settled common mode."""
    after = time >= release
    common = (outp + outn) / 2
    final = np.mean(common[time >= settled])
    outside = (np.abs(common - final) > COMMON_MODE) | (np.abs(outp - common) > SWING) | (np.abs(outn - common) > SWING)
    late = np.flatnonzero(after & outside)
    return 0.0 if len(late) == 0 else time[late[-1]] - release


def mean_between(time, values, start, end):
    """Mean of values over start to end, by the trapezoid rule."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {start:.6g} and {end:.6g} s")
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def find_figures(wave, frequency, window):
    """Figures of one whole find from the finder bench's record, window edges of each kind counted."""
    time = wave["time"]
    period = 1 / frequency
    high = np.max(wave["done"])

    start = logic_edges(time, wave["start"], True)
    done = logic_edges(time, wave["done"], True)
    if len(start) != 1 or len(done) != 1:
        raise MeasureError(f"{len(start)} start and {len(done)} done edges, one of each expected")
    if np.max(wave["fail"]) > high / 2:
        raise MeasureError("the finder raised fail")
    kick_end = max(logic_edges(time, wave[name], False)[-1] for name in ("kickp", "kickn"))
    count_end = logic_edges(time, wave["cmpen"], False)[-1]

    ring = wave["ring"]
    ring_edges = accepted(np.sort(np.concatenate([logic_edges(time, ring, rising) for rising in (True, False)])),
                          HOLDOFF * period)
    count_start = count_window(ring_edges, count_end, 2 * window)
    counted = np.count_nonzero((ring_edges >= count_start) & (ring_edges <= count_end))

    word_hz = word_frequency([wave[name][-1] for name in WORD], high)
    ring_hz = ring_frequency(time, wave["cmon"], count_start, count_end)
    first = (time >= count_start) & (time <= count_start + period)
    idle = mean_between(time, wave["idd"], start[0] - period, start[0])
    counting = mean_between(time, wave["idd"], count_start, count_end)

    return {
        "error_hz": word_hz - ring_hz,
        "word_hz": word_hz,
        "ring_hz": ring_hz,
        "ring_ff": np.max(np.abs(wave["cmon"][first] - np.mean(wave["cmon"][first]))),
        "recovery_us": 1e6 * recovery_time(time, wave["outp"], wave["outn"], kick_end, count_start),
        "comparator_ua": counting - idle,
        "edges": counted,
        "find_ms": 1e3 * (done[0] - start[0]),
    }


def main():
    parser = post.parser("Error of the finder's word against the sensor's ring, from finder.wave.")
    parser.add_argument("--window", type=int, required=True, metavar="M",
                        help="rising and falling edges that the finder counts (its parameter M)")
    window = parser.parse_args().window
    if window < 4 or window % 2:
        raise MeasureError(f"--window {window} must be even and at least 4")
    wave = read_wave(post.folder() / "finder.wave", COLUMNS)
    post.report(find_figures(wave, post.frequency(), window))


if __name__ == "__main__":
    post.guard(main)
