import math
import numbers
import re
import subprocess
from pathlib import Path

from kadro.errors import MeasureError
from kadro.logfile import NUMBER
from kadro.trim import CODES

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY_BENCH = ROOT / "benches/kadro_model_freq_tb.sv"
MODEL = ROOT / "model/kadro_model.sv"
SIMULATION_TIMEOUT_S = 600

MODEL_PARAMETERS = (
    "R_OPEN", "R_BIT0", "R_BIT1", "R_BIT2", "R_BIT3", "R_BIT4", "R_BIT5", "R_BIT6", "R_BIT7",
    "VGS1_OPEN", "VGS1_SWING", "VTRIP_OPEN", "MIRROR", "CRAMP",
    "SLOPE_LOW", "SLOPE_MID", "SLOPE_HIGH", "STEP_LOW", "STEP_MID", "STEP_HIGH",
    "DELAY_LOW", "DELAY_MID", "DELAY_HIGH", "REF_START",
)


def parameter_text(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasureError(f"parameter {name} is {value!r}, not a finite number")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    return repr(float(value))


def read_figures(text, names, source="the simulation"):
    """One finite number for each name, from lines `name = value`."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
        if not found:
            raise MeasureError(f"{source} gives no line {name} = ...")
        if len(found) > 1:
            raise MeasureError(f"{source} gives {name} {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise MeasureError(f"{source} gives {name} as {found[0]!r}, not a finite number")
        figures[name] = float(found[0])
    return figures


def run_model(folder, bench, sources, parameters, top, figures=()):
    """Compile and run one Icarus bench in folder; returns the named figures of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    command = ["iverilog", "-g2012", "-I", str(MODEL.parent), "-s", top, "-o", str(binary)]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={parameter_text(name, value)}"]
    command += [str(Path(bench).resolve()), *(str(Path(source).resolve()) for source in sources)]

    try:
        build = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
        if build.returncode == 0:
            run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                                 timeout=SIMULATION_TIMEOUT_S)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{top}: {Path(error.cmd[0]).name} ran past {SIMULATION_TIMEOUT_S} s") from None

    if build.returncode != 0:
        log.write_text(" ".join(command) + "\n" + build.stdout + build.stderr)
        raise MeasureError(f"{top} does not compile, see {log}")

    text = run.stdout + run.stderr
    log.write_text(text)
    if re.search(r"(?m)^(FATAL|ERROR)\b", text):
        raise MeasureError(f"{top} stopped on an error, see {log}")
    if run.returncode != 0:
        raise MeasureError(f"{top} exited with {run.returncode}, see {log}")
    return read_figures(text, figures, str(log))


def model_frequencies(folder, parameters, first, last):
    """The model's frequency in Hz over whole settled periods at each code from first to last, in one run."""
    if not 0 <= first <= last < CODES:
        raise MeasureError(f"codes {first} to {last} do not lie within 0 to {CODES - 1}")
    codes = range(first, last + 1)
    figures = run_model(folder, FREQUENCY_BENCH, [MODEL], {**parameters, "FIRST_CODE": first, "LAST_CODE": last},
                        "kadro_model_freq_tb", [f"model_freq_hz_{code}" for code in codes])
    return {code: figures[f"model_freq_hz_{code}"] for code in codes}


def model_frequency(folder, parameters, code):
    return model_frequencies(folder, parameters, code, code)[code]


def nearest_code(frequencies, target):
    """The code whose frequency lies nearest target; of two equally near, the lower code."""
    if not frequencies:
        raise MeasureError("no frequency to choose a code from")
    return min(frequencies, key=lambda code: (abs(frequencies[code] - target), code))
