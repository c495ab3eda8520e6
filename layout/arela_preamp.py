import argparse
import bisect
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# DEVICE TABLE
# Names follow cells/arela_preamp.sp flattened: OTA devices keep their own names, the four
# arela_fb instances get an N or P suffix and their number, and the two arela_late instances
# an L after the M. OTA nets fa and fb are fold_a and fold_b here, because fb is also a
# port of arela_preamp. The late paths' node c is late_cn or late_cp.
MOS = [
    # name     kind  drain     gate      source    bulk     w      l      ng  row
    ("MNS1",   "n", "fold_a", "vbn",    "vss",    "vss",   12.0,  30.0,  4,  "sinks"),
    ("MNS2",   "n", "fold_b", "vbn",    "vss",    "vss",   12.0,  30.0,  4,  "sinks"),
    ("MNC1",   "n", "ml",     "vcn",    "fold_a", "vss",   10.0,  5.0,   1,  "ota_n"),
    ("MNC2",   "n", "out",    "vcn",    "fold_b", "vss",   10.0,  5.0,   1,  "ota_n"),
    ("MNCB",   "n", "vcn",    "vcn",    "vbn",    "vss",   20.0,  5.0,   2,  "ota_n"),
    ("MNB",    "n", "vbn",    "vbn",    "vss",    "vss",   1.5,   30.0,  1,  "ota_n"),
    ("MNBP",   "n", "vcp",    "vbn",    "vss",    "vss",   1.5,   30.0,  1,  "ota_n"),
    ("MNK1",   "n", "vbn",    "enb",    "vss",    "vss",   0.5,   0.5,   1,  "ota_n"),
    ("MNK2",   "n", "vcn",    "enb",    "vss",    "vss",   0.5,   0.5,   1,  "ota_n"),
    ("MPKN",   "n", "out",    "enb",    "vref",   "vss",   1.0,   0.5,   1,  "ota_n"),
    ("MP3",    "p", "fold_a", "vbn",    "da",     "da",    40.0,  1.0,   4,  "pair"),
    ("MP4",    "p", "fold_b", "vbn",    "db",     "db",    40.0,  1.0,   4,  "pair"),
    ("MP1",    "p", "da",     "gp",     "tail",   "tail",  72.0,  2.0,   8,  "pair"),
    ("MP2",    "p", "db",     "gn",     "tail",   "tail",  72.0,  2.0,   8,  "pair"),
    ("MPT",    "p", "tail",   "ib",     "vdd",    "vdd",   60.0,  5.0,   12, "ota_p"),
    ("MPB",    "p", "ib",     "ib",     "vdd",    "vdd",   20.0,  5.0,   4,  "ota_p"),
    ("MPBN",   "p", "vcn",    "ib",     "vdd",    "vdd",   5.0,   5.0,   1,  "ota_p"),
    ("MPCB",   "p", "vcp",    "vcp",    "vdd",    "vdd",   0.8,   10.0,  1,  "ota_p"),
    ("MPM1",   "p", "ma",     "ml",     "vdd",    "vdd",   12.0,  20.0,  2,  "ota_p"),
    ("MPM2",   "p", "mb",     "ml",     "vdd",    "vdd",   12.0,  20.0,  2,  "ota_p"),
    ("MPC1",   "p", "ml",     "vcp",    "ma",     "vdd",   4.0,   1.0,   1,  "ota_p"),
    ("MPC2",   "p", "out",    "vcp",    "mb",     "vdd",   4.0,   1.0,   1,  "ota_p"),
    ("MPK1",   "p", "ib",     "en",     "vdd",    "vdd",   0.5,   0.5,   1,  "ota_p"),
    ("MPK2",   "p", "ml",     "en",     "vdd",    "vdd",   0.5,   0.5,   1,  "ota_p"),
    ("MPK3",   "p", "vcp",    "en",     "vdd",    "vdd",   0.5,   0.5,   1,  "ota_p"),
    ("MPKP",   "p", "out",    "en",     "vref",   "vdd",   1.0,   0.5,   1,  "ota_p"),
    ("MT1",    "n", "ramp",   "s",      "vss",    "vss",   0.3,   0.5,   1,  "feedback_n"),
    ("MT3",    "n", "late",   "ramp",   "vss",    "vss",   0.3,   1.0,   1,  "feedback_n"),
    ("MT5",    "n", "lateb",  "late",   "vss",    "vss",   0.3,   0.5,   1,  "feedback_n"),
    ("MLDNN",  "n", "late_cn", "lateb", "late_cn", "vss",  0.25,  0.13,  1,  "feedback_n"),
    ("MLDNP",  "n", "late_cp", "lateb", "late_cp", "vss",  0.25,  0.13,  1,  "feedback_n"),
    ("MLSNN",  "n", "late_cn", "late",  "fb",     "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MLSNP",  "n", "late_cp", "late",  "vref",   "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MI1N",   "n", "sb",     "settle", "vss",    "vss",   0.3,   0.5,   1,  "feedback_n"),
    ("MI1M",   "n", "sb",     "enb",    "vss",    "vss",   0.3,   0.5,   1,  "feedback_n"),
    ("MI2N",   "n", "s",      "sb",     "vss",    "vss",   0.3,   0.5,   1,  "feedback_n"),
    ("MNN1",   "n", "gn",     "vgn",    "fb",     "vss",   1.0,   46.0,  1,  "feedback_n"),
    ("MNP1",   "n", "gp",     "vgn",    "vref",   "vss",   1.0,   46.0,  1,  "feedback_n"),
    ("MNN2",   "n", "gn",     "vgn",    "fb",     "vss",   1.0,   46.0,  1,  "feedback_n"),
    ("MNP2",   "n", "gp",     "vgn",    "vref",   "vss",   1.0,   46.0,  1,  "feedback_n"),
    # Magic gives the whole Metal1 area of gn or gp to one shorted dummy on that net, chosen by
    # its own device order. It must be the same kind of dummy on both inputs, so that the two
    # leak alike, and the same on late_cn and late_cp (the rows' height, below).
    ("MDNN1",  "n", "gn",     "sb",     "gn",     "vss",   0.25,  0.13,  1,  "feedback_n"),
    ("MDNP1",  "n", "gp",     "sb",     "gp",     "vss",   0.25,  0.13,  1,  "feedback_n"),
    ("MDNN2",  "n", "gn",     "sb",     "gn",     "vss",   0.25,  0.13,  1,  "feedback_n"),
    ("MDNP2",  "n", "gp",     "sb",     "gp",     "vss",   0.25,  0.13,  1,  "feedback_n"),
    ("MSNN1",  "n", "gn",     "s",      "fb",     "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MSNP1",  "n", "gp",     "s",      "vref",   "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MSNN2",  "n", "gn",     "s",      "fb",     "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MSNP2",  "n", "gp",     "s",      "vref",   "vss",   0.5,   0.13,  1,  "feedback_n"),
    ("MT2",    "p", "ramp",   "ipr",    "vdd",    "vdd",   8.0,   10.0,  4,  "feedback_p"),
    ("MT4",    "p", "late",   "ramp",   "vdd",    "vdd",   0.6,   1.0,   1,  "feedback_p"),
    ("MT6",    "p", "lateb",  "late",   "vdd",    "vdd",   0.6,   0.5,   1,  "feedback_p"),
    ("MLDPN",  "p", "late_cn", "late",  "late_cn", "vdd",  0.5,   0.13,  1,  "feedback_p"),
    ("MLDPP",  "p", "late_cp", "late",  "late_cp", "vdd",  0.5,   0.13,  1,  "feedback_p"),
    ("MLSPN",  "p", "late_cn", "lateb", "fb",     "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MLSPP",  "p", "late_cp", "lateb", "vref",   "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MI1P",   "p", "sb",     "settle", "nor",    "vdd",   1.2,   0.5,   1,  "feedback_p"),
    ("MI1Q",   "p", "nor",    "enb",    "vdd",    "vdd",   1.2,   0.5,   1,  "feedback_p"),
    ("MI2P",   "p", "s",      "sb",     "vdd",    "vdd",   0.6,   0.5,   1,  "feedback_p"),
    ("MPN1",   "p", "gn",     "vgp",    "fb",     "vdd",   1.0,   46.0,  1,  "feedback_p"),
    ("MPP1",   "p", "gp",     "vgp",    "vref",   "vdd",   1.0,   46.0,  1,  "feedback_p"),
    ("MPN2",   "p", "gn",     "vgp",    "fb",     "vdd",   1.0,   46.0,  1,  "feedback_p"),
    ("MPP2",   "p", "gp",     "vgp",    "vref",   "vdd",   1.0,   46.0,  1,  "feedback_p"),
    ("MDPN1",  "p", "gn",     "s",      "gn",     "vdd",   0.5,   0.13,  1,  "feedback_p"),
    ("MDPP1",  "p", "gp",     "s",      "gp",     "vdd",   0.5,   0.13,  1,  "feedback_p"),
    ("MDPN2",  "p", "gn",     "s",      "gn",     "vdd",   0.5,   0.13,  1,  "feedback_p"),
    ("MDPP2",  "p", "gp",     "s",      "gp",     "vdd",   0.5,   0.13,  1,  "feedback_p"),
    ("MSPN1",  "p", "gn",     "sb",     "fb",     "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MSPP1",  "p", "gp",     "sb",     "vref",   "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MSPN2",  "p", "gn",     "sb",     "fb",     "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MSPP2",  "p", "gp",     "sb",     "vref",   "vdd",   1.0,   0.13,  1,  "feedback_p"),
    ("MR0",    "p", "ipr",    "ipr",    "vdd",    "vdd",   40.0,  10.0,  20, "mirror"),
    ("MR1",    "p", "tailn",  "ipr",    "vdd",    "vdd",   8.0,   10.0,  4,  "mirror"),
    ("MR2",    "p", "tailp",  "ipr",    "vdd",    "vdd",   8.0,   10.0,  4,  "mirror"),
    ("MR3",    "p", "div",    "ipr",    "vdd",    "vdd",   8.0,   10.0,  4,  "mirror"),
    ("MR5",    "p", "vgn",    "ipr",    "followsn", "vdd", 50.0,  2.0,   10, "bias_p"),
    ("MS5",    "p", "followsn", "enb",  "vdd",    "vdd",   2.0,   0.13,  1,  "bias_p"),
    ("MK1",    "p", "ipr",    "en",     "vdd",    "vdd",   0.15,  2.0,   1,  "bias_p"),
    ("MK2",    "p", "vgp",    "en",     "vdd",    "vdd",   0.15,  2.0,   1,  "bias_p"),
    ("MK3",    "p", "servo_p", "en",    "vref",   "vdd",   0.15,  20.0,  1,  "bias_p"),
    ("MFN",    "p", "vss",    "follow_n", "vgn",  "vgn",   20.0,  1.0,   4,  "bias_p"),
    ("MAN1",   "p", "an1",    "vref",   "tailn",  "tailn", 4.0,   4.0,   1,  "servo_p"),
    ("MAN2",   "p", "servo_n", "srn",   "tailn",  "tailn", 4.0,   4.0,   1,  "servo_p"),
    ("MAP1",   "p", "ap1",    "vref",   "tailp",  "tailp", 4.0,   4.0,   1,  "servo_p"),
    ("MAP2",   "p", "servo_p", "srp",   "tailp",  "tailp", 4.0,   4.0,   1,  "servo_p"),
    ("MAN3",   "n", "an1",    "an1",    "vss",    "vss",   0.5,   40.0,  1,  "servo_n"),
    ("MAN4",   "n", "servo_n", "an1",   "vss",    "vss",   0.5,   40.0,  1,  "servo_n"),
    ("MAP3",   "n", "ap1",    "ap1",    "vss",    "vss",   0.5,   40.0,  1,  "servo_n"),
    ("MAP4",   "n", "servo_p", "ap1",   "vss",    "vss",   0.5,   40.0,  1,  "servo_n"),
    ("MR4",    "n", "div",    "div",    "vss",    "vss",   2.0,   2.0,   1,  "servo_n"),
    ("MR6",    "n", "vgp",    "div",    "followsp", "vss", 50.0,  2.0,   10, "servo_n"),
    ("MS6",    "n", "followsp", "en",   "vss",    "vss",   1.0,   0.13,  1,  "servo_n"),
    ("MFP",    "n", "vdd",    "follow_p", "vgp",  "vss",   10.0,  1.0,   2,  "servo_n"),
    ("MK4",    "n", "servo_n", "enb",   "vss",    "vss",   0.15,  20.0,  1,  "servo_n"),
]


