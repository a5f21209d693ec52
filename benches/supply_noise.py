# ------------------------------------------------------------------------------
# supply_noise.py  code shift of 4 ns under digital aggressors
# ------------------------------------------------------------------------------

import sys

import conversion

WORKERS = 1

WIDTH_NS = 4.0
PHASES_NS = (0.0, 2.5, 5.0, 7.5)

# Sixteen buf_2 cells, each loading 10 fF, toggle at 100 MHz on vdd and the
# shared ground. The phase is taken from the rising edge of the sensor pulse.
AGGRESSOR_CELL = ("xaggressor{n} aggressor_in vss vss vdd vdd aggressor_out{n} sky130_fd_sc_hd__buf_2\n"
                  "caggressor{n} aggressor_out{n} vss 10f\n")


def aggressors(phase_ns, vdd):
    delay = conversion.PULSE_AT_NS + phase_ns
    lines = [f"vaggressor aggressor_source 0 pulse(0 {vdd} {delay}n 100p 100p 4.9n 10n)",
             "raggressor aggressor_source aggressor_in 50"]
    lines += [AGGRESSOR_CELL.format(n=n) for n in range(1, 17)]
    return "\n".join(lines)


def code_shift(quiet, noisy):
    """Largest distance of the noisy codes from the quiet one, in codes."""
    if not noisy:
        raise ValueError("no aggressor phases")
    return max(abs(code - quiet) for code in noisy)


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    jobs = {"quiet": conversion.deck_text(WIDTH_NS, header, netlist, vdd)}
    for phase in PHASES_NS:
        name = f"phase{phase:.1f}".replace(".", "p")
        jobs[name] = conversion.deck_text(WIDTH_NS, header, netlist, vdd,
                                          aggressors(phase, vdd))
    results = conversion.run_many(folder, jobs, WORKERS)
    conversion.print_cpu()

    errors = 0
    for name in jobs:
        reasons = conversion.conversion_errors(results[name])
        if reasons:
            errors += 1
            print(f"# {name}: " + ", ".join(reasons))
        print(f"code_{name} = {results[name]['code']}")
    print(f"conversion_errors = {errors}")
    if errors:
        sys.exit(f"{errors} conversions failed, so the code shift is not judged")
    noisy = [results[name]["code"] for name in jobs if name != "quiet"]
    print(f"code_shift_lsb = {code_shift(results['quiet']['code'], noisy)}")


if __name__ == "__main__":
    main()
