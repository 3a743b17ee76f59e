import argparse
import math
import re
import sys

CLOCKS = ("clk_ref", "lo")
SECTIONS = ["derate", "annotation", "unconstrained"] + [
    f"{check} {clock}" for clock in CLOCKS for check in ("setup", "hold")
] + ["end"]
ENDPOINT = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$"
)
TABLE_LINES = (
    re.compile(r"^(max|min)_delay/(setup|hold) group \S.*$"),
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)
# the clock tree's dummy loads, whose outputs are left open
DUMMY_LOAD = re.compile(r"^clkload\d+/\S+$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")


def route_violations(log_text, drc_text):
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the detailed router's log has no violation count")
    if re.search(r"\[ERROR DRT-\d+\]", log_text):
        raise ReportError("the detailed router stopped with an error")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != final:
        raise ReportError(
            f"the router's final count ({final}) and its DRC report ({listed}) disagree"
        )
    return final


def split_sections(text):
    sections = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("## "):
            name = line[3:].strip()
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = []
        elif line.strip():
            if name is None:
                raise ReportError(f"line {number} before any section: {line}")
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError("missing sections: " + ", ".join(missing))
    extra = [name for name in sections if name not in SECTIONS]
    if extra:
        raise ReportError("unknown sections: " + ", ".join(extra))
    if sections["end"]:
        raise ReportError("lines after the end marker")
    return sections


def derate_pct(lines):
    # each global derate line: early or late, its delay kinds, its value
    covered = {}
    for line in lines:
        if "[" in line:
            # a derate on named objects is not a global one
            continue
        words = line.split()
        if words[0] != "set_timing_derate" or len(words) < 3:
            raise ReportError(f"unparsed derate line: {line}")
        flags = words[1:-1]
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"unparsed derate line: {line}")
        unknown = set(flags) - {"-early", "-late", "-cell_delay", "-net_delay",
                                "-cell_check", "-clock", "-data", "-rise", "-fall"}
        if unknown:
            raise ReportError(f"unparsed derate line: {line}")
        if "-rise" in flags or "-fall" in flags or "-clock" in flags or "-data" in flags:
            raise ReportError(f"a derate for one edge or path kind only: {line}")
        sides = [side for side in ("-early", "-late") if side in flags]
        if len(sides) != 1:
            raise ReportError(f"unparsed derate line: {line}")
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["-cell_delay", "-net_delay"]
        for kind in kinds:
            covered[(sides[0], kind)] = value
    percents = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in covered:
                raise ReportError(f"no {side[1:]} derate on {kind[1:].replace('_', ' ')}")
            value = covered[(side, kind)]
            percents.append((value - 1.0 if side == "-late" else 1.0 - value) * 100.0)
    return round(min(percents), 6)


def check_annotation(lines):
    expected = None
    pins = []
    for line in lines:
        found = re.match(r"^Found (\d+) (partially )?unannotated drivers\.$", line)
        if found:
            if found.group(2):
                if int(found.group(1)):
                    raise ReportError(f"{found.group(1)} drivers partially without parasitics")
            elif expected is None:
                expected = int(found.group(1))
            continue
        pin = line.strip()
        if not re.match(r"^\S+$", pin):
            raise ReportError(f"unparsed annotation line: {line}")
        pins.append(pin)
    if expected is None or expected != len(pins):
        raise ReportError("unparsed parasitic annotation report")
    loaded = [pin for pin in pins if not DUMMY_LOAD.match(pin)]
    if loaded:
        raise ReportError("drivers without parasitics: " + " ".join(loaded))


def worst_slack(lines, check, clock):
    slacks = []
    for line in lines:
        row = ENDPOINT.match(line)
        if row:
            required = float(row.group("required"))
            actual = float(row.group("actual"))
            slack = float(row.group("slack"))
            margin = required - actual if check == "setup" else actual - required
            if abs(margin - slack) > 2e-3:
                raise ReportError(f"slack does not add up: {line}")
            if (slack < 0) != (row.group("state") == "VIOLATED") and slack != 0:
                raise ReportError(f"slack and its state disagree: {line}")
            slacks.append(slack)
        elif not any(pattern.match(line.strip()) for pattern in TABLE_LINES):
            raise ReportError(f"unparsed {check} line for {clock}: {line}")
    if not slacks:
        raise ReportError(f"no timed {check} endpoint captured by {clock}")
    return min(slacks)


def corner_figures(text):
    sections = split_sections(text)
    if sections["unconstrained"]:
        raise ReportError("check_setup: " + " | ".join(sections["unconstrained"][:4]))
    check_annotation(sections["annotation"])
    figures = {"derate_pct": derate_pct(sections["derate"])}
    for check in ("setup", "hold"):
        figures[check] = min(
            worst_slack(sections[f"{check} {clock}"], check, clock) for clock in CLOCKS
        )
    return figures


def figures(route_log, route_drc, corners):
    result = {"route_violations": route_violations(read_text(route_log), read_text(route_drc))}
    derates = []
    for corner, path in corners:
        corner_result = corner_figures(read_text(path))
        derates.append(corner_result["derate_pct"])
        result[f"setup_slack_{corner}_ns"] = corner_result["setup"]
        result[f"hold_slack_{corner}_ns"] = corner_result["hold"]
    result["derate_pct"] = min(derates)
    for name, value in result.items():
        if not math.isfinite(value):
            raise ReportError(f"{name} is not a finite number")
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of the lo_cal flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--sta", nargs=2, action="append", required=True,
                        metavar=("CORNER", "REPORT"))
    options = parser.parse_args(arguments)
    try:
        result = figures(options.route_log, options.route_drc, options.sta)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    order = ["route_violations", "derate_pct"] + [
        f"{check}_slack_{corner}_ns" for corner, _ in options.sta for check in ("setup", "hold")
    ]
    for name in order:
        value = result[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
