"""Breakdown of the wake bench's measured baseline error by device.

A wake-up restores the settle-closed state, so the part of the baseline error that the drops
leave is the difference at out between the settle-closed and the released operating points.
Its spread is split by linear sensitivity: each device's gate is moved by 1 mV on the
nominal circuit (which is what a threshold shift does at DC), and the change of that
difference times the device's threshold sigma from the kit's mismatch parameters is its
share. The mismatch samples of the wake bench give the same difference per sample, and what
the transient adds to it (injection, the gate lines, drift) is the rest.
"""
import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# THRESHOLD MISMATCH
# One-sigma delvto of the kit's low-voltage devices, mV um (sg13g2 low-voltage MOS mismatch
# parameters). Width, length and mobility mismatch are left out.
AVT_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

# DEVICES
# (group, parent subcircuit, instance in it, subcircuit of the device, device)
OTA = ["XMP1", "XMP2", "XMP3", "XMP4", "XMNS1", "XMNS2", "XMNC1", "XMNC2", "XMPM1", "XMPM2",
       "XMPC1", "XMPC2", "XMPT", "XMPB", "XMPBN", "XMNCB", "XMNB", "XMNBP", "XMPCB"]
NETWORKS = [("XFBN1", "arela_fb"), ("XFBN2", "arela_fb"), ("XFBP1", "arela_fb"), ("XFBP2", "arela_fb")]
SIDES = NETWORKS + [("XLATEN", "arela_late"), ("XLATEP", "arela_late")]
DEVICES = [("input_pair" if name in ("XMP1", "XMP2") else "ota_rest", "arela_preamp", "XOTA", "arela_ota", name)
           for name in OTA]
DEVICES += [("pseudo_resistors", "arela_preamp_net", instance, cell, name)
            for instance, cell in NETWORKS for name in ("XMN", "XMP")]
DEVICES += [("switches", "arela_preamp_net", instance, cell, name)
            for instance, cell in SIDES for name in ("XMSN", "XMSP", "XMDN", "XMDP")]
DEVICES += [("gate_line_bias", None, None, "arela_preamp_net", name)
            for name in ("XMAN1", "XMAN2", "XMAP1", "XMAP2", "XMRN", "XMRP")]
GROUPS = ["input_pair", "ota_rest", "pseudo_resistors", "switches", "gate_line_bias"]

CONTROL = """.control
alterparam en_dc = 1
.include {root}/benches/released_op.inc
let out_op = v(out)
let gn_op = v(xdut.xpre.gn)
let gp_op = v(xdut.xpre.gp)
let out_closed = op1.v(out)
print out_op out_closed gn_op gp_op
.endc
.end
"""


class BreakdownError(Exception):
    pass


def blocks(netlist):
    """Subcircuit name to (first line index, last line index) in the netlist's lines."""
    found, start = {}, None
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            start, name = index, words[1]
        elif words and words[0].lower() == ".ends" and start is not None:
            found[name] = (start, index)
            start = None
    return lines, found


def perturbed(netlist, parent, instance, cell, device, shift="1m"):
    """The netlist with one device's gate moved by shift, on one instance of its subcircuit."""
    lines, found = blocks(netlist)
    if cell not in found:
        raise BreakdownError(f"no subcircuit {cell}")
    first, last = found[cell]
    body = lines[first:last + 1]
    hits = [index for index, line in enumerate(body) if line.split()[:1] == [device]]
    if len(hits) != 1:
        raise BreakdownError(f"{device} found {len(hits)} times in {cell}")
    words = body[hits[0]].split()
    model = next((word for word in words if word in AVT_MV_UM), None)
    if model is None:
        raise BreakdownError(f"{device} in {cell} is not a low-voltage MOS")
    gate = words[2]
    words[2] = "sensitivity_gate"
    body[hits[0]] = " ".join(words) + f"\nVsensitivity sensitivity_gate {gate} dc {shift}"
    if parent is None:
        return "\n".join(lines[:first] + body + lines[last + 1:]) + "\n"
    copy = [body[0].replace(f".subckt {cell} ", f".subckt {cell}_shifted ", 1)] + body[1:-1] + [".ends"]
    first, last = found[parent]
    rewired = []
    for line in lines[first:last + 1]:
        words = line.split()
        if words[:1] == [instance]:
            if words[-1] != cell:
                raise BreakdownError(f"{instance} in {parent} is not an instance of {cell}")
            words[-1] = f"{cell}_shifted"
            line = " ".join(words)
        rewired.append(line)
    if rewired == lines[first:last + 1]:
        raise BreakdownError(f"no instance {instance} in {parent}")
    return "\n".join(lines[:first] + rewired + lines[last + 1:] + copy) + "\n"


def sigma_mv(netlist, cell, device):
    """One-sigma threshold mismatch of a device from its drawn area."""
    lines, found = blocks(netlist)
    first, last = found[cell]
    words = next(line.split() for line in lines[first:last + 1] if line.split()[:1] == [device])
    size = dict(word.split("=", 1) for word in words if "=" in word)
    model = next(word for word in words if word in AVT_MV_UM)
    width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
    return AVT_MV_UM[model] / math.sqrt(width * length)


def read_printed(text, names):
    values = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise BreakdownError(f"not printed: {', '.join(missing)}")
    return {name: float(values[name]) for name in names}


def closed_minus_released_mv(values):
    """Baseline error that the drops leave at out: settle-closed against released, in mV."""
    return (values["out_closed"] - values["out_op"]) * 1e3


