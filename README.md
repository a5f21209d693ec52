# TROPS

TROPS is a cyclic pulse-shrinking time-to-digital converter for SKY130. It turns a pulse of 0.5 to 9.5 ns into a 9-bit code with a nominal LSB of 40 ps, untrimmed, and is meant for time-domain sensor readout chips where a sensor's discharge interval arrives as a pulse width. It carries the temperature-compensated Schmitt-trigger cell of "Design of Time-to-Digital Converter for Precision Control" (S. F. Lin, C. W. Lin, 0.35 um 3.3 V CMOS) to the 1.8 V devices of SKY130.

The pulse circulates through sixteen shrinking cells, line A and line B, closed by an input gate. Each cell narrows it by one LSB. A lap counter counts the complete laps, and eight flip-flops clocked by the taps of line A and reset by those of line B record how far the pulse got in its last lap. The code is 16 times the laps plus the Johnson code of the flip-flops.

## 1 Block diagram

Everything left of the flip-flops runs from `vdda`, which carries 21.6 pF of cap_mim_m3_1.

```
               trops_bias ── vrefh, vrefl ──► every cell
                                                         taps d1..d16
pulse_in ─► trops_gate ─► c1 … c8 (line A) ─► c9 … c16 (line B) ─┐    │
 arm ─────►  stretch │ ▲                                         │    ▼
 clear ───►          │ └────────────── loop (d16) ◄──────────────┘  trops_flops
                     └─► busy, ovr         d1..d8 set, d9..d16 reset (edges) ─► q[8:1]
 trops_logic (SystemVerilog): control, lap counter on q[8] falling, Johnson decoder ─► code[8:0]
```

The blocks are listed in the table below.

| Block | View | Contents |
|---|---|---|
| trops_schmitt | xschem | modified Schmitt inverter, feedback devices on `vrefh` and `vrefl`, bottom NMOS weak against the `vrefh` feedback device and upper NMOS lvt |
| trops_cell | xschem | wide Schmitt inverter, four large L 0.5 stages that carry the loop delay, output inverter, tap buffer |
| trops_bias | xschem | self-biased PTAT core with start-up, targets for `vrefh` (NMOS follower a PTAT drop below `vdda`) and `vrefl` (lvt NMOS diode in weak inversion), both following the NMOS corner, each copied by a regulator that sources and sinks (PMOS input pair for `vrefh`), 20 pF to `vdda` on each |
| trops_gate | xschem | 0.4 ns stretch, injection and busy latches, 112-stage delay on a filtered supply with copies of a cell's slow and output stages, over-range latch set also while the stretched pulse is injected |
| trops_flop | xschem | flip-flop set and reset by identical one-shots on the rising edges of its two inputs |
| trops_line_a, trops_line_b | SPICE, Magic layout | eight cells each with a dummy cell at each end, line A with the reference; both drawn (doc/layout.rst) |
| trops_flops, trops_core | SPICE | eight flip-flops, the whole analog core with its decoupling |
| trops_logic | SystemVerilog | conversion control with its windows in nanoseconds (200 MHz bench clock), Gray-coded lap counter, Johnson decoder |

## 2 Results

