import pathlib

import pytest

from layout.area import AreaError, block_area


def test_known_footprints():
    text = (pathlib.Path(__file__).parent / "cases" / "area_small.spice").read_text()
    area = block_area(text)
    assert area["devices"] == 3
    assert area["mos"] == pytest.approx(2.4 * 2.3)
    assert area["mim"] == pytest.approx(10.84 ** 2)
    assert area["res"] == pytest.approx(2.0 * 12.2)
    assert area["total"] == pytest.approx(2.4 * 2.3 * 4.0 + 10.84 ** 2 * 1.15 + 2.0 * 12.2 * 1.3)


def test_width_and_length_not_swapped():
    wide = block_area("XM1 a b c c sky130_fd_pr__nfet_01v8 w=2 l=1")
    long = block_area("XM1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=2")
    assert wide["mos"] == pytest.approx(5.52)
    assert long["mos"] == pytest.approx(4.62)


def test_comments_and_other_lines_are_not_devices():
    area = block_area("* XM1 a b c c sky130_fd_pr__nfet_01v8 w=2 l=1\ncw_a a vss 2f $ wire\n.ends")
    assert area["devices"] == 0


@pytest.mark.parametrize("line", [
    "XM1 a b c c sky130_fd_pr__nfet_01v8 w=2",
    "XM1 a b c c sky130_fd_pr__nfet_01v8 w=two l=1",
    "XM1 a b c c sky130_fd_pr__nfet_01v8 w=2 l=1 m=2",
    "XM1 a b c c sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2",
    "XM1 a b c c sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1",
    "XM1 a b c c sky130_fd_pr__nfet_01v8 w=0 l=1",
])
def test_unreadable_device_fails(line):
    with pytest.raises(AreaError):
        block_area(line)


def test_fixed_pnp_takes_its_cell_outline():
    area = block_area("XQ1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                      "XQ2 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40")
    assert area["devices"] == 2
    assert area["bjt"] == pytest.approx(2 * 44.89)
    assert area["total"] == pytest.approx(2 * 44.89 * 4.0)


def test_unknown_fixed_device_fails():
    with pytest.raises(AreaError):
        block_area("XQ1 vss vss e sky130_fd_pr__pnp_05v5_W0p68L0p68")
