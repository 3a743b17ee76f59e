import os
import re
import subprocess
import sys


class DeckError(Exception):
    pass


class OperatingPointError(DeckError):
    pass


def read_figures(text, names):
    """Values printed as 'name = number' for each of names; the last print of a name counts."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"not a number: {line.strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError("not printed: " + ", ".join(missing))
    return values


def run_deck(source, root, folder, replacements=None, name=None, clean_start=False):
    """Run one deck with the corner's header and cells in front of it, and return what ngspice printed.

    replacements maps text of the deck to what stands in its place; $ROOT and $RUN (the run's folder)
    are always replaced, and a replacement that finds nothing to replace is an error. With clean_start,
    a run whose operating point fell back to ngspice's transient op is an OperatingPointError, since
    that fallback can leave the circuit settling for microseconds.
    """
    with open(os.path.join(root, source)) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in (replacements or {}).items():
        if old not in body:
            raise DeckError(f"{old!r} not found in {source}")
        body = body.replace(old, new)
    body = body.replace("$ROOT", root).replace("$RUN", folder)
    name = name or os.path.basename(source)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                     f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(path + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise DeckError(f"ngspice failed on {name}, see {path}.log")
    if clean_start and "Transient op started" in result.stdout + result.stderr:
        raise OperatingPointError(f"no operating point for {name}, see {path}.log")
    return result.stdout


def signoff_folders(command):
    """The project's root and the run's folder of a signoff command bench, or None outside signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print(f"{command}: run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set", file=sys.stderr)
        return None
    return os.getcwd(), folder
