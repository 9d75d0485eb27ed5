import math
import re
from pathlib import Path

from measure import MeasureError, post
from measure.chain import demodulated_per_ff
from measure.files import read_values
from measure.frontend import demodulated_noise
from measure.noise import input_noise_zf
from measure.spice import run_deck
from model import fit

ROOT = Path(__file__).resolve().parent.parent
PERIODS = 8                 # demodulated mean over the last whole periods of the chain run
IDRIVE = 10e-6              # A, about 100 fF peak of C1 - C2, as in the chain bench
FULL_SCALE_V = 1.0          # peak differential at the OTA outputs
BANDWIDTH_HZ = 10
VCM = 1.1                   # V, the bench's common mode

DUT = """.subckt dut vdd vss iref vcm clk inp inn outp outn demp demn
{body}
.ends dut
"""
TRANSISTORS = "xchannel vdd vss iref vcm clk inp inn outp outn demp demn bufp bufn channel"
MODEL = f"nchannel vdd vss iref vcm clk inp inn outp outn demp demn bufp bufn {fit.MODEL}"


def corner():
    """Run folder, drive frequency, and the corner's header and cell netlists that signoff gives the command."""
    header, netlist = (Path(post.environment(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return post.folder(), post.frequency(), header, netlist


def level_folder(folder, name, parameters, header, netlist):
    """A run folder for one netlist level, its dut being the transistors or the fitted model."""
    path = folder / name
    fit.prepare(path, header, netlist)
    if parameters is None:
        text = (ROOT / "circuit" / "channel.spice").read_text() + DUT.format(body=TRANSISTORS)
    else:
        text = fit.model_card(parameters) + DUT.format(body=MODEL)
    (path / "dut.spice").write_text(text)
    drive(path, IDRIVE)
    return path


def drive(path, current):
    """Set the sensor's drive current for the next chain run in path."""
    (path / "drive.spice").write_text(f".param idrive={current:.6g}\n")


def chain(path, frequency):
    """Demodulated output in V per fF of C1 - C2, and the C1 - C2 peak in fF, from a chain run in path."""
    run_deck(path, "chain")
    gain, peak, _ = demodulated_per_ff(path / "chain.wave", frequency, PERIODS)
    return gain, peak


KICK = ["separation_v", "outp_v", "outn_v", "outp_max_v", "outn_max_v", "outp_min_v", "outn_min_v", "demp_max_v",
        "demn_max_v"]


def kick(path):
    """Stator separation and outputs at the end of a kick on inp, and their extremes during it, from a kick run."""
    run_deck(path, "kick")
    values = read_values(path / "kick.values", KICK)
    return {
        **values,
        "out_max_v": max(values["outp_max_v"], values["outn_max_v"]),
        "out_min_v": min(values["outp_min_v"], values["outn_min_v"]),
        "dem_max_v": max(values["demp_max_v"], values["demn_max_v"]),
    }


def dynamic_range(path, demod_gain):
    """Front-end gain, input noise and the range in BANDWIDTH_HZ after the demodulator, from .noise on the model."""
    run_deck(path, "noise")
    values = read_values(path / "noise.values", ["gain_v_per_ff", "crossbar_gain_v_per_ff", "onoise_v",
                                                 "lowpass_noise_v"])
    if not values["gain_v_per_ff"] > 0:
        raise MeasureError(f"{path / 'noise.values'}: gain {values['gain_v_per_ff']} V/fF")
    fold, harmonics, carrier_zf, lowpass_zf = demodulated_noise(path / "noise.values", values, demod_gain)
    noise_demod_zf = math.hypot(carrier_zf, lowpass_zf)

    # Full scale is a carrier of FULL_SCALE_V at the OTA outputs, stated in fF of C1 - C2.
    full_scale_ff = FULL_SCALE_V / values["gain_v_per_ff"]
    noise_zf = noise_demod_zf * math.sqrt(BANDWIDTH_HZ)
    return {
        "gain_mv_per_ff": 1e3 * values["gain_v_per_ff"],
        "noise_zf": input_noise_zf(values["onoise_v"], values["gain_v_per_ff"]),
        "noise_demod_zf": noise_demod_zf,
        "noise_fold": fold,
        "full_scale_ff": full_scale_ff,
        "dr_db": 20 * math.log10(1e6 * full_scale_ff / noise_zf),
    }


def main():
    post.options("Fit the channel model at the corner and compare it with the transistors.")
    folder, frequency, header, netlist = corner()
    if not re.search(r"^\.subckt\s+kick\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{netlist} holds no kick cell; the bench's cell list must name it")

    # FIT
    blocks = folder / "blocks"
    parameters = fit.fit_blocks(blocks, header, netlist, frequency)
    level = read_values(blocks / "core.values", ["out_level_v"])["out_level_v"]

    # CHAIN ON BOTH LEVELS
    transistor_path = level_folder(folder, "transistors", None, header, netlist)
    transistor_gain, _ = chain(transistor_path, frequency)
    model_path = level_folder(folder, "model", parameters, header, netlist)
    model_gain, _ = chain(model_path, frequency)
    if not transistor_gain > 0:
        raise MeasureError(f"the transistors demodulate {transistor_gain} V/fF")

    # KICK ON BOTH LEVELS
    transistor_kick = kick(transistor_path)
    model_kick = kick(model_path)

    ranges = dynamic_range(model_path, model_gain)
    figures = {
        "demod_error_pct": 100 * (model_gain / transistor_gain - 1),
        "transistor_mv_per_ff": 1e3 * transistor_gain,
        "model_mv_per_ff": 1e3 * model_gain,
        **ranges,
        **fit.figures(parameters, frequency),
        "core_out_mv": 1e3 * (level - VCM),
        "kick_separation_v": model_kick["separation_v"],
        "transistor_kick_separation_v": transistor_kick["separation_v"],
        **{f"{level}kick_{name}": record[name] for level, record in (("", model_kick), ("transistor_", transistor_kick))
           for name in ("out_max_v", "out_min_v", "dem_max_v")},
    }
    notes = fit.explain(parameters, frequency) + [
        f"core_out_mv: outp against vcm at the operating point of the fit, {1e3 * (level - VCM):.1f} mV; the model "
        "holds its outputs at vcm",
        f"dr_db is an estimate: full scale {ranges['full_scale_ff']:.0f} fF of C1 - C2 (1.0 V peak at the OTA "
        f"outputs at this corner's model gain) over the noise after the demodulator in {BANDWIDTH_HZ} Hz, "
        "from .noise on the model folded over the odd harmonics",
        f"kick_separation_v: |inp - inn| after 5 us with kick_p high, the kick cell's switches on the model's "
        f"inputs with the 2 pF stators and 1 pF of sensor at rest on each, {model_kick['separation_v']:.3f} V on the "
        f"model and {transistor_kick['separation_v']:.3f} V (transistor_kick_separation_v) on the transistors; "
        f"outp and outn end at {model_kick['outp_v']:.2f} and {model_kick['outn_v']:.2f} V on the model and at "
        f"{transistor_kick['outp_v']:.2f} and {transistor_kick['outn_v']:.2f} V on the transistors",
        f"kick_out_max_v and kick_out_min_v: highest and lowest of outp and outn during the kick run, "
        f"{model_kick['out_min_v']:.2f} to {model_kick['out_max_v']:.2f} V on the model against "
        f"{transistor_kick['out_min_v']:.2f} to {transistor_kick['out_max_v']:.2f} V on the transistors "
        f"(transistor_kick_out_min_v, transistor_kick_out_max_v), the model held to the fitted output range; "
        f"kick_dem_max_v, the highest demodulated node, {model_kick['dem_max_v']:.2f} V on the model against "
        f"{transistor_kick['dem_max_v']:.2f} V on the transistors",
    ]
    post.report(figures, notes)


if __name__ == "__main__":
    post.guard(main)
