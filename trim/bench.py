"""Trim bench: the production trim run on the transistor-level channel.

Run by the sign-off command once per corner and sample, from the project's
root, with the corner in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from trim import search  # noqa: E402

DECK = """ARELA trim measurement
.include {header}
{temp}
.include {netlist}
.include {root}/cells/arela_channel.sp
.include {root}/benches/channel_tb.inc
.param en_timed=0 ramp=0 code={code} t_en=1u t_edge=20n t_settle=100u iref=1u shift=1
Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p
Vsig sig vss dc 0 ac 1
{start}
.control
set num_threads=1
.include {root}/benches/released_op.inc
ac {sweep}
let magnitude = abs(v(out))
wrdata {data} magnitude
echo "trim_run_done = 1"
.endc
.end
"""

# STARTS OF THE OPERATING POINT
# Tried in turn until ngspice solves every operating point of the deck
# without its transient fallback. rshunt puts that resistance from every node
# to ground, five or four decades above the GOhm input nodes (a few fA). On
# the extracted preamplifier one start or another lost a state of the channel
# at a few codes, with a singular matrix at the internal nodes of R2's rhigh
# units. Whether two starts that both converge give the same figures has not
# been compared.
STARTS = [".option rshunt=1e15", "", ".option rshunt=1e14"]

RATIO_SWEEP = "lin 14 1e3 7.5e3"
CORNER_SWEEP = "dec 100 1e3 100e3"


class Channel:
    """The channel at one corner, measured by ngspice."""

    deck = DECK
    prefix = "trim"

    def __init__(self, folder, header, netlist, root, temp=None):
        self.folder = pathlib.Path(folder)
        self.header, self.netlist, self.root = header, netlist, root
        self.temp = temp
        self.runs = 0

    def response(self, code, sweep):
        self.runs += 1
        name = f"{self.prefix}_{self.runs:02d}"
        data = self.folder / f"{name}.txt"
        temp = f".temp {self.temp}" if self.temp is not None else ""
        for attempt, start in enumerate(STARTS):
            deck = self.deck.format(header=self.header, netlist=self.netlist, root=self.root, code=code,
                                    sweep=sweep, data=data.name, temp=temp, start=start)
            run = name if attempt == 0 else f"{name}_start{attempt + 1}"
            (self.folder / f"{run}.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=self.folder,
                                    capture_output=True, text=True, timeout=600)
            log = result.stdout + result.stderr
            (self.folder / f"{run}.log").write_text(log)
            if result.returncode != 0 or "trim_run_done = 1" not in log or re.search(r"(?im)^\s*error", log):
                raise search.TrimError(f"ngspice failed in {run} (code {code})")
            if "Transient op started" not in log:
                break
        else:
            raise search.TrimError(f"the operating point did not converge in {name} (code {code}) from any start")
        rows = []
        for line in data.read_text().split("\n"):
            fields = line.split()
            if fields:
                rows.append((float(fields[0]), float(fields[1])))
        return [f for f, _ in rows], [m for _, m in rows]

    def ratio(self, code):
        frequencies, magnitudes = self.response(code, RATIO_SWEEP)
        if len(magnitudes) != 14 or abs(frequencies[0] - 1e3) > 1 or abs(frequencies[-1] - 7.5e3) > 1:
            raise search.TrimError(f"unexpected sweep {frequencies}")
        return magnitudes[-1] / magnitudes[0]

    def corner(self, code):
        return search.corner(*self.response(code, CORNER_SWEEP))


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    root = pathlib.Path.cwd()

    try:
        own = Channel(folder, header, netlist, root)
        code, trace = search.search(own.ratio)
        trimmed = own.corner(code)

        room = Channel(folder, header, netlist, root, temp=27)
        room.runs = own.runs
        room_code, _ = search.search(room.ratio)
        room_corner = room.corner(room_code)
        own.runs = room.runs
        drifted = own.corner(room_code)
    except (search.TrimError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for trial, ratio, keep in trace:
        print(f"trial code {trial:2d}: ratio {ratio:.4f}, bit {'kept' if keep else 'cleared'}")
    print(f"lpf_khz = {trimmed / 1e3:.5g}")
    print(f"code = {code}")
    print(f"code_27c = {room_code}")
    print(f"lpf_27c_khz = {room_corner / 1e3:.5g}")
    print(f"drift_pct = {100 * (drifted / room_corner - 1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
