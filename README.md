# shuvm

shuvm is a 5.8 GHz vector modulator hard macro on IHP SG13G2 for one receive channel of a phased-array radar
presence sensor. It splits the 100 ohm differential LNA output into I and Q with a single-stage RC polyphase
filter, sets the polarity of each path with NMOS transfer gates, weights the two paths with current-steering VGAs
and sums them into one centre-tapped inductor. Gain and phase are set independently by pins. At start-up a binary
search trims a 5-bit capacitor bank in the filter against the reference clock, so that I and Q leave the filter
with equal amplitude.

```
            trim[4:0]                 sign_i, en      code_i[4:0]
               |                          |               |
rf_in --C--> ppf --I--> qsw_i --C--> vga_core (I half) <--- vga_bias_i
 100 ohm     (RC, C-bank)                   \
 diff          --Q--> qsw_q --C--> vga_core (Q half) <--- vga_bias_q
                                            |  summed currents
                                     out_p/out_n --- ind_ct (Q 10, centre tap at vdd)
                                            |
                                          --C--> rf_out --> mixer input

clk_ref --> cal_search (SystemVerilog) --trim, phases--> cal_cp + cal_replica + cal_cmp --cmp--> cal_search
ibias ----> bias --> CS gate and steering bias shared by both VGAs, cal_cp reference, switch common mode vcm
```

The VGA is what sets the design apart. A common-source pair feeds, on each side, an output and a dump
common-gate device, and each of these is split into binary groups of 1, 2, 4, 8 and 16 unit devices that the code
bits steer whole. All 31 units always share the CS drain, so the gain is code/31 and the CS drain pole does not
move with the code.

## Results

All figures are from `signoff run signoff/shuvm.toml` inside `.ci/run` on a clean clone of commit 87aa3ec on
2026-12-23, which also wrote `build/signoff/shuvm/spec/table.md`. The VGA core is simulated from its drawn layout
with extracted capacitance, and every other block from its schematic; signoff's own table calls such a run
schematic, because not every block is drawn. The tt column is the nominal run, the corner column the worst of tt,
ss_cold, ss_hot and ff_cold, and the mismatch column the worst of six fixed seeds at each corner the row names.
Every figure after the search is after trim. `doc/datasheet.rst` gives the same run as a datasheet. Its table and
plots are written by `python3 doc/figures.py build/signoff/shuvm "CI run of commit X"` from a signoff folder, and
`doc/model_record.csv` and its plot by `model/record.py`.

| row | limit | tt | worst corner | worst mismatch sample | netlist |
|---|---|---|---|---|---|
| function (32 states placed after calibration) | at least 32 | 32 | 32 at every corner | | extracted core |
| RMS phase error, 32 states | at most 7 deg | 0.50 | 0.93 (ss_cold) | 1.35 (ss_hot) | extracted core |
| RMS gain error, 32 states | at most 0.8 dB | 0.48 | 0.49 (ss_hot) | 0.49 (ss_hot) | extracted core |
| VGA phase variation over 20 dB | at most 6 deg | 1.51 | 2.43 (ss_hot) | | extracted core |
| peak gain, pins to mixer input | at least -2 dB | 2.49 | 0.34 (ss_hot) | -0.30 (ss_hot) | extracted core |
| gain range | at least 20 dB | 28.9 | 28.8 (ss_hot) | | extracted core |
| I/Q imbalance after trim | at most 0.5 dB | 0.0005 | 0.096 (ss_hot) | 0.19 (ss_cold) | extracted core |
| I/Q imbalance before trim, reported | no limit | 0.39 | 1.90 (ss_hot) | | extracted core |
| quadrature error, untrimmed | at most 4 deg | 0.06 | 0.67 (ss_cold) | 1.56 (ss_hot) | extracted core |
| input 1 dB compression at peak gain | at least -15 dBm | +6.2 | tt only | | extracted core |
| supply current, calibration idle | at most 24 mA | 10.0 | tt only | | extracted core |
| model against transistors, RMS phase error | at most 1.5 deg | 0.04 | 0.30 (ss_hot) | | model and extracted core |
| RMS phase error of the model at its own code (project row) | at most 7 deg | 0.53 | 1.18 (ss_hot) | | model |
| worst RMS phase error from 5.725 to 5.875 GHz (stretch) | at most 3 deg at tt | 1.45 | tt only | | model |
| logic testbench failures | 0 | 0 | | | RTL |
| outputs unknown after reset | 0 | 0 | | | RTL |
| setup slack of the routed logic, slow and fast corners | at least 0 | +7.27 ns | | | routed logic |
| hold slack of the routed logic, slow and fast corners | at least 0 | +0.21 ns | | | routed logic |
| routing and design-rule violations | 0 | 0 | | | routed logic |
| trim residual against the balance code (project row) | at most 1 LSB | 0.003 | 0.64 (ss_hot) | 1.30 (ff_cold), missed | extracted core |

