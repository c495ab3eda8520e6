"""gm/ID tables of the sg13_lv devices, written to build/tables/, and a look-up."""

import argparse
import csv
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0]
WIDTH_UM = 5.0
FIELDS = ["ids", "gm", "gds", "cgg", "sid", "sfl", "igs", "igd", "vth"]
COLUMNS = ["l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft_mhz", "vth",
           "vn_white_nv", "vn_1hz_nv_um", "ig_pa_um2"]

DECK = """gm/ID sweep
{HEADER}
Vd d 0 {vds}
Vg g 0 0
XM d g 0 0 sg13_lv_{kind} w={w}u l={l}u ng=1
.control
save {saves}
dc Vg 0 {vgs_end} {step}
wrdata {out} {saves}
.endc
.end
"""


def sweep(kind, corner, length, folder):
    vdd = kit.CORNERS[corner]["vdd"]
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_lv_{kind}"
    saves = " ".join(f"{device}[{name}]" for name in FIELDS)
    deck = DECK.format(HEADER="{HEADER}", vds=sign * vdd / 2, vgs_end=sign * vdd,
                       step=sign * 0.01, kind=kind, w=WIDTH_UM, l=length,
                       saves=saves, out="sweep.txt")
    kit.run(deck, corner, folder)
    data = numpy.loadtxt(pathlib.Path(folder) / "sweep.txt")
    # wrdata writes a sweep column before every vector
    vgs = numpy.abs(data[:, 0])
    values = {name: data[:, 2 * i + 1] for i, name in enumerate(FIELDS)}
    return vgs, values


def rows(kind, corner, length, folder):
    vgs, v = sweep(kind, corner, length, folder)
    area = WIDTH_UM * length
    out = []
    for i, gate in enumerate(vgs):
        ids = abs(v["ids"][i])
        gm = abs(v["gm"][i])
        if ids < 1e-15 or gm <= 0:
            continue
        gate_current = abs(v["igs"][i]) + abs(v["igd"][i])
        out.append({
            "l_um": length,
            "vgs": round(gate, 4),
            "id_w": ids / WIDTH_UM,
            "gm_id": gm / ids,
            "gm_gds": gm / abs(v["gds"][i]),
            "ft_mhz": gm / (2 * math.pi * abs(v["cgg"][i])) / 1e6,
            "vth": abs(v["vth"][i]),
            "vn_white_nv": math.sqrt(abs(v["sid"][i])) / gm * 1e9,
            "vn_1hz_nv_um": math.sqrt(abs(v["sfl"][i]) * area) / gm * 1e9,
            "ig_pa_um2": gate_current / area * 1e12,
        })
    return out


def build(folder):
    folder = pathlib.Path(folder)
    for corner in kit.CORNERS:
        for kind in ("nmos", "pmos"):
            table = []
            for length in LENGTHS_UM:
                table += rows(kind, corner, length, folder / "runs" / f"{kind}_{corner}_{length}")
            path = folder / f"{kind}_{corner}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                writer.writeheader()
                writer.writerows(table)
            print(f"wrote {path} ({len(table)} points)")


def lookup(table, length, gm_id, folder="build/tables"):
    """Interpolate a table (such as 'pmos_tt') at a length and gm/ID."""
    with open(pathlib.Path(folder) / f"{table}.csv") as handle:
        points = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length]
    if not points:
        raise KeyError(f"no length {length} um in {table}")
    points.sort(key=lambda row: float(row["gm_id"]))
    gm_ids = [float(row["gm_id"]) for row in points]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.1f} to {gm_ids[-1]:.1f}")
    return {name: float(numpy.interp(gm_id, gm_ids, [float(row[name]) for row in points]))
            for name in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--lookup", nargs=3, metavar=("TABLE", "L_UM", "GM_ID"))
    args = parser.parse_args()
    if args.lookup:
        table, length, gm_id = args.lookup
        for name, value in lookup(table, float(length), float(gm_id), args.out).items():
            print(f"{name:14s} {value:.4g}")
        return
    build(args.out)


if __name__ == "__main__":
    main()
