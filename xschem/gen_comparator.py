#!/usr/bin/env python3
"""Types out sar10_comparator.sch: the PMOS-input StrongARM built from unit devices."""

import argparse
import json
from pathlib import Path

# Unit sizes (um), units a side and the reason for each. Every matched device is a row of separate unit
# instances, because the kit draws its 2 nm length and 4 nm width mismatch once per instance.
SIZES = {
    "clock_p": {"w": 2.0, "l": 0.13, "units": 3},
    "clock_n": {"w": 1.0, "l": 0.13, "units": 3},
    "tail": {"w": 2.0, "l": 0.5, "units": 14},
    "pair": {"w": 2.0, "l": 0.5, "units": 12, "bulk": "vdda"},
    "latch_p": {"w": 2.0, "l": 0.5, "units": 16, "bulk": "vdda"},
    "latch_n": {"w": 1.0, "l": 1.0, "units": 16},
    "reset": {"w": 1.0, "l": 0.13},
    "cint": {"size": 2.6, "units": 8},
    # The cell is drawn, so its wiring comes from extraction. For a sizing run on the schematic alone,
    # give estimated loads here, for example {"dp": 3, "dn": 3, "tail": 3, "outp": 3, "outn": 3, "clkb": 5}.
    "wire_ff": {},
}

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
    "dummy": "dummies at both ends of each matched row, gate off, drain and source on the row's common net",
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
    for end in range(2):
        dummies.append((f"MDIN{end}", "pmos", pair["w"], pair["l"], "tail", "vdda", "tail", pair["bulk"]))

    latch_p = sizes["latch_p"]
    for side, drain, gate, source in (("P", "outp", "outn", "dp"), ("N", "outn", "outp", "dn")):
        bulk = source if latch_p["bulk"] == "source" else latch_p["bulk"]
        for unit in range(latch_p["units"]):
            rows.append((f"MLATP{side}{unit}", "pmos", latch_p["w"], latch_p["l"], drain, gate, source, bulk))
        # each side's well is its own, so the dummies sit in it
        dummies.append((f"MDLATP{side}", "pmos", latch_p["w"], latch_p["l"], source, "vdda" if bulk == "vdda" else source,
                        source, bulk))

    latch_n = sizes["latch_n"]
    for side, drain, gate in (("P", "outp", "outn"), ("N", "outn", "outp")):
        for unit in range(latch_n["units"]):
            rows.append((f"MLATN{side}{unit}", "nmos", latch_n["w"], latch_n["l"], drain, gate, "vss", "vss"))
    for end in range(2):
        dummies.append((f"MDLATN{end}", "nmos", latch_n["w"], latch_n["l"], "vss", "vss", "vss", "vss"))

    reset = sizes["reset"]
    for net in ("dp", "dn", "outp", "outn"):
        rows.append((f"MRST{net.upper()}", "nmos", reset["w"], reset["l"], net, "clkb", "vss", "vss"))
    return rows, dummies


def capacitors(sizes):
    cint = sizes["cint"]
    return [(f"CINT{side.upper()}{unit}", cint["size"], side, "vss")
            for side in ("dp", "dn") for unit in range(cint["units"])]


def spice_line(row):
    name, kind, width, length, drain, gate, source, bulk = row
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={length:g}u ng=1 {junctions(width)}"


def spice(sizes):
    """The subcircuit as xschem would netlist it, for quick sizing runs."""
    rows, dummies = devices(sizes)
    lines = [f".subckt sar10_comparator {' '.join(PORTS)}"]
    lines += [spice_line(row) for row in rows + dummies]
    lines += [f"X{name} {plus} {minus} cap_cmim w={size:g}e-6 l={size:g}e-6" for name, size, plus, minus in capacitors(sizes)]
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

    def capacitor(self, name, x, y, size_um, plus, minus):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={size_um:g}e-6\n"
                          f"l={size_um:g}e-6\nspiceprefix=X\n{CAP_FORMAT}\n}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)

    def wire(self, net, value_ff, x, y):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=CW{net.upper()}\nmodel=cparasitic\n"
                          f"C={value_ff:g}f\nspiceprefix=X\n}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)


def describe(sizes, group):
    entry = sizes[group]
    count = f"{entry['units']} units" if "units" in entry else ""
    if group in ("pair", "latch_p", "latch_n"):
        count += " a side"
    return f"{entry['w']:g}u/{entry['l']:g}u {count}".strip()


def schematic(sizes):
    sheet = Sheet()
    sheet.text(-460, -760, "SAR10 PMOS-INPUT STRONGARM COMPARATOR", 0.5)
    sheet.text(-460, -710, "Generated by gen_comparator.py beside this file. Edit the script, not this schematic.", 0.3)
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
    sheet.text(-100, y - 80, f"{NOTES['dummy']}. MDIN: input pair row ends. MDLATPP, MDLATPN: latch PMOS, "
                             "one in each well. MDLATN: latch NMOS row ends. They carry no signal.")
    for index, row in enumerate(dummies):
        sheet.mos(row, 150 * index, y)
    y += 260

    sheet.text(-100, y - 110, "INTEGRATION CAPACITORS", 0.3)
    cint = sizes["cint"]
    sheet.text(-100, y - 80, f"{NOTES['cint']}, {cint['units']} cap_cmim units of {cint['size']:g}u x {cint['size']:g}u a side")
    for index, (name, size, plus, minus) in enumerate(capacitors(sizes)):
        sheet.capacitor(name, 150 * index, y, size, plus, minus)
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
    parser.add_argument("--sizes", type=Path, help="JSON file whose groups replace those above, for sizing runs")
    parser.add_argument("--spice", action="store_true", help="write the subcircuit as SPICE instead")
    arguments = parser.parse_args()
    sizes = dict(SIZES)
    if arguments.sizes:
        sizes.update(json.loads(arguments.sizes.read_text()))
    arguments.output.write_text(spice(sizes) if arguments.spice else schematic(sizes))


if __name__ == "__main__":
    main()
