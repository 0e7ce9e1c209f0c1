#!/usr/bin/env python3
"""Types out sar10_comparator.sch: the PMOS-input StrongARM built from unit devices."""

import argparse
import json
from pathlib import Path

TABLE = Path(__file__).with_name("sar10_comparator_sizes.txt")
COLUMNS = ["group", "device", "w", "l", "units", "dummies"]

DEVICES = {"clock_p": "sg13_lv_pmos", "clock_n": "sg13_lv_nmos", "tail": "sg13_lv_pmos", "pair": "sg13_lv_pmos",
           "latch_p": "sg13_lv_pmos", "latch_n": "sg13_lv_nmos", "reset": "sg13_lv_nmos", "cint": "cap_cmim"}

# PMOS bulks
BULK = {"pair": "vdda", "latch_p": "vdda"}

# The cell is drawn, so its wiring comes from extraction. For a sizing run on the schematic alone, give
# estimated loads in a sizes file, for example {"wire_ff": {"dp": 3, "dn": 3, "tail": 3, "clkb": 5}}.
WIRE_FF = {}


class TableError(Exception):
    pass


def read_table(path=TABLE):
    """Groups of the sizes table as {group: {device, w, l, units, dummies}}, sizes in um."""
    groups = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}: {line}")
        group, device, width, length, units, dummies = fields
        if group in groups:
            raise TableError(f"{path}:{number}: group {group} given twice")
        try:
            entry = {"device": device, "w": float(width), "l": float(length), "units": int(units),
                     "dummies": int(dummies)}
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if entry["w"] <= 0 or entry["l"] <= 0 or entry["units"] < 1 or entry["dummies"] < 0:
            raise TableError(f"{path}:{number}: sizes and unit counts must be positive: {line}")
        groups[group] = entry
    missing = [group for group in DEVICES if group not in groups]
    if missing:
        raise TableError(f"{path}: no group {', '.join(missing)}")
    for group, device in DEVICES.items():
        if groups[group]["device"] != device:
            raise TableError(f"{path}: group {group} is a {groups[group]['device']}, the schematic draws a {device}")
    return groups


def load_sizes(path=TABLE, overrides=None):
    sizes = read_table(path)
    for group, bulk in BULK.items():
        sizes[group]["bulk"] = bulk
    sizes["wire_ff"] = dict(WIRE_FF)
    for group, entry in (overrides or {}).items():
        if isinstance(entry, dict) and group in sizes and group != "wire_ff":
            sizes[group].update(entry)
        else:
            sizes[group] = entry
    return sizes


NOTES = {
    "clock": "clock inverter: drives the tail and reset gates. A stronger one was no faster after extraction, "
             "because its longer clock wiring cost more than the sharper clkb edge gained",
    "tail": "tail: enough current at 0.5 V common mode and ss, -40 C, where it has about 0.1 V of headroom, "
            "to integrate on the larger capacitors and the extracted wiring within the decision time",
    "pair": "input pair: 0.5 um long, because a shorter pair's 2 nm length draw moves its offset with common "
            "mode. Bulk on vdda for the body effect, which raises its saturation ceiling at low common mode. "
            "Its gate is top-plate parasitic, so it grows only as far as the decision time at 0.5 V needs, "
            "which after extraction is 12 units",
    "latch_p": "latch PMOS: they set most of the offset change, so they get area in separate units. Bulk on vdda, "
               "because a well on the source couples the outputs into the integration nodes. 0.5 um long, "
               "because longer ones regenerate too slowly at ss",
    "latch_n": "latch NMOS: their threshold reaches the input through the gain that the pair builds before the "
               "latch turns on, so they get area too",
    "reset": "reset NMOS: clear dp, dn, outp and outn within the low half cycle",
    "cint": "integration capacitors: with the tail they set the noise, about 100 fF a side with the junctions of the latch PMOS sources",
    "dummy": "dummies at both ends of each matched row and in the pair row's centre, gate off, drain and source on the row's common net",
    "wire": "wire loads of a common-centroid placement of the unit rows",
}

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"'
CAP_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l"'
PORTS = ["vdda", "vss", "clkc", "inp", "inn", "outp", "outn"]


