import pytest

from benches import breakdown

NETLIST = """* cells
.subckt arela_fb a b vgn vgp s sb vdd vss
XMN a vgn b vss sg13_lv_nmos w=1u l=46u ng=1
XMP a vgp b vdd sg13_lv_pmos w=1u l=46u ng=1
.ends arela_fb

.subckt arela_preamp_net gn gp fbk vref vgn vgp s sb vdd vss
XFBN gn fbk vgn vgp s sb vdd vss arela_fb
XFBP gp vref vgn vgp s sb vdd vss arela_fb
XMAP1 ap1 vref tailp tailp sg13_lv_pmos w=4u l=4u ng=1
.ends arela_preamp_net
"""


def test_share_of_a_smooth_response():
    assert breakdown.one_sigma_share(12.0, -10.0) == (11.0, False)
    assert breakdown.one_sigma_share(-10.0, 12.0) == (-11.0, False)


def test_share_below_the_floor_is_kept():
    assert breakdown.one_sigma_share(3.0, 2.0) == (0.5, False)


@pytest.mark.parametrize("upper, lower, share", [(-355.0, 4.0, -4.0), (4.0, -355.0, 4.0), (30.0, 25.0, -25.0)])
def test_share_with_a_lost_end(upper, lower, share):
    assert breakdown.one_sigma_share(upper, lower) == (share, True)


def test_sigma_from_area():
    assert breakdown.sigma_mv(NETLIST, "arela_fb", "XMP") == pytest.approx(2.2 / 46 ** 0.5)
    assert breakdown.sigma_mv(NETLIST, "arela_fb", "XMN") == pytest.approx(3.9 / 46 ** 0.5)


def test_perturbed_moves_one_instance_only():
    text = breakdown.perturbed(NETLIST, "arela_preamp_net", "XFBN", "arela_fb", "XMP", "0.5m")
    assert "XFBN gn fbk vgn vgp s sb vdd vss arela_fb_shifted" in text
    assert "XFBP gp vref vgn vgp s sb vdd vss arela_fb\n" in text
    assert "XMP a sensitivity_gate b vdd sg13_lv_pmos" in text
    assert "Vsensitivity sensitivity_gate vgp dc 0.5m" in text
    assert text.count(".subckt arela_fb ") == 1 and text.count(".subckt arela_fb_shifted ") == 1


def test_perturbed_in_place_without_parent():
    text = breakdown.perturbed(NETLIST, None, None, "arela_preamp_net", "XMAP1", "-1m")
    assert "XMAP1 ap1 sensitivity_gate tailp tailp" in text
    assert "Vsensitivity sensitivity_gate vref dc -1m" in text


@pytest.mark.parametrize("target", [("arela_preamp_net", "XFBN", "arela_fb", "XMX"),
                                    ("arela_preamp_net", "XFBQ", "arela_fb", "XMP"),
                                    ("arela_preamp_net", "XFBN", "arela_nothing", "XMP")])
def test_perturbed_missing_device_fails(target):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.perturbed(NETLIST, *target)


def test_read_printed_missing_value_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_printed("out_op = 0.1\n", ["out_op", "out_closed"])


def test_closed_minus_released_sign():
    assert breakdown.closed_minus_released_mv({"out_closed": 0.61, "out_op": 0.6}) == pytest.approx(10.0)
