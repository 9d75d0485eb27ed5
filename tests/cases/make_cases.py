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
