# ------------------------------------------------------------------------------
# steprecord.py  main figures at each step limit and its half
# ------------------------------------------------------------------------------
# A figure passes when it moves by less than a tenth of its margin to the
# nearer limit, and must not move at all where that margin is zero.

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/trops.toml"

# bench: (its step limit, main figures)
BENCHES = {
    "lsb":         ("5p", ("lsb_ps", "load_drift_pct")),
    "lsb_temp":    ("5p", ("lsb_temp_dev_pct",)),
    "lsb_supply":  ("5p", ("lsb_supply_sens_pct_per_mv",)),
    "loop":        ("5p", ("loop_delay_ns", "gate_width_change_ps")),
    "flop_reset":  ("10p", ("wrong_states",)),
    "ref_startup": ("20n", ("startup_us",)),
    "vrefh_sweep": ("5p",  ("shrink_ps_at_1200",)),
    "laptrace":    ("5p",  ("code", "shrink_mean_ps", "gate_change_min_ps", "gate_change_max_ps")),
    "convert":     ("25p", ("range_errors", "power_mw", "code_full_scale")),
    "supply_noise": ("5p",  ("code_shift_lsb", "code_quiet")),
    "transfer":    ("5p",  ("inl_lsb",)),
    "mismatch":    ("5p",  ("cell_shrink_sigma_ps", "lsb_ps", "gate_change_ps")),
}

# budgets of figures that no row judges: (min, max)
BUDGETS = {
    "lsb.load_drift_pct":            (-0.5, 0.5),
    "loop.gate_width_change_ps":     (-2.0, 2.0),
    "vrefh_sweep.shrink_ps_at_1200": (36.0, None),
    "laptrace.shrink_mean_ps":       (28.0, 60.0),
    "laptrace.gate_change_min_ps":   (-2.0, 2.0),
    "laptrace.gate_change_max_ps":   (-2.0, 2.0),
    "laptrace.code":                 (None, None),
    "convert.code_full_scale":       (None, 511.0),
    "supply_noise.code_quiet":       (None, None),
    "mismatch.gate_change_ps":       (-2.0, 2.0),
}

# (label, corner, extra --at)
POINTS = (("tt", "tt", None), ("fast", "fast", None), ("tt, 100 C", "tt", "temp=100"))

# lsb_temp sets its own temperatures, so its hot point would repeat tt
OWN_TEMPERATURE = {"lsb_temp"}


def points_of(bench):
    return [p for p in POINTS if not (bench in OWN_TEMPERATURE and p[2] == "temp=100")]

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
LIMIT = re.compile(r"^(\d+(?:\.\d+)?)([pn])$")


class RecordError(Exception):
    pass


def half_of(limit):
    match = LIMIT.match(limit)
    if not match:
        raise RecordError(f"step limit must read like 10p or 20n, got {limit!r}")
    return f"{float(match.group(1)) / 2:g}{match.group(2)}"


def row_limits():
    """{bench.figure: (min, max)} from the rows of both configuration files."""
    limits = {}
    for name in ("signoff/trops.limits.toml", "signoff/trops.toml"):
        with open(ROOT / name, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            limits[row["figure"]] = (row.get("min"), row.get("max"))
    return limits


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_point(bench, limit, label, corner, at, out, reuse=False):
    """Both step limits of one bench at one point: {limit: figures}."""
    slug = label.replace(", ", "_").replace(" ", "")
    folder = out / bench / slug
    if not reuse:
        simulate(bench, limit, label, corner, at, out, folder, slug)
    return read_point(bench, limit, label, corner, folder)


def simulate(bench, limit, label, corner, at, out, folder, slug):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", f"step_limit={limit},{half_of(limit)}", "--out", str(folder), "-j", "2"]
    if at:
        command += ["--at", at]
    # signoff sim also exits non-zero on a missed row, so a run counts as
    # failed only when its figures are missing
    with open(out / bench / f"{slug}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def read_point(bench, limit, label, corner, folder):
    runs = {}
    for step in (limit, half_of(limit)):
        matches = sorted((folder / "spec" / bench).glob(f"{corner}_*step_limit_{step}*"))
        if len(matches) != 1:
            raise RecordError(f"no single run folder for {bench} at {label} with {step}, "
                              f"see {folder}.log")
        # a deck writes run.log, a command command.log
        logs = [matches[0] / name for name in ("run.log", "command.log")
                if (matches[0] / name).is_file()]
        if len(logs) != 1:
            raise RecordError(f"no single run.log or command.log in {matches[0]}")
        runs[step] = read_figures(logs[0])
    return runs


def judge(value, moved, bounds):
    low, high = bounds
    margins = [m for m in ((value - low) if low is not None else None,
                           (high - value) if high is not None else None) if m is not None]
    if not margins:
        return None, "recorded"
    margin = min(margins)
    if margin < 0:
        return margin / 10, "row missed"
    tenth = margin / 10
    if margin == 0:
        return 0.0, "pass" if moved == 0 else "FAIL"
    return tenth, "pass" if abs(moved) < tenth else "FAIL"


def main():
    parser = argparse.ArgumentParser(description="Step record of the benches.")
    parser.add_argument("benches", nargs="*", help="benches to record, default all")
    parser.add_argument("--out", default="build/steprecord")
    parser.add_argument("--limit", help="step limit to start from, in place of each deck's own")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --out instead of simulating")
    args = parser.parse_args()
    if args.limit is not None:
        try:
            half_of(args.limit)
        except RecordError as error:
            parser.error(str(error))
    unknown = [b for b in args.benches if b not in BENCHES]
    if unknown:
        parser.error("unknown bench: " + ", ".join(unknown) + "; known: " + ", ".join(BENCHES))
    benches = args.benches or list(BENCHES)
    out = (ROOT / args.out).resolve()
    for bench in benches:
        (out / bench).mkdir(parents=True, exist_ok=True)
    limits = row_limits()
    limits.update(BUDGETS)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        for bench in benches:
            limit = args.limit or BENCHES[bench][0]
            for label, corner, at in points_of(bench):
                jobs[(bench, label)] = pool.submit(run_point, bench, limit, label, corner, at, out,
                                                   args.reuse)
    failures = 0
    rows = []
    for bench in benches:
        limit, figures = BENCHES[bench]
        limit = args.limit or limit
        half = half_of(limit)
        for label, _, _ in points_of(bench):
            try:
                runs = jobs[(bench, label)].result()
            except RecordError as error:
                failures += 1
                rows.append((bench, label, "", "", "", "", "", f"could not run: {error}"))
                continue
            for name in figures:
                key = f"{bench}.{name}"
                if name not in runs[limit] or name not in runs[half]:
                    failures += 1
                    rows.append((bench, label, name, "", "", "", "", "FAIL: figure missing"))
                    continue
                a, b = runs[limit][name], runs[half][name]
                tenth, verdict = judge(a, b - a, limits.get(key, (None, None)))
                if verdict == "FAIL":
                    failures += 1
                rows.append((bench, label, name, f"{limit}: {a:.4g}", f"{half}: {b:.4g}",
                             f"{b - a:+.3g}", "" if tenth is None else f"{tenth:.3g}", verdict))

    header = ("Bench", "Point", "Figure", "Step limit", "Half", "Moved", "Tenth of margin", "Result")
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    print(rule)
    print(f"\nstep_record_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
