import pathlib
import tomllib

SIGNOFF = pathlib.Path(__file__).resolve().parent.parent / "signoff"


def benches(path):
    with open(path, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def test_crossing_benches_match_the_sign_off_benches():
    signed = benches(SIGNOFF / "brusk.toml")
    crossings = benches(SIGNOFF / "crossings" / "crossings.toml")
    assert crossings
    for name, bench in crossings.items():
        assert name in signed, name
        for key in ("command", "cell"):
            assert bench.get(key) == signed[name].get(key), (name, key)


def drawn(path):
    with open(path, "rb") as handle:
        return {cell["name"]: cell.get("layout") for cell in tomllib.load(handle).get("cell", [])}


def test_crossings_simulate_the_drawn_cells_of_sign_off():
    signed = drawn(SIGNOFF / "brusk.toml")
    assert signed
    assert drawn(SIGNOFF / "crossings" / "crossings.toml") == signed