def stack(prefix, kind, top, gate, bottom, count, w, l, rows):
    # Series units from bottom to top, rows naming the row of each unit
    nodes = [bottom] + [f"{prefix.lower()[1:]}{index}" for index in range(1, count)] + [top]
    bulk = "vss" if kind == "n" else "vdd"
    return [(f"{prefix}{index + 1}", kind, nodes[index + 1], gate, nodes[index], bulk, w, l, 1,
             rows[index]) for index in range(count)]


# REPLICA CURRENTS AND REPLICAS
MOS += [("MRU1", "p", "rdiv", "ipr", "vdd", "vdd", 1.43, 10.0, 1, "stack_p"),
        ("MRV1", "n", "rdiv", "rdiv", "vss", "vss", 0.3, 60.0, 1, "stack_n")]
MOS += stack("MRS", "n", "srn", "rdiv", "vss", 5, 0.3, 60.0, ["stack_n"] * 5)
MOS += stack("MRT", "p", "srp", "ipr", "vdd", 5, 1.43, 10.0, ["stack_p"] * 5)
MOS += [("MRN", "n", "vdd", "vgn", "srn", "vss", 480.0, 46.0, 480, "replica_n"),
        ("MRP", "p", "vss", "vgp", "srp", "vdd", 480.0, 46.0, 480, "replica_p")]

