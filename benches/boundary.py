# ------------------------------------------------------------------------------
# boundary.py  quarter-LSB steps across a lap's middle and its wrap
# ------------------------------------------------------------------------------

import sys

import conversion

WORKERS = 4

# Two coarse conversions give the code against width. Steps of a quarter
# LSB then cross fine codes 7 to 9 and the wrap from 15 to 1, one lap up.
CALIBRATION_NS = (0.6, 1.6)
CROSSINGS = ((22.75, 25.25), (30.75, 33.25))
STEPS_PER_LSB = 4


def step_widths(calibration, crossings=CROSSINGS, steps=STEPS_PER_LSB):
    """Widths in quarter-LSB steps over each (first code, last code) span."""
    (w1, c1), (w2, c2) = calibration
    if c2 <= c1 or w2 <= w1:
        raise ValueError("calibration codes do not rise with width")
    lsb = (w2 - w1) / (c2 - c1)
    spans = []
    for first, last in crossings:
        count = int(round((last - first) * steps)) + 1
        start = w1 + (first - c1) * lsb
        spans.append([round(start + k * lsb / steps, 5) for k in range(count)])
    return spans


def bad_steps(codes):
    """Steps in a rising sequence of widths that move the code by other than 0 or 1."""
    return sum(1 for a, b in zip(codes, codes[1:]) if b - a not in (0, 1))


def main():
    header, netlist, folder, vdd = conversion.signoff_inputs()
    jobs = {f"cal{k}": conversion.deck_text(w, header, netlist, vdd)
            for k, w in enumerate(CALIBRATION_NS)}
    calibration = conversion.run_many(folder, jobs, WORKERS)
    points = []
    for k, width in enumerate(CALIBRATION_NS):
        readout = calibration[f"cal{k}"]
        if conversion.conversion_errors(readout):
            sys.exit(f"calibration at {width} ns failed: "
                     + ", ".join(conversion.conversion_errors(readout)))
        points.append((width, readout["code"]))
        print(f"# calibration {width} ns: code {readout['code']}")

    spans = step_widths(points)
    jobs = {}
    for s, widths in enumerate(spans):
        for k, width in enumerate(widths):
            jobs[f"span{s}_{k:02d}"] = conversion.deck_text(width, header, netlist, vdd)
    results = conversion.run_many(folder, jobs, WORKERS)
    conversion.print_cpu()

    errors = 0
    total_bad = 0
    for s, widths in enumerate(spans):
        codes = []
        for k, width in enumerate(widths):
            readout = results[f"span{s}_{k:02d}"]
            if conversion.conversion_errors(readout):
                errors += 1
            codes.append(readout["code"])
        print(f"# span {s}: " + " ".join(f"{w:.4f}:{c}" for w, c in zip(widths, codes)))
        total_bad += bad_steps(codes)
    print(f"conversion_errors = {errors}")
    print(f"bad_steps = {total_bad + errors}")


if __name__ == "__main__":
    main()