def junctions(width_um):
    """Single-finger drain and source area (pm2) and perimeter (um)."""
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def devices(sizes):
    """(name, kind, w, l, drain, gate, source, bulk) of every transistor, and the dummies apart."""
    rows = []
    dummies = []
    for group, kind, rail in (("clock_p", "pmos", "vdda"), ("clock_n", "nmos", "vss")):
        entry = sizes[group]
        for unit in range(entry["units"]):
            rows.append((f"MCLK{kind[0].upper()}{unit}", kind, entry["w"], entry["l"], "clkb", "clkc", rail, rail))
    tail = sizes["tail"]
    for unit in range(tail["units"]):
        rows.append((f"MTAIL{unit}", "pmos", tail["w"], tail["l"], "tail", "clkb", "vdda", "vdda"))

    pair = sizes["pair"]
    for side, gate, drain in (("P", "inp", "dn"), ("N", "inn", "dp")):
        for unit in range(pair["units"]):
            rows.append((f"MIN{side}{unit}", "pmos", pair["w"], pair["l"], drain, gate, "tail", pair["bulk"]))
    for end in range(pair["dummies"]):
        dummies.append((f"MDIN{end}", "pmos", pair["w"], pair["l"], "tail", "vdda", "tail", pair["bulk"]))

    latch_p = sizes["latch_p"]
    for side, drain, gate, source in (("P", "outp", "outn", "dp"), ("N", "outn", "outp", "dn")):
        bulk = source if latch_p["bulk"] == "source" else latch_p["bulk"]
        for unit in range(latch_p["units"]):
            rows.append((f"MLATP{side}{unit}", "pmos", latch_p["w"], latch_p["l"], drain, gate, source, bulk))
        # each side's well is its own, so the dummies sit in it
        for unit in range(latch_p["dummies"]):
            name = f"MDLATP{side}" if latch_p["dummies"] == 1 else f"MDLATP{side}{unit}"
            dummies.append((name, "pmos", latch_p["w"], latch_p["l"], source, "vdda" if bulk == "vdda" else source,
                            source, bulk))

    latch_n = sizes["latch_n"]
    for side, drain, gate in (("P", "outp", "outn"), ("N", "outn", "outp")):
        for unit in range(latch_n["units"]):
            rows.append((f"MLATN{side}{unit}", "nmos", latch_n["w"], latch_n["l"], drain, gate, "vss", "vss"))
    for end in range(latch_n["dummies"]):
        dummies.append((f"MDLATN{end}", "nmos", latch_n["w"], latch_n["l"], "vss", "vss", "vss", "vss"))

    reset = sizes["reset"]
    for net in ("dp", "dn", "outp", "outn"):
        for unit in range(reset["units"]):
            name = f"MRST{net.upper()}" if reset["units"] == 1 else f"MRST{net.upper()}{unit}"
            rows.append((name, "nmos", reset["w"], reset["l"], net, "clkb", "vss", "vss"))
    return rows, dummies


def capacitors(sizes):
    cint = sizes["cint"]
    return [(f"CINT{side.upper()}{unit}", cint["w"], cint["l"], side, "vss")
            for side in ("dp", "dn") for unit in range(cint["units"])]


def spice_line(row):
    name, kind, width, length, drain, gate, source, bulk = row
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={length:g}u ng=1 {junctions(width)}"


def spice(sizes):
    """The subcircuit as xschem would netlist it, for quick sizing runs."""
    rows, dummies = devices(sizes)
    lines = [f".subckt sar10_comparator {' '.join(PORTS)}"]
    lines += [spice_line(row) for row in rows + dummies]
    lines += [f"X{name} {plus} {minus} cap_cmim w={width:g}e-6 l={length:g}e-6"
              for name, width, length, plus, minus in capacitors(sizes)]
    lines += [f"XCW{net.upper()} {net} vss cparasitic C={value:g}f" for net, value in sizes["wire_ff"].items()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class Sheet:
    def __init__(self):
        self.count = 0
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    def label(self, x, y, net, flip=0):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, row, x, y):
        name, kind, width, length, drain, gate, source, bulk = row
        model = f"sg13_lv_{kind}"
        junction_lines = junctions(width).replace(" ", "\n")
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={length:g}u\nw={width:g}u\nng=1\nm=1\n"
                          f"{junction_lines}\nmodel={model}\nspiceprefix=X\n{MOS_FORMAT}\n}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, bulk, 1)

    def capacitor(self, name, x, y, width_um, length_um, plus, minus):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={width_um:g}e-6\n"
                          f"l={length_um:g}e-6\nspiceprefix=X\n{CAP_FORMAT}\n}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)

    def wire(self, net, value_ff, x, y):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=CW{net.upper()}\nmodel=cparasitic\n"
                          f"C={value_ff:g}f\nspiceprefix=X\n}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)


