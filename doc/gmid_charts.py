import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# The lengths that gmc netlist reads: the inverters at their own lengths, the tails at 16 um and 8 um.
INVERTER = {"nmos": 4.92, "pmos": 2.0}
TAIL = {"nmos": 16.0, "pmos": 8.0}


def load(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7:
            raise SystemExit(f"{path} line {number}: cannot read '{line}'")
        rows.append(tuple(float(field) for field in fields))
    if not rows:
        raise SystemExit(f"{path} has no points")
    return rows


def chart(folder, corner, output):
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    for kind, colour in (("nmos", "tab:blue"), ("pmos", "tab:red")):
        rows = load(Path(folder) / corner / f"{kind}.txt")
        length = INVERTER[kind]
        diode = sorted((vgs, id_w, gm_id) for l, vgs, vds, id_w, gm_id, _, _ in rows
                       if abs(l - length) < 1e-6 and abs(vgs - vds) < 1e-6 and vgs > 0.1)
        if not diode:
            raise SystemExit(f"the {kind} table of {corner} has no length {length} um")
        axes[0].semilogx([r[1] for r in diode], [r[2] for r in diode], color=colour, label=f"{kind}, L {length} um")
        axes[1].semilogy([r[0] for r in diode], [r[1] for r in diode], color=colour, label=f"{kind}, L {length} um")
        tail = sorted((vds, id_w) for l, vgs, vds, id_w, _, _, _ in rows
                      if abs(l - TAIL[kind]) < 1e-6 and abs(vgs - 0.45) < 1e-6)
        axes[2].plot([r[0] for r in tail], [r[1] * 1e9 for r in tail], color=colour,
                     label=f"{kind}, L {TAIL[kind]} um")
    axes[0].set(xlabel="ID/W (A/um), VDS = VGS", ylabel="gm/ID (1/V)", title=f"Inverter devices at {corner}")
    axes[1].set(xlabel="|VGS| = |VDS| (V)", ylabel="ID/W (A/um)", title=f"Inverter devices at {corner}")
    axes[2].set(xlabel="|VDS| (V)", ylabel="ID/W (nA/um), |VGS| = 0.45 V", title=f"Tail devices at {corner}")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Description": f"Written by doc/gmid_charts.py from the gm/ID tables of {corner}"})
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="gmid_charts.py")
    parser.add_argument("tables", help="folder that gmc gmid wrote, with one folder a corner")
    parser.add_argument("out", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    for corner in ("slow", "fast"):
        chart(options.tables, corner, Path(options.out) / f"gmid_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
