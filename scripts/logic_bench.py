"""Runs lo_cal's two Icarus benches and prints failures and unknown_outputs for signoff."""

import argparse
import os
import re
import subprocess
import sys

PARAMETERS = "tests/cases/lo_model_tt.par"
INCLUDES = "benches/logic"

# name, sources, result line, line printed for each failed check
BENCHES = [
    ("lo_cal_bench",
     ["model/lo_model.sv", "rtl/lo_cal.sv", "benches/logic/lo_cal_bench.sv"],
     "failures", r"FAIL\b"),
    ("lo_cal_reset",
     ["rtl/lo_cal.sv", "benches/logic/lo_cal_reset.sv"],
     "unknown_outputs", r"unknown at\b"),
]


class BenchError(Exception):
    pass


def parse_result(log, name, detail):
    """The count on the one line 'name = N' of a bench log, checked against its detail lines."""
    values = []
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        if not text.startswith(name):
            continue
        match = re.fullmatch(re.escape(name) + r" = (\d+)", text)
        if not match:
            raise BenchError(f"line {number}: unreadable result line: {text}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    details = [line for line in log.splitlines() if re.match(detail, line.strip())]
    if (values[0] == 0) != (not details):
        raise BenchError(f"{name} = {values[0]} disagrees with {len(details)} lines of failed checks")
    return values[0]


def check_log(log):
    """A $fatal, an error or a time limit in the log voids the run."""
    for line in log.splitlines():
        if re.match(r"\s*(FATAL|ERROR|VVP error|Error)\b", line) or "time limit" in line:
            raise BenchError(f"simulation stopped: {line.strip()}")


def run(command, log_path):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(folder, name, sources, plusargs, log_name=None):
    """Compile the top module name from sources in Icarus, run it with plusargs, and return its log."""
    for source in sources:
        if not os.path.exists(source):
            raise BenchError(f"{name}: no file {source}")
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-I", INCLUDES, "-o", image, "-s", name] + sources,
        os.path.join(folder, f"{name}.compile.log"))
    log = run(["vvp", "-n", image] + plusargs, os.path.join(folder, f"{log_name or name}.log"))
    check_log(log)
    return log


def run_bench(folder, name, sources, result, detail, parameters):
    if not os.path.exists(parameters):
        raise BenchError(f"{name}: no file {parameters}")
    log = simulate(folder, name, sources, [f"+parameters={parameters}"])
    value = parse_result(log, result, detail)
    for line in log.splitlines():
        if re.match(detail, line.strip()):
            print(f"{name}: {line.strip()}", file=sys.stderr)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=PARAMETERS, help="model parameter file")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="where the images and logs go")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    try:
        figures = [(result, run_bench(args.folder, name, sources, result, detail, args.parameters))
                   for name, sources, result, detail in BENCHES]
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for result, value in figures:
        print(f"{result} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
