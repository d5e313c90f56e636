import json
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
import measure  # noqa: E402

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def printed(text):
    """Figures that a deck echoed as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(name, deck, needs=()):
    """Run one block deck in its own folder below the bench's, with the corner's header and
    the cells that signoff gives the bench, and return what it printed."""
    folder = os.path.join(measure.run_folder(), name)
    os.makedirs(folder, exist_ok=True)
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", os.path.abspath(ROOT))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{lines[0]}\n.include {environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n{body}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    figures = printed(log)
    missing = [figure for figure in needs if figure not in figures]
    if missing:
        raise measure.MeasureError(f"{name}: not printed: {', '.join(missing)}")
    return folder, figures


def main():
    folder, figures = simulate("ota", "benches/model/ota.sp", ["slew_current_a", "a_1mhz_1p", "a_1mhz_2p"])
    print(figures)


if __name__ == "__main__":
    measure.main_guard(main)
