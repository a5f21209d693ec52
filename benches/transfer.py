# ------------------------------------------------------------------------------
# transfer.py  end-point INL of mean codes on transistors
# ------------------------------------------------------------------------------

import sys

import conversion

WORKERS = 4

WIDTHS_NS = (0.5, 2.75, 5.0, 7.25, 9.5)

# Four offsets a quarter of the nominal 40 ps LSB apart, so that the mean
# code of each width carries no rounding of its own.
OFFSETS_NS = (0.0, 0.010, 0.020, 0.030)


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    jobs = {}
    for width in WIDTHS_NS:
        for offset in OFFSETS_NS:
            name = f"w{width + offset:.3f}".replace(".", "p")
            jobs[name] = (width + offset,
                          conversion.deck_text(width + offset, header, netlist, vdd))
    results = conversion.run_many(folder, {name: text for name, (_, text) in jobs.items()}, WORKERS)
    conversion.print_cpu()

    errors = 0
    means = []
    for width in WIDTHS_NS:
        codes = []
        for offset in OFFSETS_NS:
            name = f"w{width + offset:.3f}".replace(".", "p")
            readout = results[name]
            reasons = conversion.conversion_errors(readout)
            if reasons:
                errors += 1
                print(f"# {width + offset:.3f} ns: " + ", ".join(reasons))
            codes.append(readout["code"])
            print(f"# {width + offset:.3f} ns: code {readout['code']}")
        means.append(conversion.mean(codes))
        print(f"mean_code_{str(width).replace('.', 'p')}ns = {means[-1]:.2f}")

    if errors:
        print(f"conversion_errors = {errors}")
        sys.exit(f"{errors} conversions failed, so the INL is not judged")
    codes_per_ns = (means[-1] - means[0]) / (WIDTHS_NS[-1] - WIDTHS_NS[0])
    print(f"lsb_ps = {1000 / codes_per_ns:.2f}")
    print(f"conversion_errors = 0")
    print(f"inl_lsb = {conversion.end_point_inl(WIDTHS_NS, means):.3f}")


if __name__ == "__main__":
    main()
