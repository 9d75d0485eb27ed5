import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, post
from measure.files import finite_number, read_steps, read_values, read_wave
from measure.spice import run_deck

REFERENCE_HZ = 4e6          # finder's reference clock
FRACTION_BITS = 16          # of the period output, in reference cycles
PERIOD_BITS = 24
HOLDOFF = 0.25              # of a nominal period, edges closer than this to the last are ignored
SWING = 0.5                 # V, each amplifier output about its common mode in linear operation
COMMON_MODE = 0.02          # V, output common mode about its value during the count

COLUMNS = ["cmon", "outp", "outn", "idd"]
SCHEDULE = ["drive", "drive_en", "demclk", "kick_p", "kick_n", "cmp_en", "done", "fail"]


def crossings(time, values, level, rising):
    """Interpolated times where values cross level upwards (rising) or downwards."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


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


def period_frequency(period):
    """Drive frequency of the finder's period output, reference cycles with FRACTION_BITS fractional bits."""
    if not 0 < period < 2 ** PERIOD_BITS or period != int(period):
        raise MeasureError(f"the period output {period} is not a {PERIOD_BITS}-bit number above zero")
    return REFERENCE_HZ * 2 ** FRACTION_BITS / period


def read_schedule(path):
    """Times in s and levels by output of a logic schedule, 'time_ns' then one bit an output, the last line at a time standing."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    # Times never go back, so the rows stay in time order.
    rows = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 1 + len(SCHEDULE):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {1 + len(SCHEDULE)} expected")
        time = finite_number(fields[0], f"{path} line {number}")
        if rows and time < next(reversed(rows)):
            raise MeasureError(f"{path} line {number}: time goes back")
        rows[time] = fields[1:]
    if not rows:
        raise MeasureError(f"{path}: empty")
    for time, levels in rows.items():
        if any(level not in ("0", "1") for level in levels):
            raise MeasureError(f"{path}: an output is unknown at {time} ns")
    table = np.array([[int(level) for level in levels] for levels in rows.values()])
    return np.array(list(rows)) * 1e-9, dict(zip(SCHEDULE, table.T))


def switched(times, levels, rising):
    """Times at which a scheduled output rises (rising) or falls."""
    step = np.diff(levels)
    return times[1:][step > 0] if rising else times[1:][step < 0]


def ring_edges(time, ring, threshold):
    """Edge times of the comparator's logic output and the level after each, in time order."""
    edges = [(edge, 1) for edge in crossings(time, ring, threshold, True)]
    edges += [(edge, 0) for edge in crossings(time, ring, threshold, False)]
    if not edges:
        raise MeasureError("the ring output never crosses its threshold")
    return sorted(edges)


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


def find_figures(wave, edges, schedule, start, period, frequency, window):
    """Figures of one whole find from the readout's record, its ring edges in s, and the logic's schedule."""
    time = wave["time"]
    nominal = 1 / frequency
    times, levels = schedule

    done = switched(times, levels["done"], True)
    if len(done) != 1:
        raise MeasureError(f"{len(done)} done edges, one expected")
    if np.any(levels["fail"]):
        raise MeasureError("the finder raised fail")
    kick_end = max(switched(times, levels[name], False)[-1] for name in ("kick_p", "kick_n"))
    count_end = switched(times, levels["cmp_en"], False)[-1]

    ring = accepted(np.asarray(edges), HOLDOFF * nominal)
    count_start = count_window(ring, count_end, 2 * window)
    counted = np.count_nonzero((ring >= count_start) & (ring <= count_end))

    period_hz = period_frequency(period)
    ring_hz = ring_frequency(time, wave["cmon"], count_start, count_end)
    first = (time >= count_start) & (time <= count_start + nominal)
    idle = mean_between(time, wave["idd"], start - nominal, start)
    counting = mean_between(time, wave["idd"], count_start, count_end)

    return {
        "error_hz": period_hz - ring_hz,
        "period_hz": period_hz,
        "ring_hz": ring_hz,
        "ring_ff": np.max(np.abs(wave["cmon"][first] - np.mean(wave["cmon"][first]))),
        "recovery_us": 1e6 * recovery_time(time, wave["outp"], wave["outn"], kick_end, count_start),
        "comparator_ua": counting - idle,
        "edges": counted,
        "find_ms": 1e3 * (done[0] - start),
    }


# PASSES

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/finder.sv", "benches/finder_passes.sv"]
CIRCUITS = ["circuit/channel.spice", "circuit/readout.spice", "benches/references.spice", "benches/finder.sp"]
RELEASE_NS = 1000           # end of the logic's reset
EDGE_NS = 5                 # output cells' edges
INPUT_NS = 1                # input cell's delay
# The readout runs from the start through the kick, the wait and a window of M edges of each
# kind for a ring 6 % below nominal, with three periods to spare.
KICK, WAIT, SLOW = 4, 8, 1.06


def compile_logic(folder, window):
    """The finder and its pass wrapper in Icarus, with the kit's clock-gate cell."""
    cells = folder / "cells"
    program = folder / "finder.vvp"
    try:
        subprocess.run(["sh", "benches/cells.sh", str(cells)], cwd=ROOT, check=True)
        sources = [str(ROOT / name) for name in LOGIC] + sorted(str(path) for path in cells.glob("*.v"))
        subprocess.run(["iverilog", "-g2012", "-s", "finder_passes", f"-Pfinder_passes.M={window}", "-o",
                        str(program), *sources], check=True)
    except subprocess.CalledProcessError as error:
        raise MeasureError(f"the logic did not compile: {error}") from None
    return program