The run ends in `SIGNOFF OPEN`. The one open row is the trim residual, which misses in 4 of 24 samples, though the
trimmed imbalance stays within 0.19 dB. It stands in `signoff/pending` with its best figure and five recorded
attempts (`doc/attempts/`). `signoff run signoff/vga_core.toml` ends in `SIGNOFF PASS`: DRC, LVS, extraction, the
phase variation row at four corners (2.61 degrees worst, ss_hot, on its own bench) and the planted layout fault.
The three planted faults of `signoff/shuvm.toml` are caught, by the gain range, logic bench and model rows. The
smallest CS or CG drain margin over saturation is 0.114 V at ss_cold nominal and 0.074 V in the worst mismatch
sample at ss_hot.

The search found codes 13, 3, 3 and 26 at tt, ss_cold, ss_hot and ff_cold, where the filter's I and Q balance at
codes 13.00, 2.43, 2.36 and 26.43. Over the mismatch samples of the top bench the output I/Q gain ratio (full-scale
I state against full-scale Q state) lies within -0.28 and +0.08 dB. The mean phase error of the four mid-quadrant
states is +0.29 degrees at tt and at most +1.19 degrees over the nominal corners (ss_cold), and the diagonal states
are 1.4 to 1.6 dB below the axis states because of the output conductance of the units that are on. The model's
search ends at code 25 at ff_cold, where its threshold lies 0.06 LSB below the step that the transistors took.

