"""Run ngspice decks on the SG13G2 kit at one of the project's corners."""

import os
import pathlib
import re
import subprocess

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs", "cap": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 70, "res": "bcs", "cap": "bcs"},
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice set-up for the kit under {path}")
    return path


def header(corner):
    spec = CORNERS[corner]
    models = kit_root() / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{spec['process']}",
        f".lib {models}/cornerRES.lib res_{spec['res']}",
        f".lib {models}/cornerCAP.lib cap_{spec['cap']}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ])


def run(deck, corner, folder, timeout=600):
    """Write deck (with {HEADER} in it) into folder and run ngspice there."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck.replace("{HEADER}", header(corner)))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return result.stdout
