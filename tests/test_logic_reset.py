import pathlib

import pytest

from benches import logic_reset

CASES = pathlib.Path(__file__).parent / "cases"



def test_count_is_read_from_the_log():
    log = "reset asserted: band=10000\nunknown outputs: 3\n"
    assert logic_reset.unknown_outputs(log) == 3


@pytest.mark.parametrize("log", ["", "unknown outputs: \n", "unknown outputs: x\n",
                                 "unknown outputs: 0\nunknown outputs: 0\n", "unknown_outputs = 0\n"])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(logic_reset.ResetError):
        logic_reset.unknown_outputs(log)


def test_design_is_clean():
    count, log = logic_reset.simulate(logic_reset.RTL)
    assert count == 0, log


def test_unknown_outputs_are_counted():
    count, log = logic_reset.simulate([CASES / "unknown_ctrl.sv"])
    assert count == 2, log


def test_no_sources_fails():
    with pytest.raises(logic_reset.ResetError):
        logic_reset.simulate([])


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module brusk_ctrl (input logic ref_clk;\n")
    with pytest.raises(logic_reset.ResetError):
        logic_reset.simulate([broken])
