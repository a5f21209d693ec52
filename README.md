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
| trops_schmitt | xschem | modified Schmitt inverter, feedback devices on `vrefh` and `vrefl` |
| trops_cell | xschem | wide Schmitt inverter, four large L 0.5 stages that carry the loop delay, output inverter, tap buffer |
| trops_bias | xschem | self-biased PTAT core with start-up, process-tracking targets for `vrefh` (lvt NMOS follower) and `vrefl` (lvt PMOS diode), each copied by a regulator that sources and sinks, 20 pF to `vdda` on each |
| trops_gate | xschem | 0.4 ns stretch, injection and busy latches, 112-stage delay on a filtered supply with copies of a cell's slow and output stages, over-range latch set also while the stretched pulse is injected |
| trops_flop | xschem | flip-flop set and reset by identical one-shots on the rising edges of its two inputs |
| trops_line_a, trops_line_b | SPICE | eight cells each with a dummy cell at each end, line A with the reference |
| trops_flops, trops_core | SPICE | eight flip-flops, the whole analog core with its decoupling |
| trops_logic | SystemVerilog | conversion control with its windows in nanoseconds (200 MHz bench clock), Gray-coded lap counter, Johnson decoder |

## 2 Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout yet), from one `.ci/run` on a clean clone of commit 03b7cdc on 8 cores, which shared the machine with `make recorded` for its first 50 minutes. In that run the transfer bench hit its 90-minute time-out with 17 of its 20 frames ended, so the run failed. The next commit gives the whole-converter benches longer time-outs, and was not run through the whole CI. The transfer figure below takes the 17 frames of that run and the 3 missing 9.5 ns frames run by hand from the same decks (mean codes 13, 61, 109, 157.25 and 205.5, 46.8 ps a code). At skew_fast the last aggressor phase had not ended when this table was written. The block decks and the transfer and supply-noise frames ran at a 5 ps step limit and the convert deck at 50 ps, as doc/step_record.rst records. Missed figures are marked and stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | skew_fast | skew_slow |
|---|---|---|---|---|---|---|
| LSB under conversion load (ps) | 28 to 60 | 47.8 | 75.4 (missed) | 29.3 | 21.3 (missed) | 95.6 (missed) |
| LSB deviation over -20 to 100 C (%) | at most 6 | 6.13 (missed) | – | – | – | – |
| LSB supply sensitivity, 1.7 to 1.9 V (%/mV) | at most 0.2 | 0.083 | 0.095 | 0.095 | 0.030 | 0.138 |
| End-point INL of mean codes, whole converter (LSB) | at most 1 | 0.25 | – | – | – | – |
| Failed 0.5 and 9.5 ns conversions at 1 MS/s | 0 | 0 | 0 | 0 | – | – |
| Loop delay (ns) | at least 11 | 15.96 | 21.13 | 12.04 | – | – |
| Code shift of 4 ns under aggressors (LSB) | at most 2 | 1 | 0 | 0 | 1 (three of four phases) | 1 |
| Reference start-up after the ramp (us) | at most 2 | 0.82 | 1.29 | 0.50 | 0.48 | 1.20 |
| Power at 1 MS/s, full scale (mW) | at most 1 | 0.346 | – | – | – | – |
| Wrong flip-flop states, set edge under reset (own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Spread of cells 2 to 8 in a mismatch sample, ten samples (ps sigma, own row) | at most 3.5 | 10.8 to 26.4 (missed) | – | – | – | – |
| LSB of each mismatch sample, ten samples (ps, own row) | 28 to 60 | 40.7 to 61.8 (missed in one) | – | – | – | – |
| Gate width change with mismatch, sigma of ten samples (ps, own row) | at most 3 | 35.2 (missed) | – | – | – | – |

A dash marks a corner at which the row does not run. The own rows of quarter-LSB steps across codes 23 to 25 and 31 to 33 and of over-range pulses left CI for `make recorded`, and are met at tt (0 bad steps, 0 misses) with a 5 ps limit. Their other corners are not run yet. DNL, INL with mismatch, model agreement, the logic bench, the reset test and the flow are not built yet and stand in `signoff/pending`.

## 3 Use

One conversion at typical (tt, 1.8 V, 27 C) prints its code:

    make conversion WIDTH=4

The tests, the unit tests of the measurement scripts, the logic smoke test and the whole sign-off:

    make check

`make check` ends with `signoff run signoff/trops.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row that is not met yet and every part that is not built yet.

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
| sky130A under `PDK_ROOT` | device models and sky130_fd_sc_hd SPICE |
| Python 3 (standard library only) | command benches and their unit tests |

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | lines, flip-flops, core and decoupling |
| rtl/ | trops_logic |
| benches/ | ngspice decks, command benches and the conversion readout |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests, test cases, planted faults |
| doc/ | design review, design failures, threshold tempcos, corners, step record, CPU budget, crossings |
