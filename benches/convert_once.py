# ------------------------------------------------------------------------------
# convert_once.py  one conversion at typical, outside sign-off
# ------------------------------------------------------------------------------

import argparse
import resource

import conversion


def main():
    parser = argparse.ArgumentParser(description="Convert one pulse at typical (tt, 1.8 V, 27 C).")
    parser.add_argument("--width", type=float, default=4.0, help="pulse width in ns")
    args = parser.parse_args()
    if not 0 < args.width < 100:
        parser.error(f"width must lie between 0 and 100 ns, got {args.width}")

    folder = conversion.ROOT / "build" / "conversion"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = conversion.typical_inputs(folder)

    text = conversion.deck_text(args.width, header, netlist, 1.8)
    readout = conversion.run_one(folder, "conversion", text)
    reasons = conversion.conversion_errors(readout)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"width {args.width} ns: code {readout['code']}, valid {readout['valid']:.0f}, "
          f"ovf {readout['ovf']:.0f}" + (" (" + ", ".join(reasons) + ")" if reasons else ""))
    print(f"done at {readout['t_done_ns']:.1f} ns, run ends at {readout['t_end_ns']:.1f} ns, "
          f"{readout['time_steps']:.0f} time steps, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU min")


if __name__ == "__main__":
    main()
