"""Runs the project's ngspice decks at the corner that signoff sets up."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# brusk_lpf holds vtune at this share of vdd during the band search
SEARCH_RATIO = 0.3

# pump compliance below, the varactor's fade-out above
VTUNE_WINDOW = (0.3, 1.1)


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ["SIGNOFF_CORNER"]
        except KeyError as error:
            raise BenchError(f"environment lacks {error}") from error
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, deck, name, values, timeout):
        """Fill in a deck, run ngspice in batch, and return its log; any sign of failure raises."""
        text = (DECKS / deck).read_text()  # an absolute path stays as it is
        values = dict(values, header=self.header, netlist=self.netlist, root=ROOT, dir=self.folder,
                      vdd=self.vdd)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        unfilled = [word for word in text.split() if word.count("@") >= 2]
        if unfilled:
            raise BenchError(f"{deck}: unfilled fields {unfilled[:3]}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        for sign in ("Timestep too small", "aborted", "Error:", "singular matrix", "no convergence"):
            if sign.lower() in log.lower():
                raise BenchError(f"{name}: ngspice says '{sign}', see {name}.log")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
        return log


def band_levels(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(5)}
