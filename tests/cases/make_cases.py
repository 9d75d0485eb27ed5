# Writes the committed test inputs in tests/cases (run once from the project root).
import numpy as np
from pathlib import Path

CASES = Path("tests/cases")
FDRIVE = 28.3e3


def table(samples, periods):
    time = np.arange(samples * periods + 1) / (FDRIVE * samples)
    phase = 2 * np.pi * FDRIVE * time
    vout = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    vbuf = 0.01 + 0.8 * vout
    vdem = np.full_like(time, 0.99 * 2 / np.pi * 0.8) * (1 + 0.05 * np.cos(2 * phase))
    vclk = 1.65 + 1.65 * np.tanh(np.sin(phase) / 0.05)
    dc = 5 * np.sin(phase)
    return [time, vout, vbuf, vdem, vclk, dc]


def lines(columns):
    rows = [" time vout vbuf vdem vclk dc"]
    for row in zip(*columns):
        rows.append(f" {row[0]:.15e}" + "".join(f" {value: .8e}" for value in row[1:]))
    return rows


def write(name, rows):
    (CASES / name).write_text("\n".join(rows) + "\n")


write("short.wave", lines(table(32, 3)))

small = lines(table(8, 2))
garbled = list(small); garbled[6] = garbled[6].replace(garbled[6].split()[2], "4.1e-0.2"); write("garbled.wave", garbled)
nan = list(small); nan[9] = nan[9].replace(nan[9].split()[1], "nan"); write("nan.wave", nan)
columns = list(small); columns[-1] = columns[-1].rsplit(" ", 2)[0]; write("columns.wave", columns)
write("header.wave", small[:1])
(CASES / "empty.wave").write_text("")

time, *rest = table(8, 2)
time = np.concatenate([[0.0], np.cumsum(np.array([1, 1, 2, 4, 8, 8, 8, 8, 8, 8, 4, 2, 1, 1, 2, 2]) * 1e-6)])
write("nonuniform.wave", lines([time] + rest))

values = {
    "gain_v_per_ff": "2.66e-03", "crossbar_gain_v_per_ff": "1.5e-03", "onoise_v": "4.07e-07",
    "en_v": "2.5e-08", "lowpass_noise_v": "6.1e-08", "demod_drive_ff": "100",
    **{f"crossbar_noise_v_h{k}": f"{2.3e-7 / (1 + 0.01 * k):.4e}" for k in range(1, 16, 2)},
}
good = [f"{name} = {value}" for name, value in values.items()]
write("bad.values", [line.replace(" = ", " ") if line.startswith("crossbar_noise_v_h5") else line for line in good])
write("duplicate.values", good[:4] + ["en_v = 2.6e-08"] + good[4:])
write("nan.values", [line.split(" = ")[0] + " = nan" if line.startswith("crossbar_noise_v_h3") else line for line in good])
write("text.values", [line.split(" = ")[0] + " = $&lowpass" if line.startswith("lowpass") else line for line in good])
write("missing.values", [line for line in good if not line.startswith("crossbar_gain")])
(CASES / "empty.values").write_text("")

# SWEEPS
# A two-pole loop gain with both poles at fu = 1 MHz, 20 points a decade from 100 Hz to 10 MHz.
frequency = 10 ** np.linspace(2, 7, 101)
loop = 1e6 / (1j * frequency) / (1 + 1j * frequency / 1e6)
sweep = [" frequency dm_db dm_phase_deg"]
sweep += [f" {f:.15e} {20 * np.log10(abs(t)): .8e} {np.degrees(np.angle(t)): .8e}" for f, t in zip(frequency, loop)]
write("sweep.wave", sweep)
falling = list(sweep); falling[40], falling[41] = falling[41], falling[40]; write("falling.wave", falling)
write("zero.wave", [sweep[0], " 0.000000000000000e+00  1.0e+02 -9.0e+01"] + sweep[1:])

model = ["delta_c_ff,demod_mv,transistor_mv"]
model += [f"{c:g},{1.39 * c:.6g}," + (f"{1.4 * c:.6g}" if c in (1, 10, 100) else "") for c in (1, 2, 5, 10, 20, 50, 100, 200, 500)]
write("sweep.csv", model)
write("header.csv", ["delta_c_ff,demod_mv"] + [line.rsplit(",", 1)[0] for line in model[1:]])
write("blank.csv", [model[0], "1,,1.4"] + model[2:])
write("garbled.csv", model[:3] + [model[3].replace("6.95", "6.9.5")] + model[4:])
write("fields.csv", model[:3] + [model[3] + ",0"] + model[4:])
write("title.csv", model[:1])
