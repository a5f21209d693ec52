# ------------------------------------------------------------------------------
# laptrace.py  one full-scale conversion followed pass by pass
# ------------------------------------------------------------------------------

import sys

import conversion

WIDTH_NS = 9.5
CELLS = 16


def lap_figures(laps):
    """Per-cell shrink and gate change from [(gate_out ps, loop ps)] per pass."""
    full = [(gate, loop) for gate, loop in laps if gate > 0 and loop > 0]
    if len(full) < 2:
        raise ValueError("fewer than two full passes")
    shrinks = [(gate - loop) / CELLS for gate, loop in full]
    # the gate changes the width between the loop return and the next pass
    changes = [full[k + 1][0] - full[k][1] for k in range(len(full) - 1)]
    return shrinks, changes


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    name = f"w{WIDTH_NS:.3f}".replace(".", "p")
    text = conversion.deck_text(WIDTH_NS, header, netlist, vdd, trace=True)
    readout = conversion.run_one(folder, name, text)
    conversion.print_cpu()
    laps = conversion.parse_laps((folder / f"{name}.log").read_text())
    reasons = conversion.conversion_errors(readout)
    for k, (gate, loop) in enumerate(laps, start=1):
        print(f"# lap {k}: gate_out {gate:.1f} ps, loop {loop:.1f} ps")
    shrinks, changes = lap_figures(laps)
    print(f"code = {readout['code']}")
    print(f"passes = {len(laps)}")
    print(f"step_limit_ps = {conversion.limit_ps(conversion.step_limit()):g}")
    print(f"first_gate_width_ps = {laps[0][0]:.2f}")
    print(f"last_gate_width_ps = {laps[-1][0]:.2f}")
    print(f"shrink_first_pass_ps = {shrinks[0]:.3f}")
    print(f"shrink_last_pass_ps = {shrinks[-1]:.3f}")
    print(f"shrink_mean_ps = {conversion.mean(shrinks):.3f}")
    print(f"gate_change_min_ps = {min(changes):.2f}")
    print(f"gate_change_max_ps = {max(changes):.2f}")
    print(f"conversion_errors = {len(reasons)}")
    if reasons:
        sys.exit(f"the {WIDTH_NS} ns conversion failed: " + ", ".join(reasons))


if __name__ == "__main__":
    main()
