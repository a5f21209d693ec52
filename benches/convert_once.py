# ------------------------------------------------------------------------------
# convert_once.py  one conversion at typical, outside sign-off
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import conversion

LEAVES = ("trops_cell", "trops_bias", "trops_gate", "trops_flop")


def main():
    parser = argparse.ArgumentParser(description="Convert one pulse at typical (tt, 1.8 V, 27 C).")
    parser.add_argument("--width", type=float, default=4.0, help="pulse width in ns")
    args = parser.parse_args()
    if not 0 < args.width < 100:
        parser.error(f"width must lie between 0 and 100 ns, got {args.width}")

    folder = conversion.ROOT / "build" / "conversion"
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n.param vdda=1.8\n")

    # xschem comments out the top subcircuit line of each leaf
    cells = []
    for leaf in LEAVES:
        path = conversion.ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.is_file():
            sys.exit(f"missing netlist {path}; run make first")
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells.append(text)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))

    text = conversion.deck_text(args.width, header, netlist, 1.8)
    readout = conversion.run_one(folder, "conversion", text)
    reasons = conversion.conversion_errors(readout)
    print(f"width {args.width} ns: code {readout['code']}, valid {readout['valid']:.0f}, "
          f"ovf {readout['ovf']:.0f}" + (" (" + ", ".join(reasons) + ")" if reasons else ""))


if __name__ == "__main__":
    main()
