# ------------------------------------------------------------------------------
# overrange.py  pulses beyond the range end with ovf
# ------------------------------------------------------------------------------

import sys

import conversion

WORKERS = 4

# A pulse shorter than the loop is converted normally at typical, so the
# 13 ns pulse passes either with ovf or with a valid code above full scale.
# The held pulse stays high past the end of the frame.
WIDTHS_NS = {"long": 13.0, "longer": 35.0, "held": 2000.0}
FULL_SCALE_NS = 9.5

# Pulses just shorter and longer than the loop, whose leading edge returns
# while the stretched pulse is still being injected or the pulse itself is
# still high. They take the loop period of the full-scale conversion.
WINDOW_NS = {"loop_less_0p2": -0.2, "loop_plus_0p5": 0.5}


def window_widths(loop_ns):
    """Widths of the pulses around the loop period of loop_ns."""
    if not loop_ns > 1.0:
        raise ValueError(f"loop period must be over 1 ns, got {loop_ns}")
    return {name: loop_ns + offset for name, offset in WINDOW_NS.items()}


def overrange_misses(full_scale, readouts):
    """Over-range conversions that read as a valid code at or below full scale."""
    misses = []
    for name, readout in readouts.items():
        if not readout["done"]:
            misses.append(f"{name}: no done")
        elif readout["valid"] and (readout["ovf"] or readout["code"] <= full_scale["code"]):
            misses.append(f"{name}: valid code {readout['code']}")
        elif not readout["valid"] and not readout["ovf"]:
            misses.append(f"{name}: neither valid nor ovf")
    return misses


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    jobs = {"full_scale": conversion.deck_text(FULL_SCALE_NS, header, netlist, vdd, period=True)}
    for name, width in WIDTHS_NS.items():
        jobs[name] = conversion.deck_text(width, header, netlist, vdd)
    results = conversion.run_many(folder, jobs, WORKERS)

    full_scale = results.pop("full_scale")
    if conversion.conversion_errors(full_scale):
        sys.exit("the 9.5 ns reference conversion failed: "
                 + ", ".join(conversion.conversion_errors(full_scale)))
    if conversion.LOOP_PERIOD not in full_scale:
        sys.exit("the 9.5 ns reference conversion printed no loop period")
    loop_ns = full_scale[conversion.LOOP_PERIOD]
    print(f"# loop period {loop_ns:.3f} ns")

    # window around the loop
    widths = window_widths(loop_ns)
    window = {name: conversion.deck_text(width, header, netlist, vdd)
              for name, width in widths.items()}
    results.update(conversion.run_many(folder, window, WORKERS))
    conversion.print_cpu()
    for name, readout in results.items():
        width = widths.get(name, WIDTHS_NS.get(name))
        print(f"# {name} ({width:.3f} ns): code {readout['code']}, valid {readout['valid']:.0f}, "
              f"ovf {readout['ovf']:.0f}")
    misses = overrange_misses(full_scale, results)
    for miss in misses:
        print(f"# miss {miss}")
    print(f"overrange_misses = {len(misses)}")


if __name__ == "__main__":
    main()