# name, top plate, bottom plate, w, l, row
CAPS = [
    ("CCN", "servo_n", "vss", 42.0, 42.0, "servo_n"),
    ("CCP", "servo_p", "vss", 42.0, 42.0, "servo_n"),
    ("CT", "ramp", "vss", 16.3, 16.3, "servo_n"),
]

# Rows from the capacitor array upwards. Below the feedback rows, the late row made Magic give
# the area of gn to its PMOS dummy and that of gp to its NMOS one.
ROWS = ["pair", "ota_p", "sinks", "ota_n", "feedback_n", "feedback_p", "late", "replica_n",
        "stack_n", "servo_p", "stack_p", "replica_p", "servo_n", "mirror", "bias_p"]

# REPLICA BLOCKS
# Each replica is a block of 8-finger pieces stacked with their poly merged, the S/D strips
# joined into columns and a tap row between segments, so that no active is 20 um from a tie.
REPLICA_ROWS = ("replica_n", "replica_p")
PIECE_FINGERS = 8
PIECE_PITCH = 1.21
SEGMENTS = 3

# LATE PATH RESISTORS
# Each side is a serpentine of straight rhigh units, the gn side's block the mirror image of
# the gp side's about the row's centre line. Both ends of a serpentine sit at its inner edge:
# the input end on the top unit, the switch end (late_cn, late_cp) on the bottom one.
LATE_ROW = "late"
LATE_UNITS = 24          # per side, an even count
LATE_LENGTH = 154.3
LATE_WIDTH = 0.5
LATE_PITCH = 0.9         # the units' SalBlock, EXTBlock and pSD abut and merge
LATE_GAP = 2.0           # between the two blocks
LATE_SIDES = (("gn", "late_cn"), ("gp", "late_cp"))

# CAPACITOR ARRAY
CIN_UNITS = 222          # per side
CF_UNITS = 2             # per side, stacked at the top of the innermost column
UNIT = 16.3
ARRAY_COLUMNS = 16       # ABBA BAAB by column, so a multiple of eight
PAIR_DUMMIES = 1         # dummy fingers at each end of the input pair

PORTS = ["inp", "inr", "out", "fb", "vref", "ib", "ipr", "settle", "en", "enb",
         "servo_n", "follow_n", "servo_p", "follow_p", "vdd", "vss"]
NAMED = ["ramp", "late"]      # labelled for the benches' probes, not ports

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

GRID = 0.005
TRACK = 0.6              # pitch of Metal2 tracks and Metal3 trunks
DEVICE_GAP = 1.0
WELL_GAP = 3.0
UNIT_PITCH = 19.0
# The replica sources' capacitance sets the servo loops' second pole, so they get spare
# tracks around them
SENSITIVE = {"srn", "srp"}
GUARD_TRACKS = 2
# Wherever gn or gp runs, both run side by side between two vss shields, so that every other
# net sees the two inputs alike. The late paths' switch ends follow gn and gp through 12 MOhm
# at 1 kHz, so any wiring capacitance on them counts as input capacitance, and they are
# paired the same way.
PAIRS = [
    # pair, channel tracks from the devices out, trunks
    (("gn", "gp"), ("shield_near", "gn", "gp", "shield_far"),
     ("vss_left", "gn", "gp", "vss_right")),
    (("late_cn", "late_cp"), ("late_shield_near", "late_cn", "late_cp", "late_shield_far"),
     ("vss_late_left", "late_cn", "late_cp", "vss_late_right")),
]
INPUTS = PAIRS[0][0]
INPUT_TRUNKS = PAIRS[0][2]
SHIELD = "vss_right"                                         # the input shields' trunk

ROOT = Path(__file__).resolve().parent.parent


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(METAL1, x, y, 0.29)
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def stack(self, x, y, bottom, top):
        # Via stack between two metal levels, 1 = Metal1 ... 5 = Metal5, 6 = TopMetal1
        metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
        vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
        for level in range(bottom, top):
            if level < 5:
                self.square(metals[level], x, y, 0.4)
                self.square(metals[level + 1], x, y, 0.4)
                self.square(vias[level], x, y, 0.19)
            else:
                self.square(METAL5, x, y, 1.0)
                self.square(TOPMETAL1, x, y, 2.0)
                self.square(TOPVIA1, x, y, 0.42)


# KIT CELLS
def value(number):
    return f"{number:g}u"


def mos_key(kind, w, l, ng):
    return f"{'nmos' if kind == 'n' else 'pmos'}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def kit_cells(build):
    specs = {}
    for name, kind, _, _, _, _, w, l, ng, row in MOS:
        if row == "pair" and name in ("MP1", "MP2"):
            w, ng = w / ng, 1
        if row in REPLICA_ROWS:
            w, ng = w / ng * PIECE_FINGERS, PIECE_FINGERS
        specs[mos_key(kind, w, l, ng)] = ("nmos" if kind == "n" else "pmos",
                                           {"w": value(w), "l": value(l), "ng": str(ng)})
    for _, _, _, w, l, _ in CAPS:
        specs[f"cmim_w{w:g}_l{l:g}".replace(".", "p")] = ("cmim", {"w": value(w), "l": value(l)})
    specs["cmim_unit"] = ("cmim", {"w": value(UNIT), "l": value(UNIT)})
    specs["rhigh_unit"] = ("rhigh", {"w": value(LATE_WIDTH), "l": value(LATE_LENGTH), "b": "0"})

    request = build / "kit_cells.json"
    target = build / "kit_cells.gds"
    request.write_text(json.dumps([[key, pcell, params] for key, (pcell, params) in specs.items()]))
    environment = dict(os.environ)
    if "PDK_ROOT" not in os.environ:
        sys.exit("arela_preamp: PDK_ROOT is not set")
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "kit_cells.py"),
                    "-rd", f"specs={request}", "-rd", f"out={target}"],
                   check=True, env=environment)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(target)).cells}
    # The PCell's text would name the resistor's net "rhigh" in Magic's extraction
    cells["rhigh_unit"].remove(*cells["rhigh_unit"].labels)
    return cells


