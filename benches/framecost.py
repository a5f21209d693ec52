# ------------------------------------------------------------------------------
# framecost.py  CPU time and memory of one whole-converter frame at tt
# ------------------------------------------------------------------------------

import resource

import conversion

WIDTHS_NS = (0.5, 4.0, 9.5)


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    print(f"step settings: {conversion.STEP_OPTIONS}, limit {conversion.step_limit()}")
    total = 0.0
    for width in WIDTHS_NS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        name = f"w{width:.3f}".replace(".", "p")
        readout = conversion.run_one(folder, name, conversion.deck_text(width, header, netlist, vdd))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        minutes = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60
        total += minutes
        # ru_maxrss of the children is the largest of any one child, in kB
        print(f"{width} ns: code {readout['code']}, valid {readout['valid']:.0f}, "
              f"ovf {readout['ovf']:.0f}, ends at {readout['t_end_ns']:.1f} ns, "
              f"{readout['time_steps']:.0f} time steps, {minutes:.2f} CPU min, "
              f"peak of any run so far {after.ru_maxrss / 1e6:.2f} GB")
    print(f"frame_cpu_mean_min = {total / len(WIDTHS_NS):.2f}")


if __name__ == "__main__":
    main()
