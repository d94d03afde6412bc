import pytest

from model.gain_sweep import BEGIN, END, replace_table, sweep, table
from model.linear import Filter, frequency_grid

PARAMETERS = {"icp_up_a": 148e-6, "icp_dn_a": 148e-6, "kvco_hz_per_v": 46.67e6 * 150 / 148, "divide": 24}


def reference():
    f = frequency_grid(1e3, 1e9, 100)
    return f, Filter(c1=1e-12, r1=33e3, c2=50e-12, r3=10e3, c3=0.3e-12).transimpedance(2j * 3.141592653589793 * f)


def test_reference_filter_sweep():
    rows = sweep(PARAMETERS, *reference(), gains=(0.7, 1.0, 1.3))
    assert [row[2] for row in rows] == pytest.approx([1.50e6, 2.22e6, 2.87e6], rel=0.01)
    assert rows[0][1] == pytest.approx(0.7 * 7.0e-3 * 1e6, rel=1e-3)


def test_table_replaces_only_its_block():
    rows = sweep(PARAMETERS, *reference(), gains=(1.0,))
    text = f"head\n\n{BEGIN}\nold\n{END}\n\ntail\n"
    new = replace_table(text, table(rows, "a run"))
    assert new.startswith("head\n\n") and new.endswith("\n\ntail\n")
    assert "old" not in new and "2.2" in new
    with pytest.raises(ValueError):
        replace_table("no markers", table(rows, "a run"))
