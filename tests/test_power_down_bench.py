import pathlib
import re

import pytest

from benches.figures import FigureError
from benches.power_down import power_down_current, supply_current
from benches.spice import BenchError, Corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "decks" / "power_down.sp"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_down_stub.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return Corner()


def test_current_drawn_is_the_negative_branch_current():
    log = "Note: no ground\nsupply_current_a = -4.2e-06\nNote: Simulation executed\n"
    assert supply_current(log) == pytest.approx(4.2e-6, rel=1e-6)


def test_last_value_printed_counts():
    assert supply_current("supply_current_a = -1e-3\nsupply_current_a = -2.5e-06\n") == pytest.approx(2.5e-6)


def test_current_fed_into_the_supply_fails():
    with pytest.raises(BenchError):
        supply_current("supply_current_a = 3e-06\n")


def test_missing_current_fails():
    with pytest.raises(FigureError):
        supply_current("doAnalyses: op simulation(s) aborted\n")


def test_empty_log_fails():
    with pytest.raises(FigureError):
        supply_current("")


@pytest.mark.parametrize("value", ["-4.2e-0x", "nan", "-inf"])
def test_garbled_current_fails(value):
    with pytest.raises(FigureError):
        supply_current(f"supply_current_a = {value}\n")


def test_deck_on_stand_in_cells(corner):
    # the bias and the filter draw 6 ua, and the search divider stays off with en_bias low
    assert power_down_current(corner) == pytest.approx(6.0e-6, rel=1e-3)


def test_missing_netlist_fails(corner, tmp_path):
    corner.netlist = str(tmp_path / "absent.spice")
    with pytest.raises(BenchError):
        power_down_current(corner)


def rtl_reset_levels():
    text = (ROOT / "rtl" / "brusk_seq.sv").read_text()
    decode = text[text.index("registered decode"):]
    block = decode[decode.index("if (!rst_n) begin"):decode.index("end else begin")]
    levels = {name: int(value) for name, value in re.findall(r"(\w+)\s*<=\s*1'b([01]);", block)}
    band = int(re.search(r"RESET_BAND\s*=\s*5'd(\d+);", text).group(1))
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    return levels


def deck_levels():
    levels = {}
    for line in DECK.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("r") and fields[1] in ("low", "high"):
            levels[fields[2]] = int(fields[1] == "high")
    return levels


def test_deck_drives_the_reset_values_of_the_logic():
    rtl = rtl_reset_levels()
    deck = deck_levels()
    pins = ["en_bias", "en_vco", "kick", "hold", "cp_en"] + [f"band{bit}" for bit in range(5)]
    assert {pin: deck[pin] for pin in pins} == {pin: rtl[pin] for pin in pins}
    assert deck["ref_in"] == 0
