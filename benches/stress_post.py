import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402
from measure import stress  # noqa: E402

TOP = "xdut"
LIMIT = 1.05


def main():
    folder = measure.run_folder()
    vdd = measure.environment_vdd()
    text = measure.netlist_text(folder)
    top = [line for line in stress.logical_lines(text) if line.split()[0] == TOP]
    if len(top) != 1:
        raise measure.MeasureError(f"expected one {TOP} line in the deck")
    _, nodes, cell = stress.instance_parts(top[0])
    devices = stress.flatten(stress.parse_subckts(text), TOP, nodes, cell)
    voltages = measure.read_wrdata(os.path.join(folder, "stress.dat"))
    results = stress.worst_stress(devices, voltages)
    if not results:
        raise measure.MeasureError(f"no MOS devices under {TOP}")
    limit = LIMIT * vdd
    over = stress.over_limit(results, limit)
    for path, vgs, vgd, vds in over:
        print(f"over {limit:.3f} V: {path} vgs {vgs:.3f} vgd {vgd:.3f} vds {vds:.3f}", file=sys.stderr)
    worst = max(max(row[1:]) for row in results)
    measure.report({
        "devices": len(results),
        "devices_over": len(over),
        "worst_v": worst,
        "over_pct": 100 * (worst / vdd - 1),
    })


if __name__ == "__main__":
    measure.main_guard(main)
