import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "rhigh": "R"}
SCHEMATIC = ["cells/arela_preamp.sp", "cells/arela_ota.sp", "cells/arela_fb.sp"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        print("lvs-klayout: PDK_ROOT is not set", file=sys.stderr)
        return 1
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    missing = [str(path) for path in (arguments.gds, deck) if not path.exists()]
    if missing:
        print(f"lvs-klayout: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    # The deck's wrapper reads every log in its folder, so each run starts empty
    shutil.rmtree(arguments.out, ignore_errors=True)
    arguments.out.mkdir(parents=True)
    netlist = arguments.out / "arela_preamp.cdl"
    # KLayout's reader takes ngspice's end-of-line "$" comments for nets, and
    # reads kit devices only as M, C and R elements, not as subcircuit calls
    lines = []
    for name in SCHEMATIC:
        for line in (ROOT / name).read_text().splitlines():
            line = line.split(" $ ")[0].rstrip()
            words = line.split()
            models = [word for word in words if word in DEVICES]
            if words and words[0][0] in "xX" and models:
                line = DEVICES[models[0]] + line[1:]
            lines.append(line)
    netlist.write_text("\n".join(lines) + "\n.end\n")

    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, str(deck), f"--layout={arguments.gds}", f"--netlist={netlist}",
               "--topcell=arela_preamp", f"--run_dir={arguments.out}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (arguments.out / "run_lvs.log").write_text(log)
    matched = "Congratulations! Netlists match." in log
    print(log[-3000:])
    if result.returncode != 0 or not matched:
        print("lvs-klayout: netlists do not match, or the deck did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
