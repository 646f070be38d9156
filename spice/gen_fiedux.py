#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_fiedux.py : types out the whole-macro netlist
# ---------------------------------------------------------------------------
"""Writes spice/fiedux.spice from the leaf blocks' pins, and spice/critpath.spice, the same
macro with only the critical row and column of cells kept.

python3 spice/gen_fiedux.py
"""

import re
import sys
from pathlib import Path

WORDS = 16
BITS = 16
TRIM_BITS = 5

# Periphery wire, Metal2 to Metal3 signal wire of the kit's OpenROAD platform (setRC.tcl,
# set_wire_rc -signal: 1.73e-4 pF/um).
WIRE_FF_PER_UM = 0.173
CRITICAL_ROW = 15
CRITICAL_COLUMN = 15
DECODER_RUN_UM = 35.0      # wordline enable and predecoded lines, along the array's height
COLUMN_RUN_UM = 80.0       # write enable and data clock, across 16 columns


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def trim_pins(port):
    return [f"tr{port}{column}_{bit}" for column in range(BITS) for bit in range(TRIM_BITS)]


# Supply net of each block group. The power bench's own copy of the top level gives every group a
# net of its own, so that each share is measured.
SUPPLIES = {"amplifiers": "vdd", "bitlines": "vddarray", "ctrl": "vdd", "write": "vdd", "output": "vdd",
            "decoders": "vdd"}


def ports(supplies=SUPPLIES):
    """The macro's pins, in subcircuit order.

    The supplies come first. ngspice's parameter substitution left a port named vdd unconnected when
    it stood after about a hundred others, because the corner's parameter is also called vdd."""
    pins = [*dict.fromkeys(supplies.values()), "vss"]
    for port in "ab":
        pins += [f"clk{port}", f"en{port}", f"we{port}", *bus(f"addr{port}", 4), *bus(f"din{port}", BITS),
                 *bus(f"dout{port}", BITS)]
    pins += ["tm", *trim_pins("a"), *trim_pins("b"), *bus("tword", BITS), "tsel", *bus("qa", BITS), *bus("qb", BITS)]
    return pins


def wire(name, net, length_um):
    return f"xw{name} {net} vss cparasitic c={length_um * WIRE_FF_PER_UM:.2f}f"


def lines(pins, top="fiedux", array="array", supplies=SUPPLIES):
    amplifiers, bitlines, control = supplies["amplifiers"], supplies["bitlines"], supplies["ctrl"]
    write, output, decoders = supplies["write"], supplies["output"], supplies["decoders"]
    out = [".subckt " + top]
    for start in range(0, len(pins), 12):
        out.append("+ " + " ".join(pins[start:start + 12]))

    for port, other in (("a", "b"), ("b", "b")):
        out.append("")
        out.append(f"* port {port.upper()} control and decoders")
        registered = bus(f"ra{port}", 4)
        out.append(" ".join([f"xctrl{port}", f"clk{port}", f"clk{other}", "tm", f"en{port}", f"we{port}",
                             *bus(f"addr{port}", 4), *registered, f"clkd{port}", f"wle{port}", f"wen{port}",
                             f"sae{port}", f"pre{port}_n", f"{control} vss ctrl"]))
        low, high = bus(f"pl{port}", 4), bus(f"ph{port}", 4)
        out.append(f"xpdl{port} {registered[0]} {registered[1]} {' '.join(low)} {decoders} vss predec")
        out.append(f"xpdh{port} {registered[2]} {registered[3]} {' '.join(high)} {decoders} vss predec")
        for row in range(WORDS):
            out.append(f"xrow{port}{row} {low[row % 4]} {high[row // 4]} wle{port} wl{port}{row} {decoders} vss rowdec")

        out.append(f"* port {port.upper()} periphery wire")
        for net in (f"wle{port}", *low, *high):
            out.append(wire(net, net, DECODER_RUN_UM))
        # Sense enable and precharge run through the drawn colrd, whose extraction carries their wire.
        for net in (f"wen{port}", f"clkd{port}"):
            out.append(wire(net, net, COLUMN_RUN_UM))

    out.append("")
    out.append("* array")
    out.append("xarray")
    for names in (bus("wla", WORDS), bus("wlb", WORDS), bus("bla", BITS), bus("blba", BITS), bus("blb", BITS),
                  bus("blbb", BITS), [f"{bitlines} vss {array}"]):
        out.append("+ " + " ".join(names))

    for column in range(BITS):
        c = column
        out.append("")
        out.append(f"* column {c}")
        out.append(" ".join([f"xcol{c}", f"bla{c} blba{c} blb{c} blbb{c}", "prea_n preb_n saea saeb tm",
                             *(f"tra{c}_{bit}" for bit in range(TRIM_BITS)), *(f"trb{c}_{bit}" for bit in range(TRIM_BITS)),
                             f"outpa{c} outna{c} outpb{c} outnb{c}", f"{amplifiers} {bitlines} vss colrd"]))
        out.append(f"xwdra{c} dina{c} clkda wena bla{c} blba{c} {write} vss wdrv")
        out.append(f"xwdrb{c} dinb{c} clkdb wenb blb{c} blbb{c} {write} vss wdrv")
        # Port A's selector input is tied low, so both ports' output paths are alike.
        out.append(f"xola{c} outpa{c} outna{c} vss vss qa{c} douta{c} {output} vss outlat")
        out.append(f"xolb{c} outpb{c} outnb{c} tword{c} tsel qb{c} doutb{c} {output} vss outlat")
    out.append(f".ends {top}")
    return out


def critical_array(text):
    """The array with the cells off the critical row and column left out. Every wire load stays, so
    the critical wordline and bitlines carry their whole load and the others lose only cells."""
    kept = []
    body = text[re.search(r"(?im)^\.subckt", text).start():]
    for line in body.splitlines():
        cell = re.match(r"(?i)xcell_row(\d+)_col(\d+)\s", line)
        if cell and int(cell[1]) != CRITICAL_ROW and int(cell[2]) != CRITICAL_COLUMN:
            continue
        kept.append(re.sub(r"(?i)^(\.subckt|\.ends)\s+array\b", r"\1 critarray", line))
    return kept


def banner(name, words):
    return ["* ---------------------------------------------------------------------------",
            f"* {name} : {words}",
            "* ---------------------------------------------------------------------------",
            "* Generated by spice/gen_fiedux.py; edit the generator, not this file.", ""]


def main(argv):
    folder = Path(__file__).resolve().parent
    whole = banner("fiedux.spice", "whole Fiedux macro, 16 x 16 dual port") + lines(ports())
    (folder / "fiedux.spice").write_text("\n".join(whole) + "\n")
    array = (folder / "array.spice").read_text()
    if not re.search(r"(?im)^\.subckt\s+array\b", array):
        sys.exit("spice/array.spice holds no .subckt array")
    critical = banner("critpath.spice", "macro with critical row and column of cells")
    critical += [f"* Cells kept: row {CRITICAL_ROW} and column {CRITICAL_COLUMN}.", ""]
    critical += critical_array(array) + [""] + lines(ports(), "critpath", "critarray")
    (folder / "critpath.spice").write_text("\n".join(critical) + "\n")


if __name__ == "__main__":
    main(sys.argv)
