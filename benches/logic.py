import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.blocks import default_trim_code
from kadro.errors import MeasureError
from kadro.model_sim import MODEL, MODEL_PARAMETERS, run_model

ROOT = Path(__file__).resolve().parents[1]
QUALIFIER = ROOT / "rtl/kadro_qual.sv"
LOGIC_BENCH = ROOT / "benches/kadro_logic_tb.sv"
RESET_BENCH = ROOT / "benches/kadro_reset_tb.sv"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def count(figures, name, source):
    value = figures[name]
    if not value.is_integer() or value < 0:
        raise MeasureError(f"{source} gives {name} = {value:g}, not a count")
    return int(value)


def logic_figures(folder, parameters, qualifier=QUALIFIER, bench=LOGIC_BENCH):
    folder = Path(folder)
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"the block runs give no {', '.join(missing)}")
    model_parameters = {name: parameters[name] for name in MODEL_PARAMETERS}

    # the macro runs at the reset value of the trim register
    model_parameters["TRIM"] = default_trim_code()
    logic = run_model(folder / "logic", bench, [qualifier, MODEL], model_parameters,
                      "kadro_logic_tb", ["failures", "checks"])
    reset = run_model(folder / "reset", RESET_BENCH, [qualifier], {},
                      "kadro_reset_tb", ["unknown_outputs", "checks"])

    logic_checks = count(logic, "checks", "kadro_logic_tb")
    reset_checks = count(reset, "checks", "kadro_reset_tb")
    if logic_checks == 0 or reset_checks == 0:
        raise MeasureError(f"a bench made no checks: kadro_logic_tb {logic_checks}, kadro_reset_tb {reset_checks}")

    figures = {
        "failures": count(logic, "failures", "kadro_logic_tb"),
        "unknown_outputs": count(reset, "unknown_outputs", "kadro_reset_tb"),
        "checks": logic_checks + reset_checks,
    }
    figures.update({f"param_{name}": float(value) for name, value in model_parameters.items()})
    return figures


def main():
    from kadro.blocks import block_parameters

    environment = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
        environment[name] = os.environ[name]

    folder = Path(environment["SIGNOFF_DIR"])
    try:
        parameters = block_parameters(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        figures = logic_figures(folder, parameters)
    except MeasureError as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
