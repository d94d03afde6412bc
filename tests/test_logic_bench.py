import pytest

from benches import logic
from benches.logic_tb.search import replay_search
from benches.logic_tb.source import TARGET, Tank, load_tank

TT_COUNTS = [(16, 258), (24, 245), (20, 251), (18, 254), (17, 255), (15, 259), (16, 258)]

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="cases"/>
<testcase name="second" classname="cases"><failure message="band 16"/></testcase>
<testcase name="third" classname="cases"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_results_are_read(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic.read_results(path) == [("first", True), ("second", False), ("third", False)]


@pytest.mark.parametrize("text", [None, "", "<testsuites>", "<testsuites><testsuite/></testsuites>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_results(path)


def test_more_case_modules_are_taken(monkeypatch):
    monkeypatch.setenv("COCOTB_TEST_MODULES", "model.cosim_cases, benches.logic_tb.cases")
    assert logic.test_modules() == ["benches.logic_tb.cases", "model.cosim_cases"]


def test_search_replay_of_a_tt_run():
    assert replay_search(TT_COUNTS) == (17, 7)


def test_search_replay_keeps_the_nearer_of_unequal_counts_in_both_orders():
    # bit 0 dropped: band 17 is known from the last trial, 15 and 16 are counted after it
    bits = TT_COUNTS[:4]
    assert replay_search(bits + [(17, 255), (15, 259), (16, 258)]) == (17, 7)
    assert replay_search(bits + [(17, 254), (15, 259), (16, 257)]) == (16, 7)
    assert replay_search(bits + [(17, 254), (15, 256), (16, 258)]) == (15, 7)


def test_search_replay_keeps_the_centre_on_a_tie_across_the_target():
    assert replay_search(TT_COUNTS[:4] + [(17, 255), (15, 259), (16, 257)]) == (16, 7)


def test_search_replay_breaks_a_tie_on_one_side_toward_the_target():
    bits = TT_COUNTS[:4]
    assert replay_search(bits + [(17, 257), (16, 259), (18, 257)]) == (18, 7)
    assert replay_search(bits + [(17, 255), (15, 255), (16, 255)]) == (15, 7)
    assert replay_search(bits + [(17, 256), (15, 259), (16, 256)]) == (16, 7)


def test_search_replay_fails_on_a_wrong_trial_or_neighbour_order():
    wrong_bit = [(16, 258), (8, 270)] + TT_COUNTS[2:]
    with pytest.raises(AssertionError):
        replay_search(wrong_bit)
    wrong_neighbours = TT_COUNTS[:5] + [(16, 258), (15, 259)]
    with pytest.raises(AssertionError):
        replay_search(wrong_neighbours)
    with pytest.raises(AssertionError):
        replay_search(TT_COUNTS[:4])


def test_search_replay_gives_cal_fail_past_the_tolerance():
    slow = [(16, 220), (8, 226), (4, 229), (2, 231), (1, 232), (0, 233)]
    assert replay_search(slow) == (None, 6)
    assert replay_search(slow, tolerance=23) == (0, 6)


def test_tt_tank_law():
    tank = load_tank("tt")
    assert tank.count(17) == pytest.approx(255.60, abs=0.02)
    assert tank.count(16) == pytest.approx(255.60 * 1.0065, abs=0.02)
    assert tank.frequency(0) > tank.frequency(31)
    assert tank.closed(17) == TARGET
    assert tank.closed(0) == pytest.approx(tank.frequency(0) - tank.reach_down)


def test_ss_hot_tank_law_gives_the_two_counts():
    tank = load_tank("ss_hot")
    assert tank.count(10) == pytest.approx(257.9, abs=1e-9)
    assert tank.count(11) == pytest.approx(255.9, abs=1e-9)
    assert tank.closed(10) == pytest.approx(tank.frequency(10) - 15.9e6)
    assert tank.closed(11) == TARGET


def test_tank_law_through_two_points():
    tank = Tank.through(4, 2.5e9, 2.49e9, 1e6, 1e6)
    assert tank.frequency(4) == pytest.approx(2.5e9)
    assert tank.frequency(5) == pytest.approx(2.49e9)
    with pytest.raises(ValueError):
        Tank.through(4, 2.49e9, 2.5e9, 1e6, 1e6)


def test_missing_or_garbled_tank_case_fails(tmp_path):
    path = tmp_path / "tank.toml"
    path.write_text("[tt]\nlock_band = 17\n")
    with pytest.raises(KeyError):
        load_tank("tt", path)
    path.write_text("[tt\n")
    with pytest.raises(ValueError):
        load_tank("tt", path)
    with pytest.raises(KeyError):
        load_tank("ff_cold")