def solve(folder, variant, netlist, init):
    (folder / f"cells_{variant}.spice").write_text(netlist)
    deck = (folder / "run.sp").read_text()
    deck = deck[:deck.index(".control")].replace(".include cells.spice", f".include cells_{variant}.spice")
    (folder / f"op_{variant}.sp").write_text(deck + CONTROL.format(root=ROOT))
    result = subprocess.run(["ngspice", "-b", f"op_{variant}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900, env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    (folder / f"op_{variant}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BreakdownError(f"{folder.name} {variant}: ngspice exit {result.returncode}")
    return read_printed(result.stdout, ["out_op", "out_closed", "gn_op", "gp_op"])


def sample(folder, init):
    values = solve(folder, "all", (folder / "cells.spice").read_text(), init)
    wake = read_printed((folder / "wake_values.txt").read_text(), ["out_op", "out_150u"])
    measured = (wake["out_150u"] - wake["out_op"]) * 1e3
    drops = closed_minus_released_mv(values)
    return {"sample": folder.name, "measured_mv": measured, "drops_mv": drops,
            "transient_rest_mv": measured - drops, "offset_mv": (values["gn_op"] - values["gp_op"]) * 1e3}


def sensitivity(folder, init, target):
    """A device's one-sigma share, as half the change from -sigma to +sigma of its threshold.

    The released operating point is resolved to a few mV at out with the sign-off's reltol, and
    small switches are far from linear over their sigma, so a 1 mV step does not serve."""
    group, parent, instance, cell, device = target
    netlist = (folder / "cells.spice").read_text()
    name = f"{instance or 'net'}_{device}".lower()
    sigma = sigma_mv(netlist, cell, device)
    ends = [closed_minus_released_mv(solve(folder, f"{name}_{sign}", perturbed(
        netlist, parent, instance, cell, device, f"{sign}{sigma / 1e3:.6g}"), init)) for sign in "+-"]
    return group, f"{instance + '.' if instance else ''}{device}", sigma, ends


def one_sigma_share(upper, lower, floor_mv=10.0):
    """Half the change from -sigma to +sigma, and whether one end lost its operating point.

    The two ends of a smooth response move by similar amounts in opposite directions. Where
    one moves five times as far as the other, or both the same way, one released operating
    point fell into another state, and the share is taken from the end that moved less."""
    larger, smaller = max(abs(upper), abs(lower)), min(abs(upper), abs(lower))
    if larger > floor_mv and (upper * lower > 0 or larger > 5 * smaller):
        return (upper if abs(upper) < abs(lower) else -lower), True
    return (upper - lower) / 2, False


def worst(values):
    return max(values, key=abs)


def report(rows, shares, sigmas, lost, corner):
    lines = [f"Breakdown at {corner}, schematic, mV at out", "",
             f"Mismatch samples ({len(rows)}): standard deviation and worst sample", ""]
    for key in ("measured_mv", "drops_mv", "transient_rest_mv", "offset_mv"):
        values = [row[key] for row in rows]
        lines.append(f"  {key:<20} {statistics.pstdev(values):8.2f} {worst(values):8.2f}")
    lines += ["", "Threshold mismatch by linear sensitivity on the nominal circuit: one-sigma share", ""]
    total = 0.0
    for group in GROUPS:
        power = sum(share ** 2 for member, _, share in shares if member == group)
        total += power
        lines.append(f"  {group:<20} {math.sqrt(power):8.2f}")
    lines.append(f"  {'all':<20} {math.sqrt(total):8.2f}")
    lines += ["", "Largest device shares (mV at out for one sigma, sigma of the threshold in mV)", ""]
    for group, device, share in sorted(shares, key=lambda item: -abs(item[2]))[:10]:
        lines.append(f"  {device:<20} {share:8.2f} {sigmas[device]:8.2f}  ({group})")
    if lost:
        lines += ["", "One end lost its operating point, share from the other end: " + ", ".join(lost)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/breakdown"))
    parser.add_argument("--reuse", action="store_true", help="keep an earlier wake run in --out")
    args = parser.parse_args(argv)

    runs, nominal = args.out.resolve() / "wake", args.out.resolve() / "nominal"
    if not args.reuse:
        # signoff sim exits 1 when a row is missed, which the wake baseline is expected to be
        for folder, samples in ((runs, args.samples), (nominal, 0)):
            subprocess.run(["signoff", "sim", "signoff/arela.toml", "wake", "--corner", args.corner,
                            "--schematic", "--samples", str(samples), "-j", str(args.jobs),
                            "--out", str(folder)], cwd=ROOT)
    folders = sorted((runs / "spec" / "wake").glob(f"{args.corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != args.samples:
        raise BreakdownError(f"{len(folders)} sample folders, expected {args.samples}")
    centre = nominal / "spec" / "wake" / args.corner
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda folder: sample(folder, runs / "spice"), folders))
        results = list(pool.map(lambda target: sensitivity(centre, nominal / "spice", target), DEVICES))
    centre_value = closed_minus_released_mv(solve(centre, "all", (centre / "cells.spice").read_text(),
                                                  nominal / "spice"))
    shares, lost = [], []
    for group, device, sigma, (upper, lower) in results:
        share, faulty = one_sigma_share(upper - centre_value, lower - centre_value)
        shares.append((group, device, share))
        if faulty:
            lost.append(device)
    sigmas = {device: sigma for group, device, sigma, ends in results}

    with open(args.out / "breakdown.csv", "w") as handle:
        handle.write("sample,measured_mv,drops_mv,transient_rest_mv,offset_mv\n")
        for row in rows:
            handle.write(",".join(str(row[key]) for key in ("sample", "measured_mv", "drops_mv",
                                                          "transient_rest_mv", "offset_mv")) + "\n")
    text = report(rows, shares, sigmas, lost, args.corner)
    (args.out / "breakdown.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        sys.exit(f"breakdown: {error}")
