import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.blocks import block_runs, delay_at, oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.model_sim import model_frequency
from kadro.post import settled_frequency

OSC_STOP = 81e-6
OSC_SETTLE = 10e-6


def transistor_frequency(folder, header, netlist, supply):
    simulate(folder, "osc", oscillator_deck(header, netlist, OSC_STOP))
    return settled_frequency(folder, "osc.txt", "v(osc)", OSC_SETTLE, supply / 2, OSC_STOP) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters, bias = block_runs(folder, header, netlist)
        modelled = model_frequency(folder, parameters)
        measured = transistor_frequency(folder, header, netlist, supply)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    slope = parameters["ICHARGE"] / parameters["CRAMP"]
    slopes = [parameters[f"SLOPE_{name}"] for name in ("LOW", "MID", "HIGH")]
    delays = [parameters[f"DELAY_{name}"] for name in ("LOW", "MID", "HIGH")]
    figures = {
        "freq_error_pct": 100 * abs(modelled - measured) / measured,
        "model_freq_khz": modelled / 1e3,
        "tran_freq_khz": measured / 1e3,
        "vtrip_v": parameters["VTRIP"],
        "vgs1_v": bias["vgs1"],
        "vtrip_offset_mv": 1e3 * (parameters["VTRIP"] - bias["vgs1"]),
        "icharge_ua": parameters["ICHARGE"] * 1e6,
        "cramp_pf": parameters["CRAMP"] * 1e12,
        "slope_v_per_us": slope * 1e-6,
        "delay_ns": delay_at(slopes, delays, slope) * 1e9,
        "ref_start_us": parameters["REF_START"] * 1e6,
    }
    for name, slope_value, delay in zip(("low", "mid", "high"), slopes, delays):
        figures[f"slope_{name}_v_per_us"] = slope_value * 1e-6
        figures[f"delay_{name}_ns"] = delay * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
