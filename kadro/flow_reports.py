import json
import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from kadro.errors import MeasureError
from kadro.logfile import NUMBER

PLATFORM = "sky130hd"
DESIGN = "kadro_qual"
VARIANT = "base"
CORNERS = ("slow", "fast")

# electrical rule and endpoint counts of the final report, each already the worst over both corners
DRV_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)

# a slack this large is OpenSTA's infinity: nothing was timed
UNTIMED = 1e20


@dataclass
class Timing:
    setup_ns: float
    hold_ns: float
    setup_tns_ns: float
    hold_tns_ns: float
    setup_violations: int
    hold_violations: int


@dataclass
class FlowFigures:
    router_violations: int
    drc_items: int
    drv_violations: int
    final: Timing
    corners: dict

    @property
    def violations(self):
        return self.router_violations + self.drc_items + self.drv_violations

    @property
    def setup_slack_ns(self):
        return min(timing.setup_ns for timing in [self.final, *self.corners.values()])

    @property
    def hold_slack_ns(self):
        return min(timing.hold_ns for timing in [self.final, *self.corners.values()])


def read_text(path):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def read_json(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: holds no object of metrics")
    return data


def metric(data, path, name, kind=float):
    if name not in data:
        raise MeasureError(f"{path}: no metric {name}")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is {value}, not a finite number")
    if kind is int:
        if value != int(value) or value < 0:
            raise MeasureError(f"{path}: {name} is {value!r}, not a count")
        return int(value)
    if abs(value) >= UNTIMED:
        raise MeasureError(f"{path}: {name} is {value:g}, so no path was timed")
    return float(value)


def checked_timing(timing, source):
    """The timing, once its worst slack, tns and count of violating endpoints agree."""
    for side in ("setup", "hold"):
        worst = getattr(timing, f"{side}_ns")
        total = getattr(timing, f"{side}_tns_ns")
        count = getattr(timing, f"{side}_violations")
        if total > 0:
            raise MeasureError(f"{source}: {side} tns is {total:g}, above zero")
        if (count > 0) != (total < 0) or (worst > 0 and count > 0) or (worst < 0 and count == 0):
            raise MeasureError(f"{source}: {side} slack {worst:g} disagrees with tns {total:g} "
                               f"and {count} violating endpoints")
    return timing


def router_violations(log_path, metrics_path):
    """Violations left by the detailed router, from its log and its metrics, which must agree."""
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", read_text(log_path))
    if not found:
        raise MeasureError(f"{log_path}: no line gives the number of violations (DRT-0199)")
    if not re.fullmatch(r"\d+", found[-1]):
        raise MeasureError(f"{log_path}: the last number of violations is {found[-1]!r}, not a count")
    from_log = int(found[-1])
    from_metrics = metric(read_json(metrics_path), metrics_path, "detailedroute__route__drc_errors", int)
    if from_log != from_metrics:
        raise MeasureError(f"{log_path} gives {from_log} router violations, {metrics_path} gives {from_metrics}")
    return from_log


def drc_items(path):
    """Items in KLayout's report database; each item is one marker, whatever values it holds."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: not a KLayout report database ({error})") from None
    if root.tag != "report-database":
        raise MeasureError(f"{path}: the root is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise MeasureError(f"{path}: no <items> section")
    return len(items.findall("item"))


def final_report(path):
    """Worst slack, tns and violation counts over both corners, and the sum of the drv counts."""
    data = read_json(path)
    timing = Timing(
        setup_ns=metric(data, path, "finish__timing__setup__ws"),
        hold_ns=metric(data, path, "finish__timing__hold__ws"),
        setup_tns_ns=metric(data, path, "finish__timing__setup__tns"),
        hold_tns_ns=metric(data, path, "finish__timing__hold__tns"),
        setup_violations=metric(data, path, "finish__timing__drv__setup_violation_count", int),
        hold_violations=metric(data, path, "finish__timing__drv__hold_violation_count", int),
    )
    drv = sum(metric(data, path, name, int) for name in DRV_COUNTS)
    return checked_timing(timing, path), drv


def corner_timing(path, corner):
    """Worst slack, tns and violation counts of one corner timed alone."""
    text = read_text(path)
    error = re.search(r"(?m)^(?:Error|\[ERROR).*$", text)
    if error:
        raise MeasureError(f"{path}: {error[0].strip()}")
    heading = re.search(r"(?m)^corner (\S+)", text)
    if not heading or heading[1] != corner:
        raise MeasureError(f"{path}: no heading for the {corner} corner")

    def figure(pattern, kind):
        found = re.findall(rf"(?m)^{pattern} (\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines give '{pattern}', not one")
        value = found[0]
        if kind is int:
            if not re.fullmatch(r"\d+", value):
                raise MeasureError(f"{path}: '{pattern}' is {value!r}, not a count")
            return int(value)
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise MeasureError(f"{path}: '{pattern}' is {value!r}, not a finite number")
        if abs(float(value)) >= UNTIMED:
            raise MeasureError(f"{path}: '{pattern}' is {value}, so no path was timed")
        return float(value)

    timing = Timing(
        setup_ns=figure("worst slack max", float),
        hold_ns=figure("worst slack min", float),
        setup_tns_ns=figure("tns max", float),
        hold_tns_ns=figure("tns min", float),
        setup_violations=figure("setup violation count", int),
        hold_violations=figure("hold violation count", int),
    )
    return checked_timing(timing, path)


def flow_figures(logs, reports, corners=CORNERS):
    """The figures of one run from its log and report folders."""
    logs, reports = Path(logs), Path(reports)
    final, drv = final_report(logs / "6_report.json")
    timings = {corner: corner_timing(reports / f"6_timing_{corner}.rpt", corner) for corner in corners}
    return FlowFigures(
        router_violations=router_violations(logs / "5_2_route.log", logs / "5_2_route.json"),
        drc_items=drc_items(reports / "6_drc.lyrdb"),
        drv_violations=drv,
        final=final,
        corners=timings,
    )


def run_figures(work):
    """The figures of a run of flow/run.sh into the folder work."""
    work = Path(work)
    tail = Path(PLATFORM, DESIGN, VARIANT)
    return flow_figures(work / "logs" / tail, work / "reports" / tail)