def run_logic(folder, program, name, start_ns, end_ns, edges=None):
    """One pass of the logic, failing on any error that it reports; its schedule and result."""
    arguments = [f"+release_ns={RELEASE_NS}", f"+start_ns={start_ns}", f"+end_ns={end_ns}",
                 f"+schedule={name}.schedule", f"+result={name}.result"]
    if edges is not None:
        arguments.append(f"+edges={edges}")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    for line in log.read_text().splitlines():
        if any(word in line.lower() for word in ("error", "warning", "sorry")):
            raise MeasureError(f"{log}: {line.strip()}")
    if status != 0:
        raise MeasureError(f"{log}: vvp exited with {status}")
    return read_schedule(folder / f"{name}.schedule"), read_values(folder / f"{name}.result", ["done", "fail", "period"])


def pwl_sources(schedule, vddl):
    """A source for each logic output that the readout takes, with the output cell's edges."""
    times, levels = schedule
    lines = []
    for name in SCHEDULE[:6]:
        points = [(0.0, levels[name][0])]
        for index in np.flatnonzero(np.diff(levels[name])) + 1:
            points += [(times[index], levels[name][index - 1]), (times[index] + EDGE_NS * 1e-9, levels[name][index])]
        values = " ".join(f"{time:.12g} {level * vddl:.6g}" for time, level in points)
        lines.append(f"v{name}_cell {name}_cell 0 pwl({values})")
        lines.append(f"r{name}_cell {name}_cell {name} 1k")
    return "\n".join(lines) + "\n"


def readout_end_ns(start_ns, nominal_ns, window):
    """End of a readout pass that holds the start, the kick, the wait and a window for the slowest ring."""
    return round(start_ns + (KICK + WAIT + SLOW * window + 3) * nominal_ns)


def copy_corner(folder):
    """The corner's model header and cell netlists in folder, under the names that the decks include."""
    for source, name in ((post.environment("SIGNOFF_HEADER"), "header.spice"),
                         (post.environment("SIGNOFF_NETLIST"), "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def sensor_card(resonance, field):
    """The sensor model's card with its resonance over fdrive and its field in T."""
    return f".model mems_model mems bfield={field:g} f0={{{resonance:.6g}*fdrive}}\n"


def schedule_deck(schedule, vddl, end_ns):
    """The logic's sources and the readout's finish time."""
    return pwl_sources(schedule, vddl) + f".csparam finish={end_ns * 1e-9:.9g}\n"


def record_edges(folder, vddl):
    """Ring edges of a readout run in folder, also written to ring.edges for the logic, each INPUT_NS late."""
    ring = read_steps(folder / "ring.wave", ["ring"])
    edges = ring_edges(ring["time"], ring["ring"], vddl / 2)
    (folder / "ring.edges").write_text("".join(f"{1e9 * time + INPUT_NS:.3f} {level}\n" for time, level in edges))
    return edges


def check_count(schedule, counted, result):
    """End of the count in s, once the logic is done and both passes switch alike up to it."""
    if result["done"] != 1 or result["fail"] != 0:
        raise MeasureError(f"the logic ended with done {result['done']:g} and fail {result['fail']:g}")
    # The readout ran on the first schedule, which holds cmp_en high past the count.
    count_end = switched(counted[0], counted[1]["cmp_en"], False)
    if len(count_end) == 0 or not same_until(schedule, counted, count_end[-1]):
        raise MeasureError("the logic's outputs before the end of the count differ between the passes")
    return count_end[-1]


def same_until(first, second, end):
    """Whether two schedules switch the same outputs at the same times before end."""
    def before(schedule):
        times, levels = schedule
        keep = times < end
        return times[keep], np.column_stack([levels[name][keep] for name in SCHEDULE])
    (times_a, levels_a), (times_b, levels_b) = before(first), before(second)
    return np.array_equal(times_a, times_b) and np.array_equal(levels_a, levels_b)


def main():
    parser = post.parser("A whole find on the readout's transistors, the logic and the readout run in passes.")
    parser.add_argument("--window", type=int, required=True, metavar="M",
                        help="rising and falling edges that the finder counts (its parameter M, a power of two)")
    parser.add_argument("--resonance", type=float, default=1.015, help="sensor resonance over fdrive")
    parser.add_argument("--field", type=float, default=0.0, help="field at the sensor, T")
    options = parser.parse_args()
    window = options.window
    if window < 4 or window & (window - 1):
        raise MeasureError(f"--window {window} must be a power of two of at least 4")
    if not 0.9 < options.resonance < 1.1:
        raise MeasureError(f"--resonance {options.resonance} lies outside 0.9 to 1.1")

    folder = post.folder()
    frequency = post.frequency()
    vddl = finite_number(post.environment("SIGNOFF_VDDL"), "SIGNOFF_VDDL")
    nominal_ns = 1e9 / frequency
    start_ns = round(2 * nominal_ns)
    end_ns = readout_end_ns(start_ns, nominal_ns, window)

    # SCHEDULE
    program = compile_logic(folder, window)
    schedule, _ = run_logic(folder, program, "schedule", start_ns, end_ns)

    # READOUT
    copy_corner(folder)
    for name in CIRCUITS:
        shutil.copyfile(ROOT / name, folder / Path(name).name)
    (folder / "sensor.spice").write_text(sensor_card(options.resonance, options.field))
    (folder / "schedule.spice").write_text(schedule_deck(schedule, vddl, end_ns))
    run_deck(folder, "finder")
    edges = record_edges(folder, vddl)

    # COUNT
    counted, result = run_logic(folder, program, "count", start_ns, end_ns, "ring.edges")
    check_count(schedule, counted, result)

    wave = read_wave(folder / "finder.wave", COLUMNS)
    post.report(find_figures(wave, [time for time, _ in edges], counted, 1e-9 * start_ns, result["period"],
                             frequency, window))


if __name__ == "__main__":
    post.guard(main)