def shapes(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


# DEVICE PLACEMENT
class Row:
    def __init__(self, name):
        self.name = name
        self.items = []          # (kind, bulk, width, draw callback)
        self.gate_stubs = []     # (x, y_from, net), going down
        self.tap_stubs = []      # (x, y_from, net), going up
        self.drain_stubs = []    # (x, y_from, net), going up
        self.lines = []          # (net, y, x_from), Metal2 straight to the trunk
        self.top = 0.0


def mos_instances():
    expanded = []
    pair = {name: entry for name, *entry in MOS if name in ("MP1", "MP2")}
    for name, kind, drain, gate, source, bulk, w, l, ng, row in MOS:
        if name == "MP2":
            continue
        if name == "MP1":
            fingers = pair["MP1"][-2]
            dummy = ("pmos", "tail", "tail", "tail", "tail", w / ng, l, 1)
            sequence = ("ABBA" * fingers)[:2 * fingers]
            expanded.append(("DUMMY", row) + dummy)
            for letter in sequence:
                device = pair["MP1"] if letter == "A" else pair["MP2"]
                k, d, g, s, b, dw, dl, dng, _ = device
                expanded.append((f"MP{1 if letter == 'A' else 2}", row, "pmos", d, g, s, b,
                                 dw / dng, dl, 1))
            expanded.append(("DUMMY", row) + dummy)
            continue
        if row in REPLICA_ROWS:
            w, ng = w / ng * PIECE_FINGERS, PIECE_FINGERS
        expanded.append((name, row, "nmos" if kind == "n" else "pmos", drain, gate, source,
                         bulk, w, l, ng))
    return expanded


def draw(output, png):
    build = output.parent
    build.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("arela", unit=1e-6, precision=1e-9)
    kit = kit_cells(build)
    for cell in kit.values():
        library.add(cell)
    top = gdstk.Cell("arela_preamp")
    library.add(top)
    pen = Drawing(top)

    # CAPACITOR ARRAY
    per_side = CIN_UNITS + CF_UNITS
    columns_per_side = ARRAY_COLUMNS // 2
    rows = math.ceil(per_side / columns_per_side)
    spare = columns_per_side * rows - per_side
    unit = kit["cmim_unit"]
    # ABBA BAAB puts one side's column at each edge of the ring and makes the gp half the
    # mirror image of the gn half. With ABBA the ring faced gn alone, 38 fF more than gp.
    side_of = ["n" if (column % 4 in (0, 3)) == (column % 8 < 4) else "p"
               for column in range(ARRAY_COLUMNS)]
    centre = (ARRAY_COLUMNS - 1) / 2
    roles = {}
    for side in "np":
        columns = sorted((c for c in range(ARRAY_COLUMNS) if side_of[c] == side),
                         key=lambda c: (abs(c - centre), c))
        top_row = ["cin"] * (columns_per_side - spare) + ["dummy"] * spare
        for column in range(ARRAY_COLUMNS):
            if side_of[column] != side:
                continue
            for row in range(1, rows):
                roles[(column + 1, row)] = "cin"
            roles[(column + 1, rows)] = top_row[columns.index(column)]
        # Cf units stacked at the top of the innermost column, their bottom plates joined
        for row in range(rows - CF_UNITS + 1, rows + 1):
            roles[(columns[0] + 1, row)] = "cf"
    grid_columns, grid_rows = ARRAY_COLUMNS + 2, rows + 2
    for column in range(grid_columns):
        for row in range(grid_rows):
            roles.setdefault((column, row), "ring")

    def origin(column, row):
        return column * UNIT_PITCH, row * UNIT_PITCH

    plate = 0.6
    for (column, row), role in roles.items():
        x, y = origin(column, row)
        top.add(gdstk.Reference(unit, (x, y)))

    # bottom plates of a Cin column and of the ring are joined across the gaps
    def joined(a, b):
        ra, rb = roles.get(a), roles.get(b)
        if ra is None or rb is None:
            return False
        quiet = ("ring", "dummy")
        if ra in quiet and rb in quiet:
            return True
        return ra == rb and ra in ("cin", "cf") and a[0] == b[0]

    for (column, row), role in roles.items():
        x, y = origin(column, row)
        if joined((column, row), (column + 1, row)):
            pen.rect(METAL5, x + UNIT, y - plate, x + UNIT_PITCH, y + UNIT + plate)
            if role in ("ring", "dummy"):
                pen.rect(TOPMETAL1, x + UNIT, y - 0.04, x + UNIT_PITCH, y + UNIT + 0.04)
                for step in range(4):
                    pen.square(TOPVIA1, x + (UNIT + UNIT_PITCH) / 2, y + 3 + step * 3.4, 0.42)
        if joined((column, row), (column, row + 1)):
            pen.rect(METAL5, x - plate, y + UNIT, x + UNIT + plate, y + UNIT_PITCH)
            if role in ("ring", "dummy"):
                pen.rect(TOPMETAL1, x - 0.04, y + UNIT, x + UNIT + 0.04, y + UNIT_PITCH)

    # BUSES ABOVE THE ARRAY
    # From the ring upwards: the Metal4 feedback lines under a TopMetal1 band on the ring, the
    # gn and gp buses, and a TopMetal1 shield. Each bus has a vss line on one side and the
    # other bus on the other, 2 um away, and every column strip runs up to the gp bus.
    array_top = (grid_rows - 1) * UNIT_PITCH + UNIT + plate
    bus_low, bus_high = array_top + 0.75, array_top + 3.0
    band_top = array_top + 4.25
    bus_gn, bus_gp = band_top + 3.25, band_top + 7.75
    shield_y = bus_gp + 4.25
    strip_top = bus_gp + 1.25
    bus_inp, bus_inr = -3.0, -5.0
    cap_nets = {"n": ("gn", "inp", "fb"), "p": ("gp", "inr", "vref")}
    array_right = (grid_columns - 1) * UNIT_PITCH + UNIT
    reach = {}               # net -> (x, y, layer) where a trunk must reach the array

    for column in range(1, ARRAY_COLUMNS + 1):
        side = side_of[column - 1]
        top_net, input_net, feedback_net = cap_nets[side]
        x, _ = origin(column, 0)
        centre_x = x + UNIT / 2

        # top plates: one TopMetal2 strip per column
        bus = bus_gn if side == "n" else bus_gp
        pen.rect(TOPMETAL2, centre_x - 2, origin(column, 1)[1], centre_x + 2, bus + 1.25)
        pen.square(TOPVIA2, centre_x, bus, 0.9)
        pen.rect(TOPMETAL2, centre_x - 2, bus, centre_x + 2, strip_top)
        for row in range(1, rows + 1):
            if roles[(column, row)] in ("cin", "cf"):
                _, y = origin(column, row)
                for offset in (4.5, 11.8):
                    pen.square(TOPVIA2, centre_x, y + offset, 0.9)

        # bottom plates: Metal4 down to the input bus
        _, y = origin(column, 1)
        drop_x = x + 3.0 + (1.5 if side == "p" else 0.0)
        bus_y = bus_inp if side == "n" else bus_inr
        pen.rect(METAL4, drop_x - 0.5, bus_y - 0.5, drop_x + 0.5, y + 3.0)
        for step in range(3):
            pen.square(VIA4, drop_x, y + 1.0 + step * 0.7, 0.19)
        pen.square(VIA3, drop_x, bus_y, 0.19)

        # feedback capacitor: Metal4 up to its line, on the side facing the centre
        if roles[(column, rows)] == "cf":
            _, y = origin(column, rows)
            rise_x = x + UNIT - 3.0 if column - 1 < centre else x + 3.0
            for step in range(3):
                pen.square(VIA4, rise_x, y + UNIT - 2.5 + step * 0.7, 0.19)
            reach[feedback_net] = [rise_x, y + UNIT - 3.0]

    # The left rise takes the higher level, so that the other horizontal passes below its end
    (left_net, _), (right_net, _) = sorted(reach.items(), key=lambda item: item[1][0])
    reach[left_net].append(bus_high)
    reach[right_net].append(bus_low)
    for rise_x, start, level in reach.values():
        pen.rect(METAL4, rise_x - 0.5, start, rise_x + 0.5, level + 0.5)

    for net, y in (("inp", bus_inp), ("inr", bus_inr)):
        pen.rect(METAL3, -0.6, y - 0.5, array_right + 0.6, y + 0.5)
        top.add(gdstk.Label(net, (1.0, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
        pen.rect(METAL3_PIN, 0.5, y - 0.5, 1.5, y + 0.5)

    # RING TO VSS
    ring_y = origin(0, grid_rows - 1)[1] + UNIT / 2

    # TRANSISTOR ROWS
    # At 7.75 um above the shield, Magic picks the NMOS dummy on both inputs and on both late
    # path ends for the junction area (design notes, offset at 70 C). At 7.5 um and 8 um it
    # picked one of each on the late path ends. layout/merge_fingers.py stops on an unlike pick.
    rows_base = shield_y + 7.75
    instances = mos_instances()
    cursor_y = rows_base
    row_records = []

    # rows end at the trunks, where the feedback devices and the input pair sit
    spans = {}
    for row_name in ROWS:
        x = 2.0
        previous_bulk = None
        for entry in instances:
            if entry[1] != row_name:
                continue
            if entry[2] == "pmos" and entry[6] != previous_bulk:
                x += (WELL_GAP if previous_bulk else 0.0) + 1.0
                previous_bulk = entry[6]
            cell = kit[mos_key("n" if entry[2] == "nmos" else "p", *entry[7:10])]
            (bx0, _), (bx1, _) = cell.bounding_box()
            x += bx1 - bx0 + DEVICE_GAP
        for _, _, _, w, _, cap_row in CAPS:
            if cap_row == row_name:
                x += w + 2 * 0.6 + DEVICE_GAP + 2.0
        if row_name == LATE_ROW:
            x += 2 * late_block_width(kit) + LATE_GAP + DEVICE_GAP
        spans[row_name] = x
    right_edge = max(spans.values())
    for row_name in ROWS:
        record = Row(row_name)
        members = [entry for entry in instances if entry[1] == row_name]
        caps = [entry for entry in CAPS if entry[5] == row_name]
        kind = "p" if members and members[0][2] == "pmos" else "n"
        if row_name in REPLICA_ROWS:
            x = 2.0 + right_edge - spans[row_name]
            cursor_y = replica_block(pen, kit, library, record, members[0], x, cursor_y)
            record.tracks = []
            row_records.append(record)
            continue
        if row_name == LATE_ROW:
            cursor_y = late_row(pen, kit, library, record, right_edge, cursor_y)
            row_records.append(record)
            continue

        # gate channel nets decide the device height
        gate_nets = sorted({entry[4] for entry in members} | {entry[6] for entry in members}
                           | ({"vss"} if kind == "n" else set()))
        tap_height = 1.0 if kind == "p" else 0.5
        tap_y = cursor_y
        gate_base = tap_y + tap_height + 0.8
        gate_tracks, gate_height = assign_tracks(channel(gate_nets, above=True), gate_base + 0.3)
        device_y = gate_base + gate_height + 1.2

        x = 2.0 + right_edge - spans[row_name]
        groups = []
        previous_bulk = None
        highest = 0.0
        for name, _, pcell, drain, gate, source, bulk, w, l, ng in members:
            if kind == "p" and bulk != previous_bulk:
                if groups:
                    groups[-1][2] = x - DEVICE_GAP
                    x += WELL_GAP
                groups.append([bulk, x, None])
                x += 1.0
                previous_bulk = bulk
            cell = kit[mos_key("n" if pcell == "nmos" else "p", w, l, ng)]
            (bx0, by0), (bx1, by1) = cell.bounding_box()
            place_x = x - bx0
            top.add(gdstk.Reference(cell, (snap(place_x), snap(device_y))))
            strips = [box for box in shapes(cell, METAL1)]
            strips = sorted({box[0]: box for box in strips}.values())
            for index, (sx0, sy0, sx1, sy1) in enumerate(strips):
                net = source if index % 2 == 0 else drain
                record.drain_stubs.append((place_x + (sx0 + sx1) / 2, device_y + sy1, net))
                highest = max(highest, sy1)
            fingers = shapes(cell, POLY)
            gx0 = place_x + min(box[0] for box in fingers)
            gx1 = place_x + max(box[2] for box in fingers)
            poly_bottom = device_y + min(box[1] for box in fingers)
            gate_x = (gx0 + gx1) / 2
            pen.rect(POLY, gx0, device_y - 0.39, gx1, poly_bottom + 0.01)
            pen.rect(POLY, min(gx0, gate_x - 0.25), device_y - 0.75, max(gx1, gate_x + 0.25),
                     device_y - 0.39)
            pen.square(CONT, gate_x, device_y - 0.57, 0.16)
            pen.square(METAL1, gate_x, device_y - 0.57, 0.26)
            record.gate_stubs.append((gate_x, device_y - 0.57, gate))
            x = place_x + bx1 + DEVICE_GAP
        for name, top_net, bottom_net, w, l, _ in caps:
            cell = kit[f"cmim_w{w:g}_l{l:g}".replace(".", "p")]
            place_x = x + plate + 1.0
            top.add(gdstk.Reference(cell, (snap(place_x), snap(device_y))))
            # bottom plate: stack down to Metal1 inside the plate
            bottom_x, bottom_y = place_x - 0.3, device_y + l + 0.3
            pen.stack(bottom_x, bottom_y, 1, 5)
            record.drain_stubs.append((bottom_x, bottom_y + 0.2, bottom_net))
            # top plate: TopMetal1 tongue beyond the bottom plate
            tongue_x, tongue_y = place_x + w - 3.0, device_y + l + plate + 2.5
            pen.rect(TOPMETAL1, tongue_x - 1.0, device_y + l - 1.0, tongue_x + 1.0, tongue_y + 1.0)
            pen.stack(tongue_x, tongue_y, 1, 6)
            record.drain_stubs.append((tongue_x, tongue_y + 0.2, top_net))
            highest = max(highest, l + plate + 3.5)
            x = place_x + w + plate + DEVICE_GAP + 1.0
        row_end = x
        if groups:
            groups[-1][2] = x - DEVICE_GAP

        # taps and wells
        if kind == "p":
            for bulk, gx0, gx1 in groups:
                tap = tap_cell(kit, library, "ntap", gx1 - gx0 - 0.5, 1.0)
                top.add(gdstk.Reference(tap, (snap(gx0 + 0.25), snap(tap_y))))
                record.tap_stubs.append((gx0 + 0.6, tap_y + 0.5, bulk))
                pen.rect(NWELL, gx0 - 0.5, tap_y - 0.6, gx1 + 0.5, device_y + highest + 0.6)
        else:
            tap = tap_cell(kit, library, "ptap", row_end - 1.0, 0.5)
            top.add(gdstk.Reference(tap, (snap(0.5), snap(tap_y))))
            record.tap_stubs.append((0.9, tap_y + 0.25, "vss"))

        # drain and source channel
        drain_nets = sorted({net for _, _, net in record.drain_stubs})
        drain_base = device_y + highest + 1.0
        drain_tracks, drain_height = assign_tracks(channel(drain_nets, above=False),
                                                   drain_base + 0.3)
        record.tracks = [(gate_tracks, record.gate_stubs + record.tap_stubs),
                         (drain_tracks, record.drain_stubs)]
        record.end = row_end
        row_records.append(record)
        cursor_y = drain_base + drain_height + 2.5

    # GUARD RING
    # Substrate ring around the rows, tied to every vss track that crosses its right side
    ring_width = 0.8
    left, right = -1.5, right_edge + 2.5
    bottom, ceiling = rows_base - 2.0, cursor_y
    horizontal = tap_cell(kit, library, "ptap", right - left, ring_width)
    vertical = tap_cell(kit, library, "ptap", ceiling - bottom - 2 * ring_width, ring_width)
    top.add(gdstk.Reference(horizontal, (left, bottom)))
    top.add(gdstk.Reference(horizontal, (left, ceiling - ring_width)))
    for side in (left, right - ring_width):
        top.add(gdstk.Reference(vertical, (side + ring_width, bottom + ring_width),
                                rotation=math.pi / 2))
    for record in row_records:
        for tracks, _ in record.tracks:
            if "vss" in tracks:
                pen.via1(right - ring_width / 2, tracks["vss"])
        for net, line_y, _ in record.lines:
            if net == "vss":
                pen.via1(right - ring_width / 2, line_y)

    # TRUNKS
    # The input trunks lie between two vss trunks with the same span, so that every other
    # track crosses both of them or neither
    nets = []
    for record in row_records:
        for tracks, _ in record.tracks:
            for net in tracks:
                entry = pair_of(net)
                for trunk in (entry[2] if entry else (net,)):
                    if trunk not in nets:
                        nets.append(trunk)
        for net, _, _ in record.lines:
            if net not in nets:
                nets.append(net)
    for net in ("fb", "vref", "vss") + INPUT_TRUNKS:
        if net not in nets:
            nets.append(net)
    trunk_start = max(max(record.end for record in row_records), array_right + 4.0) + 3.0
    trunk_x, _ = assign_tracks(nets, trunk_start)
    spans = {net: [] for net in nets}

    for record in row_records:
        for tracks, stubs in record.tracks:
            for stub_x, stub_y, net in stubs:
                track_y = tracks[net]
                reach_y = track_y
                entry = pair_of(net)
                if entry and net in entry[0]:
                    # Magic gives each input's whole Metal1 area to one shorted dummy as
                    # junction area, so the stubs of a pair are drawn alike: both run to
                    # the farther track of the pair, with a pad at each
                    reach_y = max((tracks[other] for other in entry[0]),
                                  key=lambda y: abs(y - stub_y))
                    for other in entry[0]:
                        pen.square(METAL1, stub_x, tracks[other], 0.29)
                low, high = sorted((stub_y, reach_y))
                pen.rect(METAL1, stub_x - 0.08, low, stub_x + 0.08, high)
                pen.via1(stub_x, track_y)
            for net, track_y in tracks.items():
                entry = pair_of(net)
                if entry:
                    pair, _, trunks = entry
                    pair_left = min(stub_x for stub_x, _, stub_net in stubs if stub_net in pair)
                if entry and net in pair:
                    # both as long as the second track, which runs to the farther trunk
                    left, trunk, end = pair_left, net, trunk_x[pair[1]]
                elif entry:
                    left, trunk, end = pair_left - TRACK, trunks[-1], trunk_x[trunks[-1]]
                else:
                    left = min(stub_x for stub_x, _, stub_net in stubs if stub_net == net)
                    trunk, end = net, trunk_x[net]
                pen.rect(METAL2, left - 0.15, track_y - 0.15, end + 0.15, track_y + 0.15)
                pen.via2(trunk_x[trunk], track_y)
                spans[trunk].append(track_y)
        for net, line_y, line_x in record.lines:
            pen.rect(METAL2, line_x - 0.15, line_y - 0.15, trunk_x[net] + 0.15, line_y + 0.15)
            pen.via2(trunk_x[net], line_y)
            spans[net].append(line_y)

    # array connections
    bus_left = origin(1, 0)[0] + UNIT / 2 - 2.0
    bus_right = trunk_x["gp"] + 1.0
    for net, bus_y in (("gn", bus_gn), ("gp", bus_gp)):
        pen.rect(TOPMETAL1, bus_left, bus_y - 1.25, bus_right, bus_y + 1.25)
        pen.stack(trunk_x[net], bus_y, 3, 6)
        spans[net].append(bus_y)

    # vss band on the ring, shield above the buses and the strap between them
    shield_right = trunk_x[SHIELD] + 1.0
    pen.rect(TOPMETAL1, 0.0, array_top - plate - 0.3, shield_right, band_top)
    pen.rect(TOPMETAL1, 0.0, shield_y - 1.0, shield_right, shield_y + 1.0)
    pen.rect(TOPMETAL1, 2.0, band_top - 0.5, 6.0, shield_y)
    pen.stack(trunk_x[SHIELD], shield_y, 3, 6)
    spans[SHIELD].append(shield_y)
    for net in ("fb", "vref"):
        rise_x, _, level = reach[net]
        pen.rect(METAL4, rise_x - 0.5, level - 0.5, trunk_x[net] + 0.5, level + 0.5)
        pen.stack(trunk_x[net], level, 3, 4)
        spans[net].append(level)
    grounds = ("vss",) + tuple(net for _, _, trunks in PAIRS for net in (trunks[0], trunks[-1]))
    pen.rect(METAL5, array_right - 1.0, ring_y - 1.0, max(trunk_x[net] for net in grounds) + 0.5,
             ring_y + 1.0)
    for net in grounds:
        pen.stack(trunk_x[net], ring_y, 3, 5)
        spans[net].append(ring_y)
    for group in [pair for pair, _, _ in PAIRS] + [grounds]:
        merged = [y for net in group for y in spans[net]]
        for net in group:
            spans[net] = merged

    for net in nets:
        low, high = min(spans[net]), max(spans[net])
        high = max(high, low + 1.0)
        pen.rect(METAL3, trunk_x[net] - 0.15, low - 0.2, trunk_x[net] + 0.15, high + 0.2)
        if net in PORTS:
            top.add(gdstk.Label(net, (trunk_x[net], high), layer=METAL3_TEXT[0],
                                texttype=METAL3_TEXT[1]))
            pen.rect(METAL3_PIN, trunk_x[net] - 0.15, high - 0.2, trunk_x[net] + 0.15, high + 0.2)
        elif net in NAMED:
            top.add(gdstk.Label(net, (trunk_x[net], high), layer=METAL3_TEXT[0],
                                texttype=METAL3_TEXT[1]))

    missing = [port for port in PORTS if port not in nets and port not in ("inp", "inr")]
    if missing:
        raise SystemExit(f"ports without a trunk: {missing}")

    library.write_gds(str(output))
    if png:
        plot(output, png)


def pair_of(net):
    for entry in PAIRS:
        if net in entry[1]:
            return entry
    return None


def channel(nets, above):
    # A pair's group takes the place of its first net in the sorted order, so that the other
    # nets keep their neighbours, and a stub of any other net crosses both tracks of the pair
    # or neither. A channel with one net of a pair gets the other as well.
    paired = {net for pair, _, _ in PAIRS for net in pair}
    order = sorted(net for net in nets if net not in paired)
    for pair, group, _ in PAIRS:
        if not set(pair) & set(nets):
            continue
        tracks = list(reversed(group)) if above else list(group)
        place = bisect.bisect(order, pair[0])
        order = order[:place] + tracks + order[place:]
    return order


def replica_block(pen, kit, library, record, device, x, base_y):
    name, _, pcell, drain, gate, source, bulk, w, l, ng = device
    kind = "n" if pcell == "nmos" else "p"
    units = next(entry[8] for entry in MOS if entry[0] == name)
    pieces = units // ng
    per_segment = math.ceil(pieces / SEGMENTS)
    piece = kit[mos_key(kind, w, l, ng)]
    (bx0, _), (bx1, _) = piece.bounding_box()
    place_x = x - bx0
    active_x0, _, active_x1, _ = max(shapes(piece, ACTIV), key=lambda box: box[2] - box[0])
    strips = sorted({box[0]: box for box in shapes(piece, METAL1)}.values())
    columns = [(place_x + (sx0 + sx1) / 2, source if index % 2 == 0 else drain)
               for index, (sx0, _, sx1, _) in enumerate(strips)]
    fingers = sorted({(box[0], box[2]) for box in shapes(piece, POLY)})
    top = pen.cell

    # The NMOS replica has its drain bus below and its source bus above, the PMOS one the
    # reverse, so that each source bus faces its current stack and servo.
    low_net, high_net = (drain, source) if kind == "n" else (source, drain)
    tap_kind, tap_height = ("ptap", 0.5) if kind == "n" else ("ntap", 1.0)

    def spacing(net):
        return TRACK * (GUARD_TRACKS + 1 if net in SENSITIVE else 1) + tap_height / 2

    def tap_row(centre):
        bottom = centre - tap_height / 2
        tap = gdstk.Cell(f"{name.lower()}_tap_{len(tap_rows)}")
        tap_pen = Drawing(tap)
        tap_pen.rect(ACTIV, 0, 0, active_x1 - active_x0, tap_height)
        if tap_kind == "ptap":
            tap_pen.rect((14, 0), -0.03, -0.03, active_x1 - active_x0 + 0.03, tap_height + 0.03)
        library.add(tap)
        top.add(gdstk.Reference(tap, (snap(place_x + active_x0), snap(bottom))))
        # contacts only between the S/D columns, which cross the tap on Metal1
        first = None
        for (left, _), (right, _) in zip(columns, columns[1:]):
            x0, x1 = left + 0.3, right - 0.3
            pen.rect(METAL1, x0, centre - 0.13, x1, centre + 0.13)
            for index in range(int((x1 - x0 - 0.52) / 0.36) + 1):
                pen.square(CONT, x0 + 0.26 + index * 0.36, centre, 0.16)
            via_x = (x0 + x1) / 2
            pen.via1(via_x, centre)
            first = via_x if first is None else first
        record.lines.append((bulk, centre, first))
        tap_rows.append((bottom, bottom + tap_height))

    tap_rows = []
    low_bus = base_y + 0.3
    tap_row(low_bus + spacing(low_net))
    actives = []
    for segment in range(SEGMENTS):
        count = min(per_segment, pieces - segment * per_segment)
        bar_bottom = tap_rows[-1][1] + 0.45       # clear of a ptap's pSD by 0.4 um
        first_active = bar_bottom + 0.4 + 0.17

        # gate bar under the segment, contacted once a finger
        gx0, gx1 = place_x + fingers[0][0], place_x + fingers[-1][1]
        pen.rect(POLY, gx0, bar_bottom, gx1, first_active - 0.17)
        bar_y = bar_bottom + 0.2
        for fx0, fx1 in fingers:
            contact_x = place_x + (fx0 + fx1) / 2
            pen.square(CONT, contact_x, bar_y, 0.16)
            pen.rect(METAL1, contact_x - 0.145, bar_y - 0.145, contact_x + 0.745, bar_y + 0.145)
            pen.via1(contact_x + 0.6, bar_y)
        record.lines.append((gate, bar_y, place_x + (fingers[0][0] + fingers[0][1]) / 2 + 0.6))

        for index in range(count):
            piece_y = first_active + index * PIECE_PITCH
            top.add(gdstk.Reference(piece, (snap(place_x), snap(piece_y))))
            actives.append(piece_y)
        last_top = actives[-1] + 1.0
        tap_row(last_top + 0.6 + tap_height / 2)
    high_bus = tap_rows[-1][1] - tap_height / 2 + spacing(high_net)

    # S/D columns, each to its bus
    for column_x, net in columns:
        if net == low_net:
            pen.rect(METAL1, column_x - 0.08, low_bus - 0.145, column_x + 0.08, actives[-1] + 1.0)
            pen.via1(column_x, low_bus)
        else:
            pen.rect(METAL1, column_x - 0.08, actives[0], column_x + 0.08, high_bus + 0.145)
            pen.via1(column_x, high_bus)
    record.lines.append((low_net, low_bus, min(x for x, net in columns if net == low_net)))
    record.lines.append((high_net, high_bus, min(x for x, net in columns if net == high_net)))

    if kind == "p":
        pen.rect(NWELL, place_x + active_x0 - 0.5, tap_rows[0][0] - 0.5,
                 place_x + active_x1 + 0.5, tap_rows[-1][1] + 0.5)
    record.end = place_x + bx1
    return high_bus + 0.3 + 2.5


def late_block_width(kit):
    (_, by0), (_, by1) = kit["rhigh_unit"].bounding_box()
    return by1 - by0


def late_row(pen, kit, library, record, row_end, base_y):
    unit = kit["rhigh_unit"]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    heads = shapes(unit, METAL1)
    head_low, head_high = [(y0 + y1) / 2 for _, y0, _, y1 in heads]
    head_cross = (heads[0][0] + heads[0][2]) / 2
    head_half = (heads[0][2] - heads[0][0]) / 2
    width = uy1 - uy0
    axis = row_end - DEVICE_GAP - width - LATE_GAP / 2
    top = pen.cell

    # tap and the channel of the switch ends below the blocks
    tap_y = base_y
    tap = tap_cell(kit, library, "ptap", row_end - 1.0, 0.5)
    top.add(gdstk.Reference(tap, (snap(0.5), snap(tap_y))))
    record.tap_stubs.append((0.9, tap_y + 0.25, "vss"))
    gate_base = tap_y + 0.5 + 0.8
    gate_nets = sorted({net for _, net in LATE_SIDES} | {"vss"})
    gate_tracks, gate_height = assign_tracks(channel(gate_nets, above=True), gate_base + 0.3)
    block_y = gate_base + gate_height + 1.2

    # The PCell's bar runs along y, so each unit is turned a quarter right to run along x.
    # A unit at origin (x, y) then has its body on [x, x + l] and [y - w, y].
    outer_x = axis - LATE_GAP / 2 - width
    origin_x = outer_x - uy0
    centres = [block_y + index * LATE_PITCH + ux1 - head_cross for index in range(LATE_UNITS)]
    for mirror, (input_net, switch_net) in zip((False, True), LATE_SIDES):
        start = 2 * axis - origin_x - LATE_LENGTH if mirror else origin_x
        inner_head = origin_x + head_high
        outer_head = origin_x + head_low
        if mirror:
            inner_head, outer_head = 2 * axis - inner_head, 2 * axis - outer_head
        for index in range(LATE_UNITS):
            unit_y = block_y + index * LATE_PITCH + ux1
            top.add(gdstk.Reference(unit, (snap(start), snap(unit_y)), rotation=-math.pi / 2))

        # The heads' pSD and EXTBlock are narrower than the pitch, so both are filled over
        # the block to close the 40 nm slots between units.
        block_x = 2 * axis - outer_x - width if mirror else outer_x
        for layer in (PSD, EXTBLOCK):
            pen.rect(layer, block_x, block_y, block_x + width, block_y + LATE_UNITS * LATE_PITCH)

        # serpentine links, outer edge from the bottom unit, inner edge from the second
        for index in range(LATE_UNITS - 1):
            head_x = outer_head if index % 2 == 0 else inner_head
            pen.rect(METAL1, head_x - 0.13, centres[index] - head_half, head_x + 0.13,
                     centres[index + 1] + head_half)
        record.drain_stubs.append((inner_head, centres[-1] + head_half, input_net))
        record.gate_stubs.append((inner_head, centres[0] - head_half, switch_net))

    highest = centres[-1] + head_half - block_y
    drain_nets = [net for net, _ in LATE_SIDES]
    drain_base = block_y + highest + 1.0
    drain_tracks, drain_height = assign_tracks(channel(drain_nets, above=False), drain_base + 0.3)
    record.tracks = [(gate_tracks, record.gate_stubs + record.tap_stubs),
                     (drain_tracks, record.drain_stubs)]
    record.end = row_end
    return drain_base + drain_height + 2.5


def assign_tracks(nets, start):
    positions = {}
    position = start
    previous = None
    for net in nets:
        if previous is not None:
            guarded = len(SENSITIVE & {net, previous}) == 1
            position += TRACK * (GUARD_TRACKS + 1 if guarded else 1)
        positions[net] = position
        previous = net
    return positions, position - start + TRACK


def tap_cell(kit, library, kind, length, width):
    # Taps are drawn here rather than by PCell so that every row gets its own length.
    name = f"{kind}_{length:.3f}".replace(".", "p")
    for cell in library.cells:
        if cell.name == name:
            return cell
    cell = gdstk.Cell(name)
    pen = Drawing(cell)
    pen.rect(ACTIV, 0, 0, length, width)
    pen.rect(METAL1, 0.16, width / 2 - 0.13, length - 0.16, width / 2 + 0.13)
    count = int((length - 0.32 - 0.16) / 0.36) + 1
    for index in range(count):
        pen.square(CONT, 0.24 + index * 0.36, width / 2, 0.16)
    if kind == "ptap":
        pen.rect((14, 0), -0.03, -0.03, length + 0.03, width + 0.03)
    else:
        pen.rect(NWELL, -0.24, -0.24, length + 0.24, width + 0.24)
    library.add(cell)
    return cell


def plot(gds, png):
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "plot_layout.py"),
                    "-rd", f"gds={gds}", "-rd", f"png={png}"], check=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "arela_preamp.gds")
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args()
    draw(arguments.out, arguments.png)


if __name__ == "__main__":
    sys.exit(main())
