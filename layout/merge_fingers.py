import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    # Fingers in parallel: same gate, bulk, model, length and finger width, and the same two
    # diffusion nets in either order. Magic writes each finger of a device as its own instance.
    groups = {}
    order = []
    kept = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if parameters.get("ng", "1") != "1" or "m" in parameters:
            kept.append(("line", line))
            continue
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"],
               parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "count": 0,
                           "sizes": dict.fromkeys(SIZES, 0.0), "parameters": parameters}
            order.append(key)
            kept.append(("group", key))
        group = groups[key]
        group["count"] += 1
        for size in SIZES:
            group["sizes"][size] += value(parameters.get(size, "0"))
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        parameters = group["parameters"]
        width = value(parameters["w"]) * group["count"]
        fields = [group["name"], *group["nets"], item[0]]
        fields += [f"{size}={group['sizes'][size]:.6g}" for size in SIZES]
        fields += [f"w={width:.6g}", f"l={parameters['l']}", f"ng={group['count']}"]
        if "pre_layout" in parameters:
            fields.append(f"pre_layout={parameters['pre_layout']}")
        out.append(" ".join(fields))
    return out, len(order), sum(groups[key]["count"] for key in order)


def terminals(words):
    # The nets of an instance line: X name net ... model key=value ...; C and R: two nets.
    if words[0][:1].upper() in "CR":
        return words[1:3]
    plain = [n for n, word in enumerate(words) if "=" not in word]
    return words[1:plain[-1]]


def tie_loose(lines):
    # Magic writes each rhigh unit's body as a net of its own with only capacitors on it,
    # which the extraction ties to ground through 1e15 Ohm (Rfloat). Each such net's largest
    # capacitance to a driven net is to vss, with its others together at most 2.6 % of it
    # (over 10 % fails here). Its capacitors to driven nets move onto that net, those to
    # other loose nets and to that net itself go, and the net goes. The 96 bodies of the late paths filled the channel benches' matrix
    # (15,700 fill-ins against 450 without them; design notes, late paths' run time).
    loose = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    if not loose:
        return lines, 0
    caps = {net: [] for net in loose}
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("C"):
            a, b = words[1:3]
            for here, there in ((a, b), (b, a)):
                if here in loose and there not in loose:
                    caps[here].append((there, value_f(words[3])))
    anchor = {}
    for net, found in caps.items():
        if not found:
            raise ValueError(f"loose net {net} has no capacitor to a driven net")
        best = max(found, key=lambda pair: pair[1])
        rest = sum(farads for there, farads in found if there != best[0])
        if rest > 0.1 * best[1]:
            raise ValueError(f"loose net {net}: {rest:.3g} F beside {best[1]:.3g} F to {best[0]}")
        anchor[net] = best[0]
    out = []
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if words and words[0].upper().startswith("C") and (words[1] in loose or words[2] in loose):
            a, b = (anchor.get(word, word) for word in words[1:3])
            if words[1] in loose and words[2] in loose or a == b:
                continue
            out.append(" ".join([words[0], a, b, *words[3:]]))
            continue
        if words and set(terminals(words)) & loose:
            raise ValueError(f"loose net on a device: {line}")
        out.append(line)
    return out, len(loose)


def value_f(text):
    return float(text) if re.fullmatch(r"[-+0-9.eE]+", text) else value(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    text = arguments.netlist.read_text()
    if "+" in [line[:1] for line in text.splitlines()]:
        sys.exit("merge_fingers: continuation lines are not handled")
    lines, devices, fingers = merge(text.splitlines())
    lines, loose = tie_loose(lines)
    header = (f"* Generated by layout/merge_fingers.py from {arguments.netlist.name}: "
              f"{fingers} MOS fingers merged into {devices} devices, {loose} loose nets tied")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines[:1] + [header] + lines[1:]) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