def describe(sizes, group):
    entry = sizes[group]
    count = f"{entry['units']} units" if group != "reset" or entry["units"] > 1 else ""
    if group in ("pair", "latch_p", "latch_n"):
        count += " a side"
    return f"{entry['w']:g}u/{entry['l']:g}u {count}".strip()


def schematic(sizes):
    sheet = Sheet()
    sheet.text(-460, -760, "SAR10 PMOS-INPUT STRONGARM COMPARATOR", 0.5)
    sheet.text(-460, -710, "Generated by gen_comparator.py from sar10_comparator_sizes.txt, both beside this file. Edit those, not this schematic.", 0.3)
    sheet.text(-460, -670, "clkc high evaluates, clkc low resets outp, outn, dp and dn to vss.", 0.3)
    for index, (port, symbol) in enumerate(zip(PORTS, ["iopin", "iopin", "ipin", "ipin", "ipin", "opin", "opin"])):
        sheet.lines.append(f"C {{{symbol}.sym}} -440 {-600 + 40 * index} 0 {1 if symbol == 'iopin' else 0} "
                           f"{{name=p{index + 1} lab={port}}}")

    rows, dummies = devices(sizes)
    groups = [
        ("CLOCK INVERTER", ("MCLK",), f"{NOTES['clock']}, {describe(sizes, 'clock_p')} and {describe(sizes, 'clock_n')}"),
        ("TAIL", ("MTAIL",), f"{NOTES['tail']}, {sizes['tail']['units']} units of {describe(sizes, 'tail').split()[0]}"),
        ("INPUT PAIR", ("MINP", "MINN"), f"{NOTES['pair']}, {describe(sizes, 'pair')}"),
        ("LATCH PMOS", ("MLATPP", "MLATPN"), f"{NOTES['latch_p']}, {describe(sizes, 'latch_p')}"),
        ("LATCH NMOS", ("MLATNP", "MLATNN"), f"{NOTES['latch_n']}, {describe(sizes, 'latch_n')}"),
        ("RESET", ("MRST",), f"{NOTES['reset']}, {describe(sizes, 'reset')}"),
    ]
    y = -300
    for title, prefixes, note in groups:
        sheet.text(-100, y - 110, title, 0.3)
        sheet.text(-100, y - 80, note)
        members = [row for row in rows if row[0].startswith(prefixes)]
        for index, row in enumerate(members):
            sheet.mos(row, 150 * index, y)
        y += 260

    sheet.text(-100, y - 110, "DUMMIES", 0.3)
    sheet.text(-100, y - 80, f"{NOTES['dummy']}. MDIN: input pair row ends and centre. MDLATPP, MDLATPN: latch PMOS, "
                             "one in each well. MDLATN: latch NMOS row ends. They carry no signal.")
    for index, row in enumerate(dummies):
        sheet.mos(row, 150 * index, y)
    y += 260

    sheet.text(-100, y - 110, "INTEGRATION CAPACITORS", 0.3)
    cint = sizes["cint"]
    sheet.text(-100, y - 80, f"{NOTES['cint']}, {cint['units']} cap_cmim units of {cint['w']:g}u x {cint['l']:g}u a side")
    for index, (name, width, length, plus, minus) in enumerate(capacitors(sizes)):
        sheet.capacitor(name, 150 * index, y, width, length, plus, minus)
    y += 260

    if sizes["wire_ff"]:
        sheet.text(-100, y - 110, "WIRE LOADS", 0.3)
        sheet.text(-100, y - 80, NOTES["wire"])
    for index, (net, value) in enumerate(sizes["wire_ff"].items()):
        sheet.wire(net, value, 150 * index, y)
    return "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("sar10_comparator.sch"))
    parser.add_argument("--table", type=Path, default=TABLE, help="sizes table shared with the layout script")
    parser.add_argument("--sizes", type=Path, help="JSON file whose groups are merged over the table's, for sizing runs")
    parser.add_argument("--spice", action="store_true", help="write the subcircuit as SPICE instead")
    arguments = parser.parse_args()
    overrides = json.loads(arguments.sizes.read_text()) if arguments.sizes else None
    try:
        sizes = load_sizes(arguments.table, overrides)
    except (OSError, TableError) as error:
        raise SystemExit(f"gen_comparator: {error}")
    arguments.output.write_text(spice(sizes) if arguments.spice else schematic(sizes))


if __name__ == "__main__":
    main()
