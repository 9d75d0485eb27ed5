import csv

from measure import MeasureError, post
from measure.files import read_values
from measure.spice import run_deck
from model import fit
from model.bench import IDRIVE, FULL_SCALE_V, chain, corner, drive, level_folder

REFERENCE_FF = 100          # C1 - C2 peak at IDRIVE
MODEL_FF = [1, 2, 5, 10, 20, 50, 100, 200]
TRANSISTOR_FF = [10, 100]   # and full scale


def main():
    post.options("Demodulated output against the C1 - C2 amplitude, model from 1 fF to full scale, "
                 "transistors at three points.")
    folder, frequency, header, netlist = corner()
    parameters = fit.fit_blocks(folder / "blocks", header, netlist, frequency)

    # Full scale is 1.0 V peak at the OTA outputs, at the model's gain at this corner.
    model = level_folder(folder, "model", parameters, header, netlist)
    run_deck(model, "noise")
    gain = read_values(model / "noise.values", ["gain_v_per_ff"])["gain_v_per_ff"]
    if not gain > 0:
        raise MeasureError(f"the model's gain is {gain} V/fF")
    full_scale = FULL_SCALE_V / gain

    transistors = level_folder(folder, "transistors", None, header, netlist)
    rows = []
    for target in MODEL_FF + [full_scale]:
        current = IDRIVE * target / REFERENCE_FF
        drive(model, current)
        model_gain, model_peak = chain(model, frequency)
        transistor = ""
        if target in TRANSISTOR_FF or target == full_scale:
            drive(transistors, current)
            transistor_gain, transistor_peak = chain(transistors, frequency)
            transistor = f"{1e3 * transistor_gain * transistor_peak:.6g}"
        rows.append({"delta_c_ff": f"{model_peak:.6g}", "demod_mv": f"{1e3 * model_gain * model_peak:.6g}",
                     "transistor_mv": transistor})

    with open(folder / "sweep.csv", "w", newline="") as stream:
        table = csv.DictWriter(stream, ["delta_c_ff", "demod_mv", "transistor_mv"])
        table.writeheader()
        table.writerows(rows)

    def per_ff(row, column):
        return float(row[column]) / float(row["delta_c_ff"])

    small = next(row for row in rows if row["transistor_mv"])
    largest = rows[-1]
    model_linearity = max(abs(per_ff(row, "demod_mv") / per_ff(small, "demod_mv") - 1) for row in rows)
    post.report({
        "full_scale_ff": full_scale,
        "model_fullscale_mv": float(largest["demod_mv"]),
        "transistor_fullscale_mv": float(largest["transistor_mv"]),
        "model_linearity_pct": 100 * model_linearity,
        "transistor_compression_pct": 100 * (per_ff(largest, "transistor_mv") / per_ff(small, "transistor_mv") - 1),
        "fullscale_error_pct": 100 * (float(largest["demod_mv"]) / float(largest["transistor_mv"]) - 1),
    }, notes=[f"sweep.csv: C1 - C2 peak (fF), model output (mV), transistor output (mV) at {len(rows)} amplitudes"])


if __name__ == "__main__":
    post.guard(main)
