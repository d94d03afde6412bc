"""Runs the project's ngspice decks at the corner that signoff sets up."""

import os
import pathlib
import subprocess

import numpy as np

from benches import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# en_bias rises at SEARCH_EDGE with hold already high, as after reset, and the filter nodes at
# SEARCH_START, the top of the window. the search voltage is the mean over the last SEARCH_AVERAGE
# of the run.
SEARCH_EDGE = 1e-9
SEARCH_STOP = 3e-6
SEARCH_START = 1.1
SEARCH_AVERAGE = 100e-9

# c2 has settled once it stays within SEARCH_BAND of the search voltage. at the steepest kvco at
# the search voltage (570 mhz/v at sf_cold) 5 mv moves the oscillator by 2.9 mhz, under a third of
# one count of the search (9.4 mhz) and about a sixth of a band step.
SEARCH_BAND = 5e-3
SEARCH_DRIFT = 1e-3
LOCK_STOP = 200e-9
COLUMNS = ["zero", "vtune", "supply", "vsearch"]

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


def subckt_lines(text, name):
    """Ports and device lines of one subcircuit in a netlist, with continuation lines joined and
    comments dropped. The name is matched without regard to case."""
    ports, lines, inside = None, [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            elif inside:
                ports += line[1:].split()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            if inside:
                break
        elif inside:
            lines.append(line)
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return ports, lines


def band_levels(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(5)}


def search_figures(time, zero, vtune, supply, edge=SEARCH_EDGE, average=SEARCH_AVERAGE, band=SEARCH_BAND):
    """Search voltage on C2 at the end of the run, vtune's offset from it, the supply current then,
    and the time from en_bias rising at `edge` until C2 stays within `band` of its final value."""
    time = np.asarray(time, dtype=float)
    zero = np.asarray(zero, dtype=float)
    if time[-1] - average <= edge:
        raise waveform.WaveformError("the run ends before the search voltage can be read")
    late = time[-1] - average, time[-1]
    final = waveform.average(time, zero, *late)
    earlier = waveform.average(time, zero, late[0] - average, late[0])
    if abs(final - earlier) > SEARCH_DRIFT:
        raise waveform.WaveformError(f"C2 is still moving, {abs(final - earlier) * 1e3:.1f} mV over the last "
                                     f"{average * 1e9:.0f} ns of the run")
    outside = np.nonzero(np.abs(zero - final) > band)[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return {"search": final, "offset": waveform.average(time, vtune, *late) - final,
            "current": -waveform.average(time, supply, *late), "settle": max(settled - edge, 0.0)}


def search_voltage(corner, temperature=None, start=SEARCH_START, figures=False):
    """Voltage on C2 that brusk_lpf settles to while hold and en_bias are high, at the corner's own
    temperature or at the one given. With `figures`, the whole dictionary of search_figures() is
    returned."""
    tag = "search" if temperature is None else f"search_t{temperature:g}"
    if start != SEARCH_START:
        tag += f"_from{start:g}"
    line = "* corner temperature" if temperature is None else f".temp {temperature:g}"
    values = {"temperature": line, "start": f"{start:.3f}", "hold": "{vdd}", "t_en": f"{SEARCH_EDGE:.4e}",
              "t_en_end": f"{SEARCH_EDGE + 100e-12:.4e}", "t_stop": f"{SEARCH_STOP:.4e}", "name": tag}
    corner.run("search.sp", tag, values, timeout=300)
    columns = waveform.read_wrdata(corner.folder / f"{tag}.txt", COLUMNS)
    result = search_figures(columns["time"], columns["zero"], columns["vtune"], columns["supply"])
    if abs(result["offset"]) > SEARCH_BAND:
        raise BenchError(f"vtune sits {result['offset'] * 1e3:.1f} mV from C2 while hold is high")
    return result if figures else result["search"]


def lock_figures(corner, start=SEARCH_START):
    """Filter supply current and the level of vsearch with hold low, from the filter nodes at
    `start`, each the mean over the last SEARCH_AVERAGE of a short run."""
    values = {"temperature": "* corner temperature", "start": f"{start:.3f}", "hold": "0",
              "t_en": f"{SEARCH_EDGE:.4e}", "t_en_end": f"{SEARCH_EDGE + 100e-12:.4e}",
              "t_stop": f"{LOCK_STOP:.4e}", "name": "lock"}
    corner.run("search.sp", "lock", values, timeout=300)
    columns = waveform.read_wrdata(corner.folder / "lock.txt", COLUMNS)
    late = LOCK_STOP - SEARCH_AVERAGE, columns["time"][-1]
    return {"current": -waveform.average(columns["time"], columns["supply"], *late),
            "vsearch": waveform.average(columns["time"], columns["vsearch"], *late)}
