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

The converter holds the wide delay cell, the short input gate and the regulated process-tracking reference, and the logic runs from a 200 MHz bench clock. The figures below come from the clean-clone `.ci/run` of commit c8f8545 (SIGNOFF OPEN, 546.2 CPU minutes and 86 minutes on 8 cores), on the schematic (transistors with junction areas and estimated wire loads, no layout yet). The block and conversion decks run at a 5 ps step limit and the convert deck at 25 ps. Missed figures are marked and stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | skew_fast | skew_slow |
|---|---|---|---|---|---|---|
| LSB under conversion load (ps) | 28 to 60 | 47.80 | 52.71 | 32.86 | 41.54 | 54.79 |
| LSB deviation over -20 to 100 C (%) | at most 6 | 5.25 (stretch 3% missed) | – | – | – | – |
| LSB supply sensitivity, 1.7 to 1.9 V (%/mV) | at most 0.2 | 0.053 | 0.116 | 0.133 | 0.172 | 0.081 |
| Reference start-up after the ramp (us) | at most 2 | 0.02 | 0.11 | 0 | 0 | 0.13 |
| Loop delay (ns) | at least 11 | 15.65 | 18.90 | 12.05 | – | – |
| End-point INL of the mean codes, 0.5 to 9.5 ns (LSB) | at most 1 | 0.438 | – | – | – | – |
| Failed 0.5 and 9.5 ns conversions at 1 MS/s | 0 | 0 | 0 | 0 | – | – |
| Power of trops_core (`vdda` and `vdd`, trops_logic not included) at 1 MS/s, full scale (mW) | at most 1 | 0.971 | – | – | – | – |
| Code shift of 4 ns under the aggressors (LSB) | at most 2 | 0 | 0 | 0 | 0 | 0 |
| Wrong flip-flop states with a set edge during reset (own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Gate width change with mismatch, sigma of ten samples (ps, own row) | at most 3 | 1.98 | – | – | – | – |
| LSB of each mismatch sample (ps, own row) | 28 to 60 | 44.3 to 52.7 | – | – | – | – |
| Spread of cells 2 to 8 in a mismatch sample (ps sigma, own row) | at most 3.5 | 3.33 to 5.74 (missed in eight samples) | – | – | – | – |

The transfer at tt reads mean codes of 12.25, 60, 107.5, 155 and 202 for 0.5, 2.75, 5, 7.25 and 9.5 ns, 47.4 ps a code. The full-scale and shortest codes of the convert deck are 203 and 12 at tt, 187 and 14 at slow and 290 and 17 at fast. A single 0.5 ns conversion at skew_slow reads code 11 with `valid` high (conversion bench, commit 8117cf5). The quiet 4 ns codes are 86, 81, 122, 100 and 76 at tt, slow, fast, skew_fast and skew_slow, and every aggressor phase reads the quiet code. Figures that no row judges miss their budgets in the plan: the gate changes a pulse's width by up to +4.17, +3.97 and +1.01 ps a pass at tt, slow and fast, worst of the widths from the cells' minimum width to 9.9 ns (budget 2 ps), and the reference drifts under the cells' charge, so that the last pulse of a full-scale train shrinks 4.0 to 12.5% more than the first (budget 0.5%). The own row of over-range pulses is met at tt (`signoff sim benches/recorded.toml overrange --corner tt`, 0 misses, doc/design_review.rst section 2), and the quarter-LSB steps have not been run on this converter. DNL, INL with mismatch, model agreement, the logic bench, the reset test and the flow are not built yet and stand in `signoff/pending`.

Line A with its reference is drawn in Magic (doc/layout.rst), clean in DRC and matched in LVS, and every deck that simulates line A simulates its capacitance extraction. The table below gives the LSB of the extracted line beside line B, the schematic with the extracted cell-to-cell load as its estimate, in the same runs (`signoff sim signoff/trops_line_a.toml lsb` at the five corners, and within 0.1 ps in the clean-clone CI of commit c10b472). The first drawn line missed the LSB row, and the cell was redrawn and its output inverter resized (design failures 21 and 22), so the schematic figures above belong to the earlier cell.

| LSB (ps), limit 28 to 60 | tt | slow | fast | skew_fast | skew_slow |
|---|---|---|---|---|---|
| Line A, extracted | 47.36 | 48.86 | 32.80 | 38.86 | 54.93 |
| Line B, schematic | 47.86 | 55.43 | 33.15 | 43.00 | 55.52 |

Line B is now drawn as well, and the drawn lines' own configuration runs a deck that holds only the two extracted lines, with the blocks round them as their measured equivalents (doc/layout.rst sections 4 and 5). It reads line A at 46.15, 46.69, 31.89, 38.04 and 52.82 ps at tt, slow, fast, skew_fast and skew_slow (`signoff sim signoff/trops_line_a.toml lsb`, commit 5e7653b), 1.3 ps under the converter's lsb deck at tt and 2.7 ps under it at slow. The picture below shows line A as drawn: the reference at the left, the ten cells to its right and the two decoupling strips under them (`make picture`).

![Line A with its reference as drawn in Magic](doc/trops_line_a.png)

With both lines drawn and extracted in every deck that holds them, the clean-clone `.ci/run` of commit 5e7653b (464.0 CPU minutes, 78.7 minutes on 8 cores) gave the figures below. The green clean-clone `.ci/run` of commit 22236e9 (SIGNOFF PASS for the drawn lines, SIGNOFF OPEN for the converter, 701.0 CPU minutes and 110 minutes on a slower host) read the same figures within 0.01 in every row of the table, and 20.64 ns for the loop at slow. It failed on two rows that later commits mend: the drawn lines' own lsb row, which stopped because its deck uses no `vdd` and the row gave no reason for it, and the loop deck at slow, whose narrow pulse died in cell 1 (design failure 27). The loop delay at slow comes from `signoff sim signoff/trops.toml loop --corner slow` on commit 41f1b73. The other rows of the table above read as follows: end-point INL 0.312 LSB at tt (mean codes 14, 69.5, 124.5, 179.75 and 234.75), no failed conversion at tt, slow and fast, power of trops_core (`vdda` and `vdd`, trops_logic not included) 0.993 mW at tt, 0.7% under its limit, no wrong flip-flop state, gate width change sigma 1.89 ps, mismatch LSB 41.4 to 53.5 ps, cell spread 1.88 to 5.22 ps (missed in five samples).

| Row, lines A and B extracted | Limit | tt | slow | fast | skew_fast | skew_slow |
|---|---|---|---|---|---|---|
| LSB under conversion load (ps) | 28 to 60 | 47.44 | 49.34 | 32.99 | 39.55 | 54.84 |
| LSB deviation over -20 to 100 C (%) | at most 6 | 7.02 (missed, pending) | – | – | – | – |
| LSB supply sensitivity, 1.7 to 1.9 V (%/mV) | at most 0.2 | 0.025 | 0.121 | 0.143 | 0.197 | 0.032 |
| Reference start-up after the ramp (us) | at most 2 | 0.02 | 0.11 | 0 | 0 | 0.13 |
| Loop delay (ns) | at least 11 | 17.09 | 20.64 | 13.27 | – | – |
| Code shift of 4 ns under the aggressors (LSB) | at most 2 | 0 | 1 | 0 | 1 | 0 |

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
