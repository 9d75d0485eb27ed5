import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, finder, post, runs
from measure.files import finite_number, read_wave
from measure.spice import run_deck
from model import bench, fit

ROOT = Path(__file__).resolve().parent.parent
DECK = "finder_search"
CIRCUITS = ["benches/references.spice", f"benches/{DECK}.sp"]
CONFIG = ROOT / "signoff" / "rhimex.toml"
FULL_SCALE_ROW = "finder_search_residual"   # its max is 1 % of full scale, fF
NOISE_ROW = "noise_demod_held"              # its max is the noise after the demodulator, zF/rtHz

WINDOW = 256                # the logic's own M
RUN_ON = 24                 # nominal periods after done
AVERAGED = 2                # drive periods at the end of the run-on
# The two readout passes agree to the bit up to the end of the count. The comparator then turns
# off in the second, which moves its time steps and C1 - C2 by under 1 zF up to done.
SAME_EDGE_S = 1e-12
SAME_RING_FF = 0.01

# Resonance over fdrive and the offset at the comparator's input in V. The offset goes on the
# lowest resonance, whose window is longest and whose ring is smallest at its end.
CASES = {
    "low": (0.951, 0.03),
    "mid": (1.005, 0.0),
    "high": (1.049, 0.0),
}


# LIMITS

def row_limit(path, name, key="max"):
    """A limit above zero of the [[spec]] row name in a signoff configuration."""
    rows = [row for row in runs.configuration(path).rows if row.get("name") == name]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows named {name}, one expected")
    value = rows[0].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{path}: row {name} has no {key} above zero")
    return float(value)


# RECORDS

def period_mean(time, values, start, end):
    """Mean of values from start to end by the trapezoid rule, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{start:.6g} to {end:.6g} s lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return np.trapezoid(np.interp(points, time, values), points) / (end - start)


def last_periods(times, levels, end, count):
    """First and last rising edge of the last count whole periods of a scheduled clock up to end."""
    rises = finder.switched(times, levels, True)
    rises = rises[rises <= end]
    if len(rises) < count + 1:
        raise MeasureError(f"{len(rises)} rising clock edges before {end:.6g} s, {count + 1} needed")
    return rises[-count - 1], rises[-1]


def ring_at(time, values, at, length):
    """Largest departure of values from their mean over length from at."""
    span = (time >= at) & (time <= at + length)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"no samples from {at:.6g} s")
    return np.max(np.abs(values[span] - np.mean(values[span])))


def ring_amplitudes(time, values, start, end):
    """Middle time and half the peak-to-peak swing of each whole ring period between start and end."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 16:
        raise MeasureError(f"the ring window {start:.6g} to {end:.6g} s holds too few samples")
    span, ring = time[window], values[window]
    rises = finder.crossings(span, ring, np.mean(ring), True)
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} ring periods between {start:.6g} and {end:.6g} s")
    middles, amplitudes = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        period = ring[(span >= first) & (span < last)]
        middles.append(0.5 * (first + last))
        amplitudes.append(0.5 * (period.max() - period.min()))
    return np.array(middles), np.array(amplitudes)


def decay_time(times, amplitudes):
    """Time constant of an exponential envelope, from a straight line through the log of the amplitudes."""
    amplitudes = np.asarray(amplitudes, float)
    if len(amplitudes) < 3 or not np.all(amplitudes > 0):
        raise MeasureError("a decay needs three amplitudes above zero")
    slope = np.polyfit(times, np.log(amplitudes), 1)[0]
    if not slope < 0:
        raise MeasureError("the ring does not decay")
    return -1 / slope


def valid_after(residual, at, decay, limit):
    """Time after done when a residual measured at time at after done, decaying with decay, falls under limit.

    The residual is taken back to done along the ring's decay. The phase that a frequency error
    adds over that time is left out, at most 0.36 degrees in 1 ms for 1 Hz.
    """
    if not (decay > 0 and limit > 0):
        raise MeasureError(f"decay {decay:.4g} s and limit {limit:.4g} must be above zero")
    start = abs(residual) * math.exp(at / decay)
    return decay * math.log(start / limit) if start > limit else 0.0


def quadrature_error(residual, ring):
    """Angle in degrees by which a ring lies off quadrature with the demodulator clock, from its residual."""
    if not ring > 0:
        raise MeasureError(f"a ring of {ring:.4g} fF has no phase")
    return math.degrees(math.asin(max(-1.0, min(1.0, residual / ring))))


def same_edges(first, second, end, tolerance):
    """Whether two records of ring edges, (time, level) pairs, agree before end."""
    first = [edge for edge in first if edge[0] < end]
    second = [edge for edge in second if edge[0] < end]
    return len(first) == len(second) and all(
        level_a == level_b and abs(time_a - time_b) <= tolerance
        for (time_a, level_a), (time_b, level_b) in zip(first, second))


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


# PASSES

