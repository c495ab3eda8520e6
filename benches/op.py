"""Operating point bench: the channel's DC state and the input pair's gate current."""

import os
import pathlib
import re
import subprocess
import sys

DECK = """ARELA channel operating point
.include {header}
.include {netlist}
.include {root}/cells/arela_channel.sp
.include {root}/benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

Vsig sig vss 0

* 1e15 Ohm from every node to ground, as in the wake, loop and trim decks: without it
* the released state at tt lost its operating point on the extracted preamplifier.
.option rshunt=1e15

.control
set num_threads=1
.include {root}/benches/released_op.inc
* input nodes of the OTA (gp on the vref side, gn on the feedback side)
let input_cm_v = v(xdut.xpre.gp) - v(vss)
let drop_p_mv = 1e3 * (v(xdut.xpre.gp) - v(vref))
let drop_n_mv = 1e3 * (v(xdut.xpre.gn) - v(xdut.pre))
let pre_offset_mv = 1e3 * (v(xdut.pre) - v(vref))
let out_offset_mv = 1e3 * (v(out) - v(vref))

* gate current of each input device, net in the model's sign and gross
{gate_lines}
let supply_ua = -1e6 * i(vdd)
print input_cm_v drop_p_mv drop_n_mv pre_offset_mv out_offset_mv
print ig_p_net_pa ig_n_net_pa ig_p_gross_pa ig_n_gross_pa supply_ua
echo "op_run_done = 1"
.endc
.end
"""

FIGURES = ["input_cm_v", "drop_p_mv", "drop_n_mv", "pre_offset_mv", "out_offset_mv",
           "ig_p_net_pa", "ig_n_net_pa", "ig_p_gross_pa", "ig_n_gross_pa", "supply_ua"]


class BenchError(Exception):
    pass


# NETLIST
def subcircuits(path):
    """Instances of every .subckt in a SPICE file, with continuation lines joined."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            found[current][1].append((fields[0], nodes[:-1], nodes[-1]))
    return found


def gate_devices(cells, top, net, path="", nets=None):
    """Paths of the PMOS devices below top whose gate is the net of top."""
    ports, instances = cells[top]
    nets = nets or {port: port for port in ports}
    devices = []
    for name, nodes, model in instances:
        local = [nets.get(node, f"{path}{node}") for node in nodes]
        if model == "sg13_lv_pmos":
            if local[1] == net:
                devices.append(f"{path}{name}")
        elif model in cells:
            inner = dict(zip(cells[model][0], local))
            devices += gate_devices(cells, model, net, f"{path}{name}.", inner)
    return devices


def gate_lines(cells):
    # The pair is found by its gate net, as the flat extracted netlist names its fingers freely.
    lines = []
    for side, net in (("p", "gp"), ("n", "gn")):
        devices = gate_devices(cells, "arela_preamp", net)
        if not devices:
            raise BenchError(f"no PMOS gate on {net} in arela_preamp")
        terms = [f"@n.xdut.xpre.{device}.nsg13_lv_pmos[{current}]"
                 for device in devices for current in ("igs", "igd")]
        lines.append(f"let ig_{side}_net_pa = 1e12 * ({' + '.join(terms)})")
        lines.append(f"let ig_{side}_gross_pa = 1e12 * ({' + '.join(f'abs({term})' for term in terms)})")
    return "\n".join(lines)


# RUN
def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"op: {missing} is not set", file=sys.stderr)
        return 2
    root = pathlib.Path.cwd()

    try:
        deck = DECK.format(header=header, netlist=netlist, root=root,
                           gate_lines=gate_lines(subcircuits(netlist)))
        (folder / "op.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=900)
        log = result.stdout + result.stderr
        (folder / "op.log").write_text(log)
        if result.returncode != 0 or "op_run_done = 1" not in log or re.search(r"(?im)^\s*error", log):
            raise BenchError("ngspice failed, see op.log")
        if "Transient op started" in log:
            raise BenchError("the operating point did not converge; ngspice fell back to a transient operating point")
        values = {}
        for name in FIGURES:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
            if not match:
                raise BenchError(f"no value {name} in op.log")
            values[name] = float(match.group(1))
    except (BenchError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
