"""Figures of a run of flow/run.sh, read from the flow's own reports and logs."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "piro_logic" / "base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(Exception):
    pass


def worst_slacks(text):
    """Worst setup and hold slack of a report.tcl log, in ns."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"unparsed worst slack {kind} '{found[0]}'")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def unannotated_drivers(text):
    """Drivers with a load but without parasitics, as report.tcl counts them."""
    counts = re.findall(r"^unannotated_loaded_drivers = (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowReportError("no count of drivers without parasitics")
    return int(counts[0])


def derate_pct(sdc_text):
    """Smallest early and late derate, in percent, that covers cells and nets on data and clock paths."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) < 3 or not re.fullmatch(NUMBER, words[-1]):
            raise FlowReportError(f"unparsed derate '{line.strip()}'")
        flags = set(words[1:-1])
        value = float(words[-1])
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        delays = [delay for delay in ("cell", "net") if f"-{delay}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in flags] or ["data", "clock"]
        if len(sides) != 1 or flags - {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock"}:
            raise FlowReportError(f"unparsed derate '{line.strip()}'")
        for delay in delays:
            for path in paths:
                factors[(sides[0], delay, path)] = value
    percents = []
    for side in ("early", "late"):
        for delay in ("cell", "net"):
            for path in ("data", "clock"):
                if (side, delay, path) not in factors:
                    raise FlowReportError(f"no {side} derate on {delay} delays of {path} paths")
                factor = factors[(side, delay, path)]
                percents.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return min(percents)


def route_count(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"no {key} in the routing metrics")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"unparsed {key} {value!r}")
    return value


def route_violations(metrics):
    """Violations left after detailed routing, from the flow's metrics of that step."""
    return route_count(metrics, "detailedroute__route__drc_errors")


def antenna_nets(metrics):
    """Nets that break the antenna rules after detailed routing, as the router's last check counts them."""
    return route_count(metrics, "detailedroute__antenna__violating__nets")


def cpu_seconds(logs):
    """Sum of the CPU time that every step of the flow logged."""
    total = 0.0
    steps = 0
    for log in sorted(Path(logs).glob("*.log")):
        for user, system in re.findall(rf"CPU time: user {NUMBER} sys {NUMBER}", log.read_text()):
            total += float(user) + float(system)
            steps += 1
    if steps == 0:
        raise FlowReportError(f"no CPU time in {logs}")
    return total


def read_json(path):
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return json.loads(path.read_text())


def figures(work):
    work = Path(work)
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN
    out = {}

    route = read_json(logs / "5_2_route.json")
    out["route_violations"] = route_violations(route)
    out["antenna_nets"] = antenna_nets(route)
    sdc = results / "6_final.sdc"
    if not sdc.is_file():
        raise FlowReportError(f"missing {sdc}")
    out["derate_pct"] = round(derate_pct(sdc.read_text()), 3)

    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        if not log.is_file():
            raise FlowReportError(f"missing {log}")
        text = log.read_text()
        if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
            raise FlowReportError(f"errors in {log}")
        missing = unannotated_drivers(text)
        if missing:
            raise FlowReportError(f"{missing} drivers without parasitics at the {corner} corner")
        setup, hold = worst_slacks(text)
        out[f"setup_slack_{corner}_ns"] = setup
        out[f"hold_slack_{corner}_ns"] = hold

    final = read_json(logs / "6_report.json")
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("cell_area_um2", "finish__design__instance__area__stdcell"),
                      ("core_area_um2", "finish__design__core__area")):
        if key not in final:
            raise FlowReportError(f"no {key} in the final metrics")
        out[name] = final[key]
    out["flow_cpu_s"] = round(cpu_seconds(logs), 1)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m piro.flow_report WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except (FlowReportError, json.JSONDecodeError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