@dataclass(frozen=True)
class Setup:
    program: Path           # the logic in Icarus
    schedule: tuple         # the logic's schedule on a silent ring
    card: str               # the fitted channel model
    gain: float             # demodulated output of the model, V per fF of C1 - C2
    frequency: float
    vddl: float
    start_ns: int
    end_ns: int             # of the find's readout pass


def readout(folder, setup, schedule, resonance, offset, end_ns):
    """One readout pass in folder on a logic schedule; its ring edges."""
    folder.mkdir(parents=True, exist_ok=True)
    finder.copy_corner(folder)
    for name in CIRCUITS:
        shutil.copyfile(ROOT / name, folder / Path(name).name)
    (folder / "channel_fit.spice").write_text(setup.card)
    (folder / "case.spice").write_text(finder.sensor_card(resonance, 0.0) + f".param offset={offset:g}\n")
    (folder / "schedule.spice").write_text(finder.schedule_deck(schedule, setup.vddl, end_ns))
    run_deck(folder, DECK)
    return finder.record_edges(folder, setup.vddl)


def run_case(setup, folder, resonance, offset):
    """A whole find and its run-on after done; figures, residual record and the time of each pass."""
    folder.mkdir(parents=True, exist_ok=True)
    nominal = 1 / setup.frequency
    logic_end_ns = setup.end_ns + round(1e9 * (RUN_ON + 2) * nominal)
    seconds = {}

    # FIND
    clock = time.monotonic()
    edges = readout(folder / "find", setup, setup.schedule, resonance, offset, setup.end_ns)
    seconds["find"] = time.monotonic() - clock

    # COUNT
    clock = time.monotonic()
    counted, result = finder.run_logic(folder, setup.program, "count", setup.start_ns, logic_end_ns, "find/ring.edges")
    count_end = finder.check_count(setup.schedule, counted, result)
    seconds["count"] = time.monotonic() - clock
    wave = read_wave(folder / "find" / "finder.wave", finder.COLUMNS)
    found = finder.find_figures(wave, [edge for edge, _ in edges], counted, 1e-9 * setup.start_ns, result["period"],
                                setup.frequency, WINDOW)

    # RUN ON
    # The run-on pass takes the counted schedule whole, drive and demclk after done included.
    done = finder.switched(counted[0], counted[1]["done"], True)[0]
    run_end_ns = round(1e9 * (done + RUN_ON * nominal))
    if run_end_ns >= logic_end_ns:
        raise MeasureError(f"done at {1e3 * done:.3f} ms leaves no schedule for {RUN_ON} periods after it")
    clock = time.monotonic()
    rerun = readout(folder / "run_on", setup, counted, resonance, offset, run_end_ns)
    seconds["run_on"] = time.monotonic() - clock

    # REPEAT
    # The comparator is off in the run-on pass after the count, so its edges agree only up to there.
    clock = time.monotonic()
    checked, again = finder.run_logic(folder, setup.program, "check", setup.start_ns, logic_end_ns,
                                      "run_on/ring.edges")
    if again != result or not finder.same_until(counted, checked, 1e-9 * logic_end_ns):
        raise MeasureError("the logic on the run-on pass's ring differs from the logic on the find pass's")
    seconds["check"] = time.monotonic() - clock
    if not same_edges(edges, rerun, count_end, SAME_EDGE_S):
        raise MeasureError("the run-on pass's ring edges before the end of the count differ from the find pass's")
    after = read_wave(folder / "run_on" / "finder.wave", ["cmon", "vdem"])
    common = min(len(wave["time"]), len(after["time"]))
    up_to_done = np.flatnonzero(wave["time"][:common] <= done)
    if not np.array_equal(wave["time"][up_to_done], after["time"][up_to_done]):
        raise MeasureError("the two readout passes are sampled at different times")
    ring_change = np.max(np.abs(wave["cmon"][up_to_done] - after["cmon"][up_to_done]))
    if not ring_change <= SAME_RING_FF:
        raise MeasureError(f"C1 - C2 of the two readout passes differs by {ring_change:.3g} fF before done")

    # RESIDUAL AND DECAY
    times, levels = counted
    first, last = last_periods(times, levels["demclk"], after["time"][-1], AVERAGED)
    residual = period_mean(after["time"], after["vdem"], first, last) / setup.gain
    ring_end = ring_at(after["time"], after["cmon"], first, last - first)
    count_start = finder.count_window(finder.accepted(np.array([edge for edge, _ in edges]), finder.HOLDOFF * nominal),
                                      count_end, 2 * WINDOW)
    decay = decay_time(*ring_amplitudes(after["time"], after["cmon"], count_start, after["time"][-1]))

    return {
        **found,
        "residual_ff": residual,
        "residual_at_s": 0.5 * (first + last) - done,
        "decay_s": decay,
        "ring_done_ff": ring_at(after["time"], after["cmon"], done, nominal),
        "quadrature_deg": quadrature_error(residual, ring_end),
        "ring_change_ff": ring_change,
        "seconds": seconds,
    }


# BENCH

