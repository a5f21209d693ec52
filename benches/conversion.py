# ------------------------------------------------------------------------------
# conversion.py  single conversions of the whole converter in ngspice
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Step settings of every whole-converter deck. The step record (make
# steprecord, doc/step_record.rst) runs a deck at its step limit and at half
# of it. SIGNOFF_STEP_LIMIT, which signoff sim --at step_limit=... sets,
# replaces the limit there. At 100 ps the Icarus shim reported a time
# reversal. The 1 Gohm shunt and the gmin of 1e-10 S let the operating point
# of the extracted line converge at fast and skew_fast (design failure 24).
# The last option sets the operating-point fallback of the convert deck, a
# transient of 2 us in steps of at most 10 ns (design failure 29).
STEP_OPTIONS = "option klu\noption rshunt=1e9\noption gmin=1e-10\noptran 1 1 1 10n 2u 0"
STEP_LIMIT = "5p"
STEP_LIMIT_FORM = re.compile(r"^\d+(\.\d+)?[pn]$")

# The 200 MHz clock samples start at 7.5 ns, the first edge after the reset
# is released, so clear lasts to 17.5 ns and arm then rises. The pulse enters
# 2.5 ns later. Every nanosecond before the pulse costs 200 time steps at a
# 5 ps limit. The frame of the specification is 1 us, so a conversion that
# has not ended by then is a failure.
START_AT_NS = 4.0
PULSE_AT_NS = 20.0
FRAME_END_NS = START_AT_NS + 1000.0

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
READOUT = ("done", "code", "valid", "ovf", "t_done_ns", "t_disarm_ns", "t_last_tap_ns",
           "time_steps", "t_end_ns")
LOOP_PERIOD = "loop_period_ns"


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def step_limit():
    """The deck's step limit, or the one that the step record asks for."""
    limit = os.environ.get("SIGNOFF_STEP_LIMIT", STEP_LIMIT)
    if not STEP_LIMIT_FORM.match(limit):
        raise ConversionError(f"step limit must read like 25p or 0.5n, got {limit!r}")
    return limit


def limit_ps(limit):
    """A step limit such as 25p or 0.5n in ps."""
    if not STEP_LIMIT_FORM.match(limit):
        raise ConversionError(f"step limit must read like 25p or 0.5n, got {limit!r}")
    return float(limit[:-1]) * (1000.0 if limit.endswith("n") else 1.0)


def lap_trace(half, laps=40):
    """Control lines that print the width at gate_out and loop on every pass."""
    return f"""
* lap trace: the width of every pass at the gate's output and at the loop return
let lap = 1
while lap le {laps}
  let w_gate = -1
  let w_loop = -1
  meas tran w_gate trig v(xcore.gate_out) val={half} rise=$&lap targ v(xcore.gate_out) val={half} fall=$&lap
  meas tran w_loop trig v(xcore.loop) val={half} rise=$&lap targ v(xcore.loop) val={half} fall=$&lap
  if w_gate le 0
    break
  end
  let w_gate_ps = w_gate*1e12
  let w_loop_ps = w_loop*1e12
  echo "# lap $&lap gate_out_ps $&w_gate_ps loop_ps $&w_loop_ps"
  let lap = lap + 1
end
"""


def loop_period(half):
    """Control lines that print the time between the first two passes at gate_out."""
    return f"""
* loop period: first and second rise at the gate's output
let t_first = -1
let t_second = -1
meas tran t_first when v(xcore.gate_out)={half} rise=1
meas tran t_second when v(xcore.gate_out)={half} rise=2
if t_first gt 0 and t_second gt t_first
  let loop_period_ns = (t_second - t_first)*1e9
  echo "{LOOP_PERIOD} = $&loop_period_ns"
end
"""


def deck_text(width_ns, header, netlist, vdd, extra="", trace=False, period=False):
    """One conversion of a pulse of width_ns, read out when done rises."""
    if not width_ns > 0:
        raise ConversionError(f"pulse width must be positive, got {width_ns}")
    limit = step_limit()
    trace_saves = ".save v(xcore.gate_out) v(xcore.loop)" if trace or period else ""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    half = vdd / 2
    trace_lines = lap_trace(half) if trace else ""
    if period:
        trace_lines += loop_period(half)
    taps = " ".join(f"xcore.d{i}" for i in range(1, 17))
    bits = " ".join(f"c{i}" for i in range(9))
    return f"""TROPS conversion of a {width_ns:g} ns pulse
.include {header}
.include {netlist}
.include {pdk_root}/{STANDARD_CELLS}
.include {ROOT}/benches/converter_fixture.spice
.model trops_logic_cosim d_cosim simulation="ivlng"
+      sim_args=["{ROOT}/build/rtl/trops_logic.vvp"] delay=10p

vstart start_a 0 pwl(0 0 {START_AT_NS}n 0 {START_AT_NS + 0.1}n {vdd}
+                   {START_AT_NS + 20}n {vdd} {START_AT_NS + 20.1}n 0)
vpulse pulse_source 0 pwl(0 0 {PULSE_AT_NS}n 0 {PULSE_AT_NS + 0.1}n {vdd}
+                        {PULSE_AT_NS + width_ns}n {vdd} {PULSE_AT_NS + width_ns + 0.1}n 0)
{extra}
.save v(done_a) v(valid_a) v(ovf_a) v(arm) {" ".join(f"v({b})" for b in bits.split())}
.save {" ".join(f"v({t})" for t in taps.split())}
{trace_saves}

.control
set num_threads=1
{STEP_OPTIONS}
stop when v(done_a) > 0.9
tran 10p {FRAME_END_NS}n 0 {limit}

let t_done = -1
let t_disarm = -1
meas tran t_done when v(done_a)=0.5 rise=1
meas tran t_disarm when v(arm)={half} fall=1
* done, valid and ovf are also the logic's own event nodes, so the
* figures take other names here
let conversion_done = 0
if t_done gt 0
  let conversion_done = 1
end
let last = length(time) - 1

let code = 0
let weight = 1
foreach bit {bits}
  if v($bit)[last] gt 0.5
    let code = code + weight
  end
  let weight = 2 * weight
end
let conversion_valid = 0
if v(valid_a)[last] gt 0.5
  let conversion_valid = 1
end
let conversion_ovf = 0
if v(ovf_a)[last] gt 0.5
  let conversion_ovf = 1
end

* a tap that never fell does not count
let t_last_tap = -1
foreach tap {taps}
  let t_fall = -1
  meas tran t_fall when v($tap)={half} fall=last
  if t_fall gt t_last_tap
    let t_last_tap = t_fall
  end
end

let t_done_ns = t_done*1e9
let t_disarm_ns = t_disarm*1e9
let t_last_tap_ns = t_last_tap*1e9
echo "done = $&conversion_done"
echo "code = $&code"
echo "valid = $&conversion_valid"
echo "ovf = $&conversion_ovf"
echo "t_done_ns = $&t_done_ns"
echo "t_disarm_ns = $&t_disarm_ns"
echo "t_last_tap_ns = $&t_last_tap_ns"
let time_steps = length(time)
let t_end_ns = time[last]*1e9
echo "time_steps = $&time_steps"
echo "t_end_ns = $&t_end_ns"
{trace_lines}
.endc

.end
"""


# ------------------------------------------------------------------------------
# Readout
# ------------------------------------------------------------------------------

LAP = re.compile(r"^# lap (\d+) gate_out_ps (\S+) loop_ps (\S+)\s*$")


def parse_laps(text):
    """[(gate_out width, loop width)] in ps for every pass, from a traced run."""
    laps = []
    for line in text.splitlines():
        match = LAP.match(line.strip())
        if match:
            number, gate, loop = match.groups()
            if int(number) != len(laps) + 1:
                raise ConversionError(f"lap {number} out of order")
            try:
                laps.append((float(gate), float(loop)))
            except ValueError:
                raise ConversionError(f"unreadable lap: {line.strip()}") from None
    if not laps:
        raise ConversionError("the trace holds no lap")
    return laps


def parse_readout(text):
    """Figures of one conversion from its ngspice output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise ConversionError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in READOUT if name not in figures]
    if missing:
        raise ConversionError("missing figures: " + ", ".join(missing))
    for name in ("done", "valid", "ovf"):
        if figures[name] not in (0.0, 1.0):
            raise ConversionError(f"{name} is not 0 or 1: {figures[name]}")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 511:
        raise ConversionError(f"code out of range: {code}")
    figures["code"] = int(code)
    return figures


def conversion_errors(readout):
    """Reasons why a conversion of an in-range pulse failed, empty if it worked."""
    reasons = []
    if not readout["done"]:
        reasons.append("no done within the frame")
        return reasons
    if not readout["valid"] or readout["ovf"]:
        reasons.append("not valid")
    if readout["code"] == 0:
        reasons.append("code 0")
    if readout["code"] >= 511:
        reasons.append("saturated")
    if readout["t_disarm_ns"] < readout["t_last_tap_ns"]:
        reasons.append("arm fell before the last tap pulse")
    return reasons


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def end_point_inl(widths, codes):
    """Largest deviation from the line through the first and last point, in codes."""
    if len(widths) != len(codes) or len(widths) < 3:
        raise ValueError("need at least three widths, each with one code")
    order = sorted(range(len(widths)), key=lambda i: widths[i])
    x = [widths[i] for i in order]
    y = [codes[i] for i in order]
    if x[0] == x[-1] or y[0] == y[-1]:
        raise ValueError("end points do not span a range")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    return max(abs(y[i] - (y[0] + slope * (x[i] - x[0]))) for i in range(len(x)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Every ngspice run holds about 1.2 GB of SKY130 models, and sign-off runs
# eight benches side by side. Each bench therefore names a small fixed number
# of runs at once, so that all of them together stay under 20 GB.

def run_one(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out,
                                stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text()
    if result.returncode != 0:
        raise ConversionError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return parse_readout(output)


def run_many(folder, jobs, workers):
    """Run {name: deck text} side by side, one ngspice thread each."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, folder, name, text): name
                   for name, text in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def print_cpu():
    """CPU minutes of this bench's finished ngspice runs, as a comment line."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {(usage.ru_utime + usage.ru_stime) / 60:.1f} min, "
          f"largest run {usage.ru_maxrss / 1e6:.2f} GB")


def signoff_inputs():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set; run this bench through signoff")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            sys.exit(f"missing simulation input {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDD is not set to a number")
    return header, netlist, folder, vdd


def mean(values):
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        raise ValueError("mean of no values")
    return sum(values) / len(values)
