import pytest

from benches.figures import FigureError, read_figures


def test_reads_named_values():
    text = "Circuit: pump\nsource_up_a = 1.502e-04\nnoise line\nsink_dn_a = 1.49e-04\n"
    assert read_figures(text, ["source_up_a", "sink_dn_a"]) == {"source_up_a": 1.502e-04, "sink_dn_a": 1.49e-04}


def test_missing_value_fails():
    with pytest.raises(FigureError):
        read_figures("source_up_a = 1e-4\n", ["source_up_a", "sink_dn_a"])


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        read_figures("source_up_a = 1e-4x\nsink_dn_a = 1e-4\n", ["source_up_a", "sink_dn_a"])
    with pytest.raises(FigureError):
        read_figures("source_up_a = nan\nsink_dn_a = 1e-4\n", ["source_up_a", "sink_dn_a"])
