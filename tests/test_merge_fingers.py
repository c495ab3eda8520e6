import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

FINGER = "ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=46u pre_layout=0"


def test_parallel_fingers_merge_in_either_orientation():
    lines = ["* cell, extracted by Magic",
             f"X0 vdd vgn srn vss sg13_lv_nmos {FINGER}",
             "X1 gn inp cap_cmim l=16.3u w=16.3u",
             f"X2 srn vgn vdd vss sg13_lv_nmos {FINGER}",
             f"X3 vdd vgn srn vss sg13_lv_nmos {FINGER.replace('as=0.19p', 'as=0.38p')}"]
    out, devices, fingers = merge_fingers.merge(lines)
    assert (devices, fingers) == (1, 3)
    assert out[2] == "X1 gn inp cap_cmim l=16.3u w=16.3u"
    words = dict(word.split("=") for word in out[1].split()[6:])
    assert out[1].split()[:6] == ["X0", "vdd", "vgn", "srn", "vss", "sg13_lv_nmos"]
    assert float(words["w"]) == pytest.approx(3e-6)
    assert words["ng"] == "3"
    assert float(words["as"]) == pytest.approx(0.76e-12)
    assert float(words["ad"]) == pytest.approx(0.57e-12)


def test_other_gate_or_length_stays_apart():
    lines = [f"X0 a g b vss sg13_lv_nmos {FINGER}",
             f"X1 a h b vss sg13_lv_nmos {FINGER}",
             f"X2 a g b vss sg13_lv_nmos {FINGER.replace('l=46u', 'l=4u')}",
             f"X3 a g c vss sg13_lv_nmos {FINGER}"]
    _, devices, fingers = merge_fingers.merge(lines)
    assert (devices, fingers) == (4, 4)


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 a g b vss sg13_lv_nmos {FINGER.replace('0.19p', '0.19q')}"])


def test_continuation_lines_fail(tmp_path):
    netlist = tmp_path / "in.spice"
    netlist.write_text(f"X0 a g b vss sg13_lv_nmos {FINGER}\n+ m=2\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(netlist),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_resistor_units_pass_through():
    lines = ["X40 gn r1 vss rhigh l=0.1543m w=0.5u",
             "X45 r1 r2 vss rhigh l=0.1543m w=0.5u",
             f"X46 a g b vss sg13_lv_nmos {FINGER}"]
    out, devices, fingers = merge_fingers.merge(lines)
    assert (devices, fingers) == (1, 1)
    assert out[:2] == lines[:2]


def test_loose_nets_move_onto_their_largest_neighbour():
    lines = [".subckt late gn c vss",
             "X1 gn c vss rhigh l=0.1543m w=0.5u",
             "Cw0 body1 vss 1.7e-14", "Cw1 body1 body2 4.7e-15", "Cw2 body1 c 5e-17",
             "Cw3 body2 vss 1.6e-14", "Cw4 body2 gn 2e-17",
             "Rfloat0 body1 0 1e15", "Rfloat1 body2 0 1e15", ".ends late"]
    out, loose = merge_fingers.tie_loose(lines)
    assert loose == 2
    assert out == [".subckt late gn c vss", "X1 gn c vss rhigh l=0.1543m w=0.5u",
                   "Cw2 vss c 5e-17", "Cw4 vss gn 2e-17", ".ends late"]


def test_loose_net_without_one_large_neighbour_fails():
    lines = ["Cw0 body1 vss 1e-15", "Cw1 body1 gn 5e-16", "Rfloat0 body1 0 1e15"]
    with pytest.raises(ValueError):
        merge_fingers.tie_loose(lines)


CHAIN = ["* late path, extracted by Magic",
         ".subckt late gn c vss",
         "X1 gn r1 vss rhigh l=0.1543m w=0.5u",
         "X2 r1 r2 vss rhigh l=0.1543m w=0.5u",
         "X3 r2 r3 vss rhigh l=0.1543m w=0.5u",
         "X4 r3 c vss rhigh l=0.1543m w=0.5u",
         "Cw0 r1 vss 1e-15",
         "Cw1 r2 gn 2e-17",
         "Cw2 r3 c 3e-17",
         "Cw3 r1 r3 4e-18",
         ".ends late"]


def test_series_units_merge_into_segments_with_their_capacitors():
    out, units, segments = merge_fingers.merge_series(CHAIN, max_units=2)
    assert (units, segments) == (4, 2)
    devices = [line.split() for line in out if line.startswith("X")]
    assert [words[1:4] for words in devices] == [["gn", "r2", "vss"], ["r2", "c", "vss"]]
    length = float(devices[0][6].removeprefix("l=").removesuffix("u"))
    assert length == pytest.approx(2 * 154.3 + merge_fingers.SERIES_END_UM)
    # r1 and r3 are midway in their segments and go to the segment's first end, gn and r2;
    # r2 is a segment end and stays.
    assert "Cw0 gn vss 1e-15" in out
    assert "Cw1 r2 gn 2e-17" in out
    assert "Cw2 r2 c 3e-17" in out
    assert "Cw3 gn r2 4e-18" in out


def test_a_capacitor_within_a_merged_segment_goes():
    lines = CHAIN[:6] + ["Cw0 r1 r2 1e-15", "Cw1 r1 r3 2e-17"] + CHAIN[-1:]
    out, units, segments = merge_fingers.merge_series(lines, max_units=4)
    assert (units, segments) == (4, 1)
    assert [line for line in out if line.startswith("Cw")] == ["Cw1 gn c 2e-17"]


def test_series_merge_stops_at_a_net_with_another_device():
    lines = CHAIN[:2] + ["X9 r2 g vss vss sg13_lv_nmos w=1u l=1u"] + CHAIN[2:]
    out, units, segments = merge_fingers.merge_series(lines, max_units=12)
    assert (units, segments) == (4, 2)
    assert sum(line.startswith("X") for line in out) == 3


def test_series_merge_keeps_ports_and_other_widths():
    lines = [".subckt late gn r1 c vss", *CHAIN[2:4], "X5 r2 c vss rhigh l=0.1543m w=1u",
             ".ends late"]
    out, units, segments = merge_fingers.merge_series(lines)
    assert (units, segments) == (0, 0)
    assert out == lines


DUMMIES = ["* cell, extracted by Magic",
           "X1 gn sb gn vss sg13_lv_nmos ad=0.1075p pd=1.34u as=19.38p ps=238u w=0.25u l=0.13u",
           "X2 gn s gn vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u",
           "X3 gp s gp vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u",
           "X4 gp sb gp vss sg13_lv_nmos ad=0.1075p pd=1.34u as=19.38p ps=238u w=0.25u l=0.13u"]


def test_twins_with_alike_dummies_pass():
    merge_fingers.check_twins(DUMMIES, [("gn", "gp")])


@pytest.mark.parametrize("net", ["gn", "gp"])
def test_twins_with_unlike_dummies_fail(net):
    # the net's area moves from its NMOS dummy to its PMOS one
    lines = [line.replace("as=19.38p", "as=0") if line.split()[1] == net and "nmos" in line
             else line.replace("as=0 ", "as=19.38p ") if line.split()[1] == net else line
             for line in DUMMIES]
    assert sum("as=19.38p" in line for line in lines) == 2
    with pytest.raises(ValueError, match="unlike dummies"):
        merge_fingers.check_twins(lines, [("gn", "gp")])


def test_twin_without_dummy_fails():
    with pytest.raises(ValueError, match="no shorted dummy on gp"):
        merge_fingers.check_twins(DUMMIES[:3], [("gn", "gp")])
