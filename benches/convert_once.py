# ------------------------------------------------------------------------------
# convert_once.py  one conversion, run through signoff sim
# ------------------------------------------------------------------------------

import os
import resource
import sys

import conversion


def main():
    given = os.environ.get("TROPS_WIDTH_NS", "4")
    try:
        width = float(given)
    except ValueError:
        sys.exit(f"TROPS_WIDTH_NS must be a width in ns, got {given!r}")
    if not 0 < width < 100:
        sys.exit(f"TROPS_WIDTH_NS must lie between 0 and 100 ns, got {width}")
    header, netlist, folder, vdd = conversion.signoff_inputs()

    text = conversion.deck_text(width, header, netlist, vdd)
    readout = conversion.run_one(folder, "conversion", text)
    reasons = conversion.conversion_errors(readout)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"width {width} ns: code {readout['code']}, valid {readout['valid']:.0f}, "
          f"ovf {readout['ovf']:.0f}" + (" (" + ", ".join(reasons) + ")" if reasons else ""))
    print(f"done at {readout['t_done_ns']:.1f} ns, run ends at {readout['t_end_ns']:.1f} ns, "
          f"{readout['time_steps']:.0f} time steps, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU min")
    print(f"code = {readout['code']}")


if __name__ == "__main__":
    main()