The converter holds the wide delay cell, whose Schmitt inverter has a weak bottom NMOS and an lvt upper NMOS, the short input gate and the regulated reference, whose `vrefh` and `vrefl` targets both follow the NMOS corner. Lines A and B are drawn and extracted in every deck that holds them, and the logic runs from a 200 MHz bench clock. The figures below come from the clean-clone `.ci/run` of commit 67e7787 (734.7 CPU minutes and 98.7 minutes on 8 cores). That run failed on one row: the convert deck at fast found no operating point (design failure 29). Its figures at fast (no failed conversion, codes 207 and 11) come from the convert deck of the clean-clone `.ci/run` of commit 031c158, which mends the deck and was green (SIGNOFF PASS for the drawn lines, SIGNOFF OPEN for the converter, 768.1 CPU minutes and 103.6 minutes on 8 cores). The block and conversion decks run at a 5 ps step limit and the convert deck at 25 ps. Missed figures are marked and stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | skew_fast | skew_slow |
|---|---|---|---|---|---|---|
| LSB under conversion load (ps) | 28 to 60 | 47.54 | 43.34 | 46.07 | 46.49 | 48.33 |
| LSB at 100 C and 1.7 V (ps, own row) | 28 to 60 | 45.15 | 38.48 | 45.59 | – | – |
| LSB at 100 C and 1.9 V (ps, own row) | 28 to 60 | 47.96 | 44.54 | 45.86 | – | – |
| LSB deviation over -20 to 100 C (%) | at most 6, stretch 3 | 2.32 (stretch met) | – | – | – | – |
| LSB supply sensitivity, 1.7 to 1.9 V (%/mV) | at most 0.2 | 0.033 | 0.045 | 0.102 | 0.131 | 0.052 |
| Reference start-up after the ramp (us) | at most 2 | 0.11 | 0.19 | 0.03 | 0.03 | 0.20 |
| Loop delay (ns) | at least 11 | 17.27 | 20.69 | 13.64 | – | – |
| End-point INL of the mean codes, 0.5 to 9.5 ns (LSB) | at most 1 | 0.125 | – | – | – | – |
| Failed 0.5 and 9.5 ns conversions at 1 MS/s | 0 | 0 | 0 | 0 | – | – |
| Power of trops_core (`vdda` and `vdd`, trops_logic not included) at 1 MS/s, full scale (mW) | at most 1 | 0.902 | – | – | – | – |
| Code shift of 4 ns under the aggressors (LSB) | at most 2 | 0 | 0 | 0 | 1 | 0 |
| Wrong flip-flop states with a set edge during reset (own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Gate width change with mismatch, sigma of ten samples (ps, own row) | at most 3 | 2.07 | – | – | – | – |
| LSB of each mismatch sample (ps, own row) | 28 to 60 | 41.0 to 56.1 | – | – | – | – |
| Spread of cells 2 to 8 in a mismatch sample (ps sigma, own row) | at most 3.5 | 2.13 to 4.26 (missed in 6 of 10 samples) | – | – | – | – |

The transfer at tt reads mean codes of 12, 62.25, 112.75, 163 and 213.25 for 0.5, 2.75, 5, 7.25 and 9.5 ns, 44.72 ps a code. The full-scale and shortest codes of the convert deck are 200 and 10 at tt, 224 and 13 at slow and 207 and 11 at fast. The quiet 4 ns codes of the supply-noise bench are 90, 102, 96, 99 and 87 at tt, slow, fast, skew_fast and skew_slow, and every aggressor phase reads the quiet code except that the 2.5 ns phase reads 100 at skew_fast. The power is that of trops_core alone, from `vdda` and `vdd` over the full-scale frame; trops_logic and its 200 MHz clock are not in the convert deck.

The LSB holds at all twelve crossings of 1.7 and 1.9 V with -20 and 100 C at tt, slow and fast. The rows above give the hot end, and at -20 C the lsb bench reads 49.91 and 44.78 ps at tt and 1.7 and 1.9 V, 41.23 ps at slow and 1.9 V and 53.30 ps at fast and 1.7 V; at skew_fast and skew_slow and 100 C it reads 41.57 to 49.37 ps at both supply ends (`signoff sim signoff/trops.toml lsb` with `--at`, commit c4cbeee, the circuit of the table). Figures that no row judges miss their budgets in the plan, in the same CI run: the gate changes a pulse's width by up to +4.31, +3.84 and +1.31 ps a pass at tt, slow and fast, worst of the widths from the cells' minimum width to 9.9 ns (budget 2 ps), and the reference drifts under the cells' charge, so that the shrink of the last pulse of a full-scale train in the lsb deck differs from that of the first by -0.7 to +6.6% at the five corners (budget 0.5%). The own row of over-range pulses was met at tt on the schematic converter of commit c8f8545 and has not been run on the present one, nor have the quarter-LSB steps. DNL, INL with mismatch, model agreement, the logic bench, the reset test and the flow are not built yet and stand in `signoff/pending`.

Lines A and B are drawn in Magic (doc/layout.rst), clean in DRC and matched in LVS. The drawn lines' own configuration runs a deck that holds only the two extracted lines, with the blocks round them as their measured equivalents (doc/layout.rst sections 4 and 5). In the same CI run it reads line A at 46.79, 42.26, 45.27, 45.79 and 47.19 ps at tt, slow, fast, skew_fast and skew_slow (SIGNOFF PASS for `signoff/trops_line_a.toml`), 0.7 to 1.1 ps under the converter's lsb deck, which also hangs its driver and load cells on the reference. The picture below shows line A as drawn: the reference at the left, the ten cells to its right and the two decoupling strips under them (`make picture`).

![Line A with its reference as drawn in Magic](doc/trops_line_a.png)

## 3 Use

One conversion at typical (tt, 1.8 V, 27 C) prints its code. It runs through `signoff sim` as the command bench `conversion`, which no row uses:

    make conversion WIDTH=4

The tests, the unit tests of the measurement scripts, the logic smoke test and the whole sign-off:

    make check

`make layout` draws line A and line B into build/layout/trops_line_a.gds and trops_line_b.gds and extracts them into build/layout/trops_line_a.spice and trops_line_b.spice, which the decks simulate. `make picture` draws doc/trops_line_a.png from the GDS with KLayout's Python module (`PYTHON_EXE`); CI does not run it.

`make check` ends with `signoff run signoff/trops_line_a.toml` (the drawn lines: DRC, LVS and the LSB row on their extraction) and `signoff run signoff/trops.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row that is not met yet and every part that is not built yet.

Five targets make the recorded runs that CI does not repeat. Each takes from minutes to a few hours on 8 cores.

| Target | Runs | Record |
|---|---|---|
| `make steprecord` | every bench at its step limit and at half of it, at tt, fast and tt at 100 C (`BENCHES="lsb loop"` picks some) | doc/step_record.rst |
| `make laptrace` | one 9.5 ns conversion with the width at `gate_out` and `loop` on every pass, at tt, fast and tt at 100 C | doc/step_record.rst |
| `make framecost` | 0.5, 4 and 9.5 ns conversions at tt with their CPU minutes | doc/cpu_budget.rst |
| `make crossings` | the block benches at the six corner crossings of benches/crossings.toml | doc/crossings.rst |
| `make recorded` | the own rows of benches/recorded.toml (boundary steps and over-range pulses) at every corner, or at `CORNERS=tt,fast` | doc/design_review.rst section 2 |

## 4 Tools

The project needs the tools below. `.ci/run` installs the Debian packages where they are missing and stops with a message where the PDK or `signoff` is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs the benches and judges every row |
| ngspice 45 with d_cosim and Icarus (`ivlng`) | every simulation, with the logic in d_cosim |
| Icarus Verilog | builds `trops_logic` for d_cosim |
| xschem | netlists the leaf schematics |
| Magic | draws and extracts lines A and B with the kit's device generators |
| KLayout's Python module (`$PYTHON_EXE`) | `make picture`, the layout picture; CI does not need it |
| sky130A under `PDK_ROOT` | device models and sky130_fd_sc_hd SPICE |
| Python 3 (standard library only) | command benches and their unit tests |

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | lines, flip-flops, core and decoupling |
| layout/ | Magic scripts that draw and extract lines A and B, and the script of the layout picture |
| rtl/ | trops_logic |
| benches/ | ngspice decks, command benches and the conversion readout |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests, test cases, planted faults |
| doc/ | design review, design failures, threshold tempcos, corners, step record, CPU budget, crossings |
