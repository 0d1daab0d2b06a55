import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.blocks import block_runs, oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.model_sim import CODES, model_frequencies, nearest_code
from kadro.post import settled_frequency

OSC_STOP = 81e-6
OSC_SETTLE = 10e-6
TARGET = 100e3


def transistor_frequency(folder, header, netlist, supply, code):
    name = f"osc_{code}"
    simulate(folder, name, oscillator_deck(header, netlist, OSC_STOP, code, f"{name}.txt"))
    return settled_frequency(folder, f"{name}.txt", "v(osc)", OSC_SETTLE, supply / 2, OSC_STOP) * 1e3


def error_pct(modelled, measured):
    return 100 * abs(modelled - measured) / measured


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters, figures = block_runs(folder, header, netlist)
        default = figures["trim_default"]

        # the model over every code, and the trimmed code it gives
        modelled = model_frequencies(folder, parameters, 0, CODES - 1)
        trimmed = nearest_code(modelled, TARGET)

        measured = {code: transistor_frequency(folder, header, netlist, supply, code) for code in {default, trimmed}}
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    results = {
        "freq_error_pct": error_pct(modelled[default], measured[default]),
        "model_freq_khz": modelled[default] / 1e3,
        "tran_freq_khz": measured[default] / 1e3,
        "trim_code": trimmed,
        "trim_freq_error_pct": error_pct(modelled[trimmed], measured[trimmed]),
        "trim_model_freq_khz": modelled[trimmed] / 1e3,
        "trim_tran_freq_khz": measured[trimmed] / 1e3,
        "model_code0_khz": modelled[0] / 1e3,
        "model_code255_khz": modelled[CODES - 1] / 1e3,
        **figures,
    }
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
