import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# A straight rhigh unit of the late paths: Magic writes each one as its own instance, and
# each brings the r3_cmc model's internal nodes. In the kit's model at w = 0.5u and typical
# process, R = 2.26 kOhm + 3.241 kOhm/um x l (op of 0.5u/154.3u and 0.5u/1851.6u units), so
# a unit's ends add 0.70 um of length: n units in series are one of n l + (n - 1) 0.70 um.
SERIES_MODEL = "rhigh"
SERIES_WIDTH = "0.5u"
SERIES_END_UM = 0.70
SERIES_MAX_UNITS = 12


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
    # other loose nets and to that net itself go, and the net goes. The late paths' bodies
    # fill the channel benches' matrix otherwise (design notes, late paths' run time).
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
                    caps[here].append((there, value(words[3])))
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


def merge_series(lines, max_units=SERIES_MAX_UNITS):
    # Series rhigh units, joined by nets that carry nothing but the two units and capacitors,
    # become segments of at most max_units units, each one instance of the summed length. A
    # removed net's capacitors move to the nearer end of its segment, the first on a tie.
    ports = set()
    uses = {}
    units = {}
    for n, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports |= set(words[2:])
            continue
        if words[0][:1].upper() not in "XCR":
            continue
        for net in terminals(words):
            uses.setdefault(net, []).append(n)
        if words[0][:1].upper() == "X" and len(words) == 7 and words[4] == SERIES_MODEL:
            parameters = dict(word.split("=", 1) for word in words[5:])
            if set(parameters) == {"l", "w"} and parameters["w"] == SERIES_WIDTH:
                units[n] = (words[1], words[2], words[3], value(parameters["l"]))

    def inner(net):
        if net in ports:
            return False
        holders = [n for n in uses[net] if not lines[n].split()[0].upper().startswith("C")]
        return len(holders) == 2 and all(n in units for n in holders) and \
            len({units[n][2] for n in holders}) == 1
    seen = set()
    chains = []
    for start, (a, b, _, _) in units.items():
        ends = [net for net in (a, b) if not inner(net)]
        if start in seen or not ends:
            continue
        chain, nets, here, net = [], [ends[0]], start, ends[0]
        while True:
            seen.add(here)
            chain.append(here)
            net = units[here][1] if units[here][0] == net else units[here][0]
            nets.append(net)
            if not inner(net):
                break
            here = next(n for n in uses[net] if n in units and n != here)
        chains.append((chain, nets))
    for start in units:
        if start not in seen:
            raise ValueError(f"rhigh unit in a closed loop: {lines[start]}")
    moved = {}
    replace = {}
    drop = set()
    merged = 0
    for chain, nets in chains:
        count = len(chain)
        if count < 2:
            continue
        segments = -(-count // max_units)
        bounds = [round(k * count / segments) for k in range(segments + 1)]
        for k in range(segments):
            first, last = bounds[k], bounds[k + 1]
            for position in range(first + 1, last):
                nearer = first if position - first <= last - position else last
                moved[nets[position]] = nets[nearer]
            length = (sum(units[n][3] for n in chain[first:last])
                      + (last - first - 1) * SERIES_END_UM * 1e-6)
            name = lines[chain[first]].split()[0]
            replace[chain[first]] = (f"{name} {nets[first]} {nets[last]} {units[chain[first]][2]} "
                                     f"{SERIES_MODEL} w={SERIES_WIDTH} l={length * 1e6:.6g}u")
            drop |= set(chain[first + 1:last])
        merged += count
    out = []
    for n, line in enumerate(lines):
        if n in drop:
            continue
        if n in replace:
            out.append(replace[n])
            continue
        words = line.split()
        if words and words[0].upper().startswith("C") and (words[1] in moved or words[2] in moved):
            a, b = (moved.get(word, word) for word in words[1:3])
            if a != b:
                out.append(" ".join([words[0], a, b, *words[3:]]))
            continue
        out.append(line)
    return out, merged, len(replace)


# Magic gives a net's whole Metal1 area to one shorted dummy on it as junction area, picked by
# its own device order. These nets must get it on the same kind of dummy, so that they leak
# alike (design notes, offset of the extracted preamplifier at 70 C).
TWINS = [("gn", "gp"), ("xnet_xlaten_c", "xnet_xlatep_c")]


def area(words):
    fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return sum(value(fields.get(key, "0")) for key in ("as", "ad"))


def check_twins(lines, twins=TWINS):
    for pair in twins:
        kinds = []
        for net in pair:
            shorted = [line.split() for line in lines
                       if line[:1].upper() == "X" and len(line.split()) > 5
                       and line.split()[1] == line.split()[3] == net]
            if not shorted:
                raise ValueError(f"no shorted dummy on {net}")
            kinds.append(max(shorted, key=area)[5])
        if len(set(kinds)) != 1:
            raise ValueError(f"the junction of {pair[0]} and {pair[1]} sits on unlike dummies "
                             f"({kinds[0]} and {kinds[1]}); move the transistor rows")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    text = arguments.netlist.read_text()
    if "+" in [line[:1] for line in text.splitlines()]:
        sys.exit("merge_fingers: continuation lines are not handled")
    try:
        check_twins(text.splitlines())
    except ValueError as error:
        sys.exit(f"merge_fingers: {error}")
    lines, devices, fingers = merge(text.splitlines())
    lines, loose = tie_loose(lines)
    lines, units, segments = merge_series(lines)
    header = (f"* Generated by layout/merge_fingers.py from {arguments.netlist.name}: "
              f"{fingers} MOS fingers merged into {devices} devices, {loose} loose nets tied, "
              f"{units} series rhigh units merged into {segments} segments")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines[:1] + [header] + lines[1:]) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
