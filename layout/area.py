"""Area estimate of the schematic blocks from their device sizes.

A block that is not drawn yet is estimated from its devices: each device's own footprint by the
rules below, times a factor for wells, guard rings and wiring. The figures are estimates, never
measurements, and the datasheet says so.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# footprint of one device in um^2 from its w and l in um
#   mos: contacted source and drain beside the gate, and the poly end caps
#   mim: capm spacing of 0.84 um on every side shared with the neighbour
#   poly resistor: the contact heads and the spacing to the next stripe
FOOTPRINT = {
    "nfet_01v8": lambda w, l: (w + 0.4) * (l + 1.3),
    "nfet_01v8_lvt": lambda w, l: (w + 0.4) * (l + 1.3),
    "pfet_01v8": lambda w, l: (w + 0.4) * (l + 1.3),
    "pfet_01v8_lvt": lambda w, l: (w + 0.4) * (l + 1.3),
    "cap_mim_m3_1": lambda w, l: (w + 0.84) * (l + 0.84),
    "res_high_po": lambda w, l: (w + 1.2) * (l + 2.2),
    "res_generic_po": lambda w, l: (w + 1.2) * (l + 2.2),
    "res_xhigh_po": lambda w, l: (w + 1.2) * (l + 2.2),
}

# fixed devices without w and l: the PDK cell's outline in um^2
#   pnp: 6.7 by 6.7 um, the bounding box of the PDK's W3p40L3p40 cell in KLayout
FIXED = {
    "pnp_05v5_W3p40L3p40": 6.7 * 6.7,
}

# active devices need wells, taps, guard rings and wiring; arrays of passives need little
OVERHEAD = {"mos": 4.0, "mim": 1.15, "res": 1.3, "bjt": 4.0}

DEVICE = re.compile(r"^x\S*\s.*?\bsky130_fd_pr__(\w+)(?:\s(.*))?$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


class AreaError(Exception):
    pass


def kind(model):
    if model.startswith(("nfet", "pfet")):
        return "mos"
    if model.startswith("cap_mim"):
        return "mim"
    if model.startswith("res_"):
        return "res"
    if model.startswith("pnp_"):
        return "bjt"
    raise AreaError(f"no footprint rule for sky130_fd_pr__{model}")


def block_area(text, name="block"):
    """Estimated area in um^2 of one netlist's devices by kind, and the total with overheads."""
    raw = {"mos": 0.0, "mim": 0.0, "res": 0.0, "bjt": 0.0}
    devices = 0
    for number, line in enumerate(text.splitlines(), 1):
        match = DEVICE.match(line.split("$")[0].strip())
        if not match:
            continue
        model, rest = match.group(1), match.group(2) or ""
        if model in FIXED:
            raw[kind(model)] += FIXED[model]
            devices += 1
            continue
        if model not in FOOTPRINT:
            raise AreaError(f"{name}:{number}: no footprint rule for sky130_fd_pr__{model}")
        if re.search(r"\b(m|mult|nf)\s*=", rest, re.IGNORECASE):
            raise AreaError(f"{name}:{number}: multipliers are not read, repeat the device")
        sizes = dict((key.lower(), value) for key, value in SIZE.findall(rest))
        try:
            w, l = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError) as error:
            raise AreaError(f"{name}:{number}: no readable w and l") from error
        if w <= 0 or l <= 0:
            raise AreaError(f"{name}:{number}: w and l must be positive")
        raw[kind(model)] += FOOTPRINT[model](w, l)
        devices += 1
    total = sum(raw[part] * OVERHEAD[part] for part in raw)
    return {"devices": devices, **raw, "total": total}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cell names under blocks/")
    arguments = parser.parse_args()
    print("| block | devices | MOS (um²) | MIM (um²) | resistors (um²) | PNP (um²) | estimate with overheads (um²) |")
    print("|---|---|---|---|---|---|---|")
    grand = 0.0
    for cell in arguments.cells:
        path = ROOT / "blocks" / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise AreaError(f"cannot read {path}: {error}") from error
        area = block_area(text, cell)
        if area["devices"] == 0:
            raise AreaError(f"{cell}: no devices found")
        grand += area["total"]
        print(f"| `{cell}` | {area['devices']} | {area['mos']:,.0f} | {area['mim']:,.0f} | {area['res']:,.0f} "
              f"| {area['bjt']:,.0f} | {area['total']:,.0f} |")
    print(f"| all of the above |  |  |  |  |  | {grand:,.0f} |")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print(f"area estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
