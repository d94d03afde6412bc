"""Writes the README's results tables from the spec folder of one sign-off run.

The rows' figures are signoff's own values.csv, one column a corner, and the limit and status
columns are copied from its table.md. A bench's table takes the named figures from the command log
of each of its corners. Nothing here judges a figure.
"""

import argparse
import csv
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]
CONFIGURATION = pathlib.Path(__file__).resolve().parent.parent / "signoff"


class TableError(Exception):
    pass


def row_names(folder=CONFIGURATION):
    """Row name of each row description, from every configuration and limits file."""
    names = {}
    for path in sorted(folder.glob("*.toml")):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec["about"]] = spec["name"]
    return names


# what each bench's figures come from
SOURCES = {
    "loop": "transistors",
    "vco": "transistors",
    "tuning": "transistors",
    "pump": "transistors",
    "outbuf": "transistors",
    "divider": "transistors",
    "startup": "transistors",
    "drift": "transistors",
    "filter": "transistors, fixed design gain",
    "search": "transistors",
    "power_down": "transistors",
    "model": "model",
    "logic": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "bringup": "C driver on the RTL, Verilator",
    "flow": "routed logic, OpenROAD",
    "bank": "extracted layout",
}

# figures whose source differs from their bench's: the loop bench's model rows and noise estimates, and
# the comparison of the transistor run with the model
FIGURE_SOURCES = {
    "loop.lock_time_us": "model",
    "loop.bandwidth_mhz": "model",
    "loop.peaking_db": "model",
    "loop.jitter_ps": "model, estimate",
    "loop.pn_1mhz_dbc": "model, estimate",
    "loop.fom_db": "model, estimate",
    "loop.agreement_pct": "transistors against the model",
}


def row_sources(folder=CONFIGURATION):
    """What each row's figure comes from, by the bench that prints it."""
    sources = {}
    for path in sorted(folder.glob("*.toml")):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench = spec["figure"].split(".")[0]
                if bench not in SOURCES:
                    raise TableError(f"{path}: no source is known for the bench of {spec['figure']}")
                sources[spec["name"]] = FIGURE_SOURCES.get(spec["figure"], SOURCES[bench])
    return sources


def read_values(path):
    """Figures by row and place ('tt', 'tt sample 3'), with the row's unit."""
    values, units = {}, {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from error
                values.setdefault(line["row"], {})[line["where"]] = value
                units[line["row"]] = line["unit"]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return values, units


def read_status(path, names):
    """Limit and status of each row from signoff's table.md."""
    status = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read the line '{line}'")
        if cells[0] not in names:
            raise TableError(f"{path}: no row is described as '{cells[0]}'")
        status[names[cells[0]]] = (cells[1], cells[7])
    return status


def markdown(values, units, status, sources=None):
    head = "| row | limit | " + " | ".join(CORNERS) + " | mismatch samples |" + (" from |" if sources else "") + " status |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 4 + bool(sources))]
    for row in sorted(values, key=lambda name: list(status).index(name) if name in status else len(status)):
        places = values[row]
        samples = sorted(value for place, value in places.items() if "sample" in place)
        spread = f"{samples[0]:g} to {samples[-1]:g} ({len(samples)})" if samples else ""
        cells = [f"{places[corner]:g}" if corner in places else "" for corner in CORNERS]
        limit, state = status.get(row, ("", "no status"))
        unit = f" ({units[row]})" if units[row] else ""
        origin = f" {sources.get(row, '')} |" if sources else ""
        lines.append(f"| `{row}`{unit} | {limit} | " + " | ".join(cells) + f" | {spread} |{origin} {state} |")
    return "\n".join(lines)


def bench_figures(folder, bench, names, corners=CORNERS):
    """The named figures of one bench at each corner that it ran, from its command logs."""
    from benches.figures import FigureError, read_figures

    table = {}
    for corner in corners:
        path = folder / bench / corner / "command.log"
        if not path.exists():
            continue
        try:
            table[corner] = read_figures(path.read_text(), names)
        except FigureError as error:
            raise TableError(f"{path}: {error}") from error
    if not table:
        raise TableError(f"no command log of the {bench} bench under {folder}")
    return table


def bench_markdown(table, names):
    corners = [corner for corner in CORNERS if corner in table]
    lines = ["| figure | " + " | ".join(corners) + " |", "|" + "---|" * (len(corners) + 1)]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(f"{table[corner][name]:g}" for corner in corners) + " |")
    return "\n".join(lines)


def run_times(folder):
    """Wall and processor time of every run of every bench under a spec folder, by bench.

    The wall time is from the command file's creation to the command log's last write, and the
    processor time is the cpu_s that the bench prints.
    """
    from benches.figures import FigureError, read_figures

    times = {}
    for log in sorted(folder.glob("*/*/command.log")):
        command = log.with_name("command.log.cmd")
        if not command.exists():
            raise TableError(f"{log.parent}: no command.log.cmd beside the log")
        try:
            cpu = read_figures(log.read_text(), ["cpu_s"])["cpu_s"]
        except FigureError as error:
            raise TableError(f"{log}: {error}") from error
        wall = log.stat().st_mtime - command.stat().st_mtime
        if wall < 0:
            raise TableError(f"{log.parent}: the log is older than its command")
        times.setdefault(log.parent.parent.name, []).append((wall, cpu))
    if not times:
        raise TableError(f"no run under {folder}")
    return times


def times_markdown(times):
    lines = ["| bench | runs | wall time a run (s) | processor time a run (s) | processor time in all (s) |",
             "|---|---|---|---|---|"]
    for bench in sorted(times, key=lambda name: -sum(cpu for _, cpu in times[name])):
        walls = [wall for wall, _ in times[bench]]
        cpus = [cpu for _, cpu in times[bench]]
        lines.append(f"| {bench} | {len(walls)} | {min(walls):.0f} to {max(walls):.0f} | "
                     f"{min(cpus):.0f} to {max(cpus):.0f} | {sum(cpus):.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a run (values.csv and table.md)")
    parser.add_argument("--bench", help="a bench's table of the figures given with --figures")
    parser.add_argument("--figures", default="", help="comma-separated figure names")
    parser.add_argument("--sources", action="store_true", help="add a column saying what each figure comes from")
    parser.add_argument("--times", action="store_true", help="the wall and processor time of each bench's runs")
    arguments = parser.parse_args()
    if arguments.times:
        print(times_markdown(run_times(arguments.spec)))
        return
    if arguments.bench:
        names = [name for name in arguments.figures.split(",") if name]
        print(bench_markdown(bench_figures(arguments.spec, arguments.bench, names), names))
        return
    values, units = read_values(arguments.spec / "values.csv")
    status = read_status(arguments.spec / "table.md", row_names())
    print(markdown(values, units, status, row_sources() if arguments.sources else None))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"results table failed: {error}", file=sys.stderr)
        sys.exit(1)