def figures(cases, full_scale_ff, noise_ff):
    """The bench's figures from the cases' records, by case name."""
    result = {f"error_{name}_hz": case["error_hz"] for name, case in cases.items()}
    result["worst_error_hz"] = largest([case["error_hz"] for case in cases.values()])
    result["find_time_ms"] = max(case["find_ms"] for case in cases.values())
    result["ring_min_ff"] = min(case["ring_ff"] for case in cases.values())
    result["ring_max_ff"] = max(case["ring_ff"] for case in cases.values())
    for name, case in cases.items():
        result[f"ring_{name}_ff"] = case["ring_ff"]
        result[f"find_{name}_ms"] = case["find_ms"]

    # The residual figures are those of the case with the largest residual, the valid times the longest.
    valid = {name: [1e3 * valid_after(case["residual_ff"], case["residual_at_s"], case["decay_s"], limit)
                    for limit in (full_scale_ff, noise_ff)] for name, case in cases.items()}
    worst = max(cases, key=lambda name: abs(cases[name]["residual_ff"]))
    result.update({
        "residual_ff": cases[worst]["residual_ff"],
        "residual_abs_ff": abs(cases[worst]["residual_ff"]),
        "ring_done_ff": cases[worst]["ring_done_ff"],
        "decay_ms": 1e3 * cases[worst]["decay_s"],
        "valid_1pct_ms": max(times[0] for times in valid.values()),
        "valid_noise_ms": max(times[1] for times in valid.values()),
    })
    for name, case in cases.items():
        result[f"residual_{name}_ff"] = case["residual_ff"]
        result[f"decay_{name}_ms"] = 1e3 * case["decay_s"]
        result[f"valid_noise_{name}_ms"] = valid[name][1]
        result[f"quadrature_{name}_deg"] = case["quadrature_deg"]
    return result


def main():
    post.options("Whole finds with the product window on the fitted channel model, the logic and the readout run "
                 "in passes, and the demodulated residual after done.")
    began = time.monotonic()
    folder, frequency, header, netlist = bench.corner()
    vddl = finite_number(post.environment("SIGNOFF_VDDL"), "SIGNOFF_VDDL")
    full_scale_ff = row_limit(CONFIG, FULL_SCALE_ROW)
    noise_zf = row_limit(CONFIG, NOISE_ROW)
    noise_ff = 1e-3 * noise_zf * math.sqrt(bench.BANDWIDTH_HZ)

    # FIT
    clock = time.monotonic()
    parameters = fit.fit_blocks(folder / "blocks", header, netlist, frequency)
    gain, _ = bench.chain(bench.level_folder(folder, "model", parameters, header, netlist), frequency)
    if not gain > 0:
        raise MeasureError(f"the channel model demodulates {gain:.4g} V/fF")
    fit_seconds = time.monotonic() - clock

    # SCHEDULE
    clock = time.monotonic()
    nominal_ns = 1e9 / frequency
    start_ns = round(2 * nominal_ns)
    end_ns = finder.readout_end_ns(start_ns, nominal_ns, WINDOW)
    program = finder.compile_logic(folder, WINDOW)
    schedule, _ = finder.run_logic(folder, program, "schedule", start_ns, end_ns)
    setup = Setup(program, schedule, fit.model_card(parameters), gain, frequency, vddl, start_ns, end_ns)
    logic_seconds = time.monotonic() - clock

    # FINDS
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        futures = {name: pool.submit(run_case, setup, folder / name, *case) for name, case in CASES.items()}
        cases = {name: future.result() for name, future in futures.items()}

    notes = [f"model fit and demodulated gain ({1e3 * gain:.4f} mV/fF from the model bench's chain deck on the "
             f"fitted model): {fit_seconds:.0f} s",
             f"logic compiled and its schedule on a silent ring: {logic_seconds:.0f} s"]
    for name, (resonance, offset) in CASES.items():
        case = cases[name]
        passes = ", ".join(f"{step} {seconds:.0f} s" for step, seconds in case["seconds"].items())
        notes.append(f"{name}: resonance {resonance:g} fdrive, {1e3 * offset:g} mV at the comparator, ring "
                     f"{case['ring_hz']:.2f} Hz from C1 - C2, period {case['period_hz']:.2f} Hz, {case['edges']:.0f} "
                     f"edges, passes {passes}, ring edges of both readout passes alike up to the end of the "
                     f"count and C1 - C2 within {1e3 * case['ring_change_ff']:.2g} zF up to done")
    notes += [
        f"residual: demodulated output over the last {AVERAGED} drive periods of {RUN_ON} nominal periods after done, "
        f"over the model's demodulated gain",
        f"valid times: the residual taken back to done along the measured decay, against {full_scale_ff:g} fF "
        f"(row {FULL_SCALE_ROW}) and {noise_zf:g} zF/rtHz in {bench.BANDWIDTH_HZ} Hz, {noise_ff:.3f} fF "
        f"(row {NOISE_ROW})",
        f"wall time {time.monotonic() - began:.0f} s",
    ]
    result = figures(cases, full_scale_ff, noise_ff)
    result["demod_mv_per_ff"] = 1e3 * gain
    post.report(result, notes)


if __name__ == "__main__":
    post.guard(main)
