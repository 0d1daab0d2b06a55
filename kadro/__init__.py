from kadro.edges import Edges, find_edges
from kadro.errors import MeasureError
from kadro.jitter import JitterFigures, noise_rms, period_jitter
from kadro.logfile import read_log_figures
from kadro.loop import LoopFigures, loop_figures
from kadro.oscillator import (
    Cycles,
    OscillatorFigures,
    mean_current,
    oscillator_figures,
    settled_cycles,
    supply_change,
    temperature_drift,
)
from kadro.startup import slowest_start
from kadro.wake import WakeFigures, wake_figures
from kadro.wrdata import Table, read_wrdata