## Getting started

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog 13, OpenVAF, the
OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, KLayout, Magic and Netgen, the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool: it runs the benches at every
corner and mismatch sample and holds each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make modulator    # the whole modulator at tt: calibration through d_cosim, then the 32 states
make check        # the Python tests, then signoff on each configuration, then signoff/pending
make model        # compiles model/shuvm.va with OpenVAF into build/model
make model-record # the model's RMS phase error from 5 to 6.5 GHz at every trim code, into doc/
make flow         # cal_search through the stock OpenROAD flow, into build/flow
```

Both set up a virtual environment in `.venv` first. `.ci/run` installs what is missing and runs `make check`.

## Ports

| port | direction | description |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input from a 100 ohm differential source, AC-coupled inside |
| rf_out_p, rf_out_n | out | output after the macro's own coupling capacitors; the mixer input sets its DC level |
| vdd, vss | supply | 1.2 V +-10 % |
| ibias | in | 50 uA reference current, sunk by the macro |
| en | in | enables the VGAs and the switches; low sends every path to its dummy load |
| sign_i, sign_q | in | quadrant bits, high inverts the path |
| code_i[4:0], code_q[4:0] | in | VGA codes, 0 steers all current to the supply |
| clk_ref | in | calibration reference clock, 40 MHz |
| rst_n | in | low holds the calibration at code 16; the search starts on the second rising edge of clk_ref after it rises |
| cal_done | out | high once the search has finished and the calibration circuit is off |
| trim[4:0] | out | the capacitor bank code, for a second channel sharing the calibration |

## Steering table

State k of 32 has angle k x 11.25 degrees. The plain law takes code_i = round(31 |cos|) and code_q = round(31 |sin|),
with each sign bit set where the rounded component is negative, and Q leads I by 90 degrees. Each output unit that
is on loads the summing node, and more so while other units of its VGA are off, so the law's diagonal states came
out 1.4 to 1.9 dB below its axis states. The product's table (`shuvm/steering.py`, `steering.table()`) therefore
chooses for each state the code pair that lands nearest a common circle under a two-term model of that loading,
taken at the middle of the range fitted at the four corners. The axis states run at code 30 and the diagonals at
24 and 24. Every bench uses this table, and `doc/datasheet.rst` lists it.

## Calibration

The replica is a string of 150 copies of the filter's resistor unit and five copies of the filter's fixed
capacitor (43 bank units) and bank units, plus a 40 fF scale capacitor, all drawn from the filter's own unit cells. Each filter capacitor also holds half an LSB that the
replica lacks, so the search, which keeps the largest code whose replica RC is below the clock period, lands on
the filter's nearest code at tt. The replica does not track the filter exactly over the corners: the search ends
about 0.6 LSB above the balance code at ss_cold and ss_hot and 0.4 LSB below it at ff_cold. A trial takes four
clock periods.

| phase | action |
|---|---|
| 0 | trial bit set; cal_reset falls at the falling edge |
| 1 | cal_charge high for exactly this period, from rising edge to rising edge |
| 2 | cal_strobe rises at the falling edge and the comparator decides |
| 3 | cal_strobe falls and cal_reset rises at the falling edge |

The rising edge that ends phase 3 keeps the trial bit if the ramp ended above the resistor voltage, and sets the
next one. rst_n is released through a two-flop synchroniser, so the search starts on the second rising edge of
clk_ref after rst_n rises. rst_n must stay low for at least 100 ns after power-up, because the replica's
resistor node must settle before the first strobe. Five bits take 20 periods (0.5 us at 40 MHz). Then cal_done
rises and cal_en falls, which turns off the charge pump and the comparator. The calibration transient at tt, with
its timing, is in `doc/datasheet.rst`.

## Blocks

| file | block |
|---|---|
| `circuits/shuvm.sp` | top level with the search logic as an instance, output coupling capacitors, wire loads between blocks |
| `circuits/ppf.sp` | RC-CR polyphase filter with a 5-bit bank on each capacitor, input coupling, bias at vcm (drawn, `layout/ppf.py`) |
| `circuits/qsw.sp` | transfer-gate crossbar for the path polarity, dummy loads, coupling into the VGA gates (drawn, `layout/qsw.py`, placed twice) |
| `circuits/vga_core.sp` | both VGAs and the summing node (drawn, `layout/vga_core.py`) |
| `circuits/vga_bias.sp` | a driver pair for each code bit between the steering bias and vss, gate-line capacitors |
| `circuits/bias.sp` | mirrors of ibias, the CS gate reference and the eight-copy steering bias reference of both VGAs, the switch common mode |
| `circuits/ind_ct.sp` | centre-tapped inductor model, Q = 10 at 5.8 GHz (the PDK has no inductor model) |
| `circuits/cal_replica.sp` | RC replica from the filter's unit cells (drawn, `layout/cal_replica.py`) |
| `circuits/cal_cp.sp`, `cal_cmp.sp` | charge pump, StrongARM comparator with SR latch |
| `rtl/cal_search.sv` | binary search, run inside ngspice through d_cosim and Icarus (`benches/lib/cal_search.sp`) |
| `model/shuvm.va` | Verilog-A model of the whole modulator, compiled by OpenVAF; `model/fit.py` fits it from block runs |
| `tb/cal_search_tb.sv`, `tb/cal_search_reset_tb.sv` | self-checking testbench and reset test of the search in Icarus |
| `flow/` | the search through the stock OpenROAD flow on ihp-sg13g2 (`flow/run.py`) |

## Benches

| bench | runs | time of one run at tt |
|---|---|---|
| top (`benches/top.py`) | calibration transient through d_cosim, then AC at 5.8 GHz of the 32 states at the found code | 1.9 min |
| iq (`benches/iq.py`) | the same calibration, then I and Q at the VGA gates at the reset code and the codes around the found one | 1.2 min |
| vga (`benches/vga.py`) | the same calibration, then AC at 5.8 GHz of each VGA over its 32 codes, then the operating-point headroom | 2.9 min |
| p1db (`benches/p1db.sp`) | transient at peak gain with the input stepped from -30 to +8 dBm | 2.6 min |
| supply (`benches/supply.sp`) | calibration transient, average vdd current once cal_done is high | 1.0 min |
| model (`benches/model.py`) | block runs and the fit, the compiled model against the fit, the calibration and the 32 states from 5.725 to 5.875 GHz in transistors and in the model | 3.2 min |
| logic (`benches/logic.py`) | the testbench and the reset test of the search in Icarus | under 2 s |
| flow (`flow/run.py`) | the search through the stock OpenROAD flow, then timing at the slow and fast corners | 0.8 min |
| vga_core (`benches/vga_core.sp`, in `signoff/vga_core.toml`) | the extracted core with its bias, tank and mixer load, AC over both VGAs' codes | 0.6 min |

The times are wall-clock times of single runs in the CI run above, from the first and last file of each run
folder, with eight runs sharing eight cores. That whole `.ci/run` took 23.3 minutes. The spec check of
`signoff/shuvm.toml` took 15.6 minutes: top at four corners and six mismatch samples at tt and ss_hot, iq at four
corners with six samples at each, vga at four corners and six samples at ss_hot, model at four corners, p1db and
supply at tt, and logic and flow once. The three planted faults took 6.5 minutes (the vga and model benches at
every corner and the logic bench), and `signoff/vga_core.toml` under one minute.

The search logic is an instance inside the macro, and each deck supplies its subcircuit `cal_logic`. The
calibration transients of the top, iq, vga and supply benches take the co-simulated search from
`benches/lib/cal_search.sp`. The AC decks and the p1db deck take `benches/lib/cal_hold.sp`, which drives the same
outputs from sources through the same resistors and wire loads, with the trim at the reset code 16 until the deck
alters it and every other output low. The top and iq benches
therefore write a transient deck and an AC deck that hold the same kit devices in the same order, so a mismatch
sample draws the same values in both. Both print the same operating-point probes, and the bench fails when
they differ. The measurement code is the Python package `shuvm`, tested by `pytest`.

## Layout

The VGA core and its summing node are drawn by `layout/vga_core.py`, a klayout.db script that places the kit's
PCells one at a time and draws every wire. `make gds` writes `build/gds/vga_core.gds`, and CI builds it before
signoff. The four CS devices form one common-centroid group, the output and dump units of each leg are interleaved
so that every binary group is centred on the array, dummies close the array ends, and out_p and out_n are a
mirrored pair on Metal5. Each out line is flanked by the opposite leg's tail, which cancels the coupling from out
to the tail inside the units. `signoff/vga_core.toml` signs the core off alone: DRC in the kit's KLayout deck,
LVS, capacitance extraction, the VGA phase variation row from `benches/vga_core.sp` at the four corners, and a
planted layout fault that LVS must catch. In `signoff/shuvm.toml` the core is simulated extracted in every bench.
`doc/vga_core_layout.png` is drawn by `layout/plot.py`.

![VGA core](doc/vga_core_layout.png)

The crossings of the specification's ranges (`make crossings`, outside CI) are recorded in `doc/crossings.rst`.

## Open items

Every row not yet met stands in `signoff/pending` with its reason. Only the trim residual is left, with its best
figure and five recorded attempts (`doc/attempts/`). Design failures met so far are in `doc/failures.rst`, which
ends with the known limits on which no row fails, and the reviews of the plan are in `doc/design_review.rst`.
