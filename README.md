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

All figures are from `signoff run signoff/shuvm.toml` inside `.ci/run` on a clean clone of commit d428015 on
2026-12-24, which also wrote `build/signoff/shuvm/spec/table.md`. The VGA core, the filter, the quadrant switches
and the replica are simulated from their drawn layouts with extracted capacitance (extracted RF path below), and
the bias, the gate drivers, the charge pump and the comparator from their schematics; signoff's own table calls
such a run schematic, because not every block is drawn. The tt column is the nominal run, the corner column the
worst of tt, ss_cold, ss_hot and ff_cold, and the mismatch column the worst of the fixed seeds at each corner the
row names: six a corner on the iq bench, and three on the array bench, each of which draws two macros. Every
figure after the search is after trim. `doc/datasheet.rst` gives the same run as a datasheet. Its table and plots
are written by `python3 doc/figures.py build/signoff/shuvm "CI run of commit X"` from a signoff folder, and
`doc/model_record.csv` and its plot by `model/record.py`.

| row | limit | tt | worst corner | worst mismatch sample | netlist |
|---|---|---|---|---|---|
| function (32 states placed after calibration) | at least 32 | 32 | 32 at every corner | | extracted RF path |
| RMS phase error, 32 states (mismatch: worse of two channels) | at most 7 deg | 1.15 | 1.15 (tt) | 1.39 (tt) | extracted RF path |
| RMS gain error, 32 states (mismatch: worse of two channels) | at most 0.8 dB | 0.18 | 0.19 (ss_hot) | 0.19 (tt) | extracted RF path |
| RMS phase error, 64 states (project row) | at most 7 deg | 1.16 | 1.16 (tt) | | extracted RF path |
| RMS gain error, 64 states (project row) | at most 0.8 dB | 0.16 | 0.16 (ff_cold) | | extracted RF path |
| 64 states placed within half a step (project row) | at least 64 | 64 | 64 at every corner | | extracted RF path |
| VGA phase variation over 20 dB | at most 6 deg | 1.47 | 2.40 (ss_hot) | | extracted RF path |
| peak gain, pins to mixer input (mismatch: worse of two channels) | at least -2 dB | 1.76 | -0.50 (ss_hot) | -1.13 (ss_hot) | extracted RF path |
| gain range | at least 20 dB | 29.0 | 28.8 (ss_hot) | | extracted RF path |
| I/Q imbalance at the VGA gates, state 4, after trim | at most 0.5 dB | 0.096 | 0.24 (ff_cold) | 0.40 (ff_cold) | extracted RF path |
| I/Q imbalance at the VGA gates, state 4, before trim, reported | no limit | 0.42 | 1.80 (ss_hot) | | extracted RF path |
| quadrature error at the VGA gates, state 4, untrimmed | at most 4 deg | 0.99 | 1.95 (ss_cold) | 2.35 (ss_cold) | extracted RF path |
| I/Q imbalance of a second channel on the first macro's trim (project row) | at most 0.5 dB | 0.096 | tt only | 0.20 (tt) | extracted RF path |
| both channels place the 32 states (project row) | at least 32 | | | 32 in every sample | extracted RF path |
| RMS phase error between two channels, less its mean (stretch) | no limit | | | 0.37 (tt) | extracted RF path |
| RMS gain error between two channels, less its mean (stretch) | no limit | | | 0.050 (tt) | extracted RF path |
| S11 against 100 ohm, worst of the 32 states from 5.725 to 5.875 GHz (stretch) | no limit | -3.99 dB | -3.62 (ff_cold) | | extracted RF path |
| input 1 dB compression at peak gain | at least -15 dBm | +6.9 | tt only | | extracted RF path |
| supply current, calibration idle | at most 24 mA | 10.5 | tt only | | extracted RF path |
| model against transistors, RMS phase error | at most 1.5 deg | 0.28 | 0.28 (tt) | | model and extracted RF path |
| RMS phase error of the model at its own code (project row, also at tt alone) | at most 7 deg | 0.65 | 1.05 (ff_cold) | | model |
| worst RMS phase error from 5.725 to 5.875 GHz (stretch) | at most 3 deg at tt | 1.26 | tt only | | model |
| logic testbench failures | 0 | 0 | | | RTL |
| outputs unknown after reset | 0 | 0 | | | RTL |
| setup slack of the routed logic, slow and fast corners | at least 0 | +7.27 ns | | | routed logic |
| hold slack of the routed logic, slow and fast corners | at least 0 | +0.21 ns | | | routed logic |
| routing and design-rule violations | 0 | 0 | | | routed logic |
| settling after the worst state change (project row) | at most 100 ns | 31.9 | 40.1 (ss_cold) | | extracted RF path |
| balance code from the nearer end of the bank (project row) | at least 2 LSB | | | 3.63 (ss_hot) | extracted RF path |
| noise figure, worst of states 0, 4 and 8, estimate from .noise (stretch) | no limit, tt and ss_hot | 19.1 | 20.7 (ss_hot) | | extracted RF path |
| trim residual against the balance code (project row) | at most 1 LSB | | | 4.02 (ff_cold), missed | extracted RF path |

The run ends in `SIGNOFF OPEN`. The one open row is the trim residual, which misses in 7 of 24 samples, six of them
at ff_cold and one at tt (1.21 LSB), though the trimmed imbalance stays within 0.40 dB. It stands in
`signoff/pending` with its best figure and recorded attempts. `signoff/vga_core.toml`, `signoff/ppf.toml`,
`signoff/qsw.toml` and `signoff/cal_replica.toml` each end in `SIGNOFF PASS` (DRC, LVS, extraction, their own rows
at four corners and, for the core and the filter, a planted layout fault). The four planted faults of
`signoff/shuvm.toml` are caught, by the rows function_typical, model_rms_phase_error_typical,
second_channel_imbalance_typical (bits 4 and 3 of the trim crossed at the second channel's pins: 1.00 dB) and
logic_bench. The whole `.ci/run` took 22.8 minutes on 8 cores, 152 CPU-minutes.

The search found codes 13, 5, 5 and 24 at tt, ss_cold, ss_hot and ff_cold, where the filter's I and Q balance at
codes 12.40, 4.06, 4.02 and 26.37: the replica's drawn wiring does not scale with the MIM corner as the filter's
does, so ff_cold sits 2.4 LSB low (`doc/failures.rst`, Replica tracking once drawn). The smallest CS or CG drain
margin over saturation is 0.114 V at ss_cold nominal. In the CI run of commit e1bd111, whose top and vga benches
still ran the mismatch samples, the output I/Q gain ratio lay within -0.19 and +0.08 dB over them, and the smallest
drain margin was 0.080 V in the worst sample at ss_hot. The drawn filter raised the untrimmed quadrature error (VGA
gates, state 4) from 0.06 to 0.99 degrees at tt and to 1.95 at ss_cold, which the RMS phase error follows (0.50
degrees at tt with the schematic front end).

## Getting started

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog 13, OpenVAF, the
OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, KLayout, Magic and Netgen, the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is the project's sign-off tool: it runs the benches at every
corner and mismatch sample and holds each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make modulator         # the whole modulator at tt: calibration through d_cosim, then the 64 states and the input match
make check             # the Python tests, then signoff on each configuration, then signoff/pending
make model             # compiles model/shuvm.va with OpenVAF into build/model
make model-record      # the model's RMS phase error from 5 to 6.5 GHz at every trim code, into doc/
make flow              # cal_search through the stock OpenROAD flow, into build/flow
make gds               # every drawn block into build/gds
make crossings         # the crossing corners of the specification's ranges, recorded in doc/crossings.rst
make settling-carrier  # the state changes with the carrier at tt, recorded in doc/settling_carrier.csv
```

Each sets up a virtual environment in `.venv` first where it needs one. `.ci/run` installs what is missing, builds
the logic, the layouts and the model, and runs `make modulator` beside `make check`. It prints its own CPU time at
the end.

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

A second receive channel is a shuvm_ch, the RF path alone, whose trim pins take the first macro's trim outputs.
Its ports are those of shuvm less clk_ref, rst_n and cal_done, with two changes.

| port | direction | description |
|---|---|---|
| trim[4:0] | in | the capacitor bank code, from a shuvm's trim pins |
| iref_cp | out | the charge pump's reference from the bias block, which shuvm takes to its calibration and a second channel leaves open |

## Steering table

State k of 32 has angle k x 11.25 degrees. The plain law takes code_i = round(31 |cos|) and code_q = round(31 |sin|),
with each sign bit set where the rounded component is negative, and Q leads I by 90 degrees. Each output unit that
is on loads the summing node, and more so while other units of its VGA are off, so the law's diagonal states came
out 1.4 to 1.9 dB below its axis states. The product's table (`shuvm/steering.py`, `steering.table()`) therefore
chooses for each state the code pair that lands nearest a common circle under a two-term model of that loading,
taken at the middle of the range fitted at the four corners. The axis states run at code 30 and the diagonals at 24
and 24. Every bench that sets the phase states takes them from this table, and `doc/datasheet.rst` lists it. The
same pins give 64 states of 5.625 degrees (`steering.table(64)`), chosen on the same circle, so the 32 states are
its even states.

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
| `circuits/shuvm.sp` | top level: one shuvm_ch and the calibration (charge pump, replica, comparator and the search logic as an instance) |
| `circuits/shuvm_ch.sp` | one receive channel's RF path: filter, switches, VGAs with their bias, tank, output coupling capacitors, wire loads between blocks |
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
| top (`benches/top.py`) | calibration transient through d_cosim, then AC from 5.725 to 5.875 GHz of the 64 states of the steering table at the found code and once with en low; the 32 states are its even states, and the input match comes from the same deck | 4.5 min |
| array (`benches/array.py`) | calibration transient of one shuvm with the trim lines and the second channel's switch gates as its load, then AC at 5.8 GHz of the 32 states on both channels, a shuvm and a shuvm_ch on its trim | 3.1 min |
| iq (`benches/iq.py`) | the same calibration, then I and Q at the VGA gates at the reset code and the codes around the found one | 2.4 min |
| vga (`benches/vga.py`) | AC runs of the bank for the code nearest the balance, then AC at 5.8 GHz of each VGA over its 32 codes, then the operating-point headroom | 2.8 min |
| settling (`benches/settling.py`) | the node bands from AC runs at each final state, then one transient through the worst state changes without the carrier | 1.7 min |
| noise (`benches/noise.py`) | AC runs of the bank for the code nearest the balance, then .noise at six settings | 0.8 min |
| p1db (`benches/p1db.sp`) | transient at peak gain with the input stepped from -30 to +8 dBm | 4.9 min |
| supply (`benches/supply.sp`) | calibration transient, average vdd current once cal_done is high | 2.1 min |
| model (`benches/model.py`) | block runs and the fit, the compiled model against the fit, the 32 states from 5.725 to 5.875 GHz in transistors and in the model at the code nearest the balance, and the model at its own search | 3.2 min |
| logic (`benches/logic.py`) | the testbench and the reset test of the search in Icarus | under 2 s |
| flow (`flow/run.py`) | the search through the stock OpenROAD flow, then timing at the slow and fast corners | 1.0 min |
| carrier (`benches/carrier.py`, in `records/carrier.toml`, `make settling-carrier`) | the settling bench's changes with the 5.8 GHz carrier at 10 ps steps, outside CI | 18 min with three transients at a time |

The times are wall-clock times of single runs in the CI run above, from the first and last file of each run folder,
with eight runs sharing eight cores. The spec check of `signoff/shuvm.toml` took 18.7 minutes: top, vga, model and
settling at four corners, iq at four corners with six samples at each, array at tt and with three samples at tt and
ss_hot, noise at tt and ss_hot, p1db and supply at tt, and logic and flow once. The four planted faults took 3.4
minutes (the top, model and array benches at tt, and the logic bench), while the four blocks' own configurations ran
beside the macro's. Every simulation of the macro uses KLU, with 1 tohm from every node to ground for the dummy
units that float, and the ac and operating-point decks take gmin stepping at once, dividing gmin by 1000 a step; the
noise deck keeps the default solver, which .noise needs.

The search logic is an instance inside the macro, and each deck supplies its subcircuit `cal_logic`. The
calibration transients of the top, iq, array and supply benches take the co-simulated search from
`benches/lib/cal_search.sp`. The AC decks and the p1db deck take `benches/lib/cal_hold.sp`, which drives the same
outputs from sources through the same resistors and wire loads. The AC decks hold cal_done and cal_reset high, as
the search leaves them, so the replica capacitor does not float, and set the trim code point by point. The top, iq
and array benches therefore write a transient deck and an AC deck that hold the same kit devices in the same order,
so a mismatch sample draws the same values in both. The array bench's second channel follows every device of the
first macro, so the first draws what it draws alone. Both print the same operating-point probes, and the bench fails
when they differ. The measurement code is the Python package `shuvm`, tested by `pytest`.

## Layout

Four blocks are drawn, each by a klayout.db script that places the kit's PCells one at a time and draws every wire:
the VGA core (`layout/vga_core.py`), the polyphase filter (`layout/ppf.py`), the quadrant switch (`layout/qsw.py`,
placed twice) and the calibration replica (`layout/cal_replica.py`). The filter and the replica share the unit
cells of `layout/units.py`, the filter's resistor unit and its capacitor unit with the wiring of one unit, so the
replica sees per unit what the filter sees. `make gds` writes `build/gds/NAME.gds`, and CI builds them before
signoff. Each block signs off alone in `signoff/NAME.toml`: DRC in the kit's KLayout deck, LVS, capacitance
extraction and one row on the block loaded by its real neighbours. In `signoff/shuvm.toml` every bench simulates
the four blocks extracted.

| block | area (um2) | drawn as | own row, worst corner (CI run above) |
|---|---|---|---|
| vga_core | 7707 | CS devices one common-centroid group, the binary groups of both legs interleaved about one centre, out lines on Metal5 flanked by the opposite leg's tail | VGA phase variation, 2.62 deg (ss_hot), limit 6 |
| ppf | 47428 | the four arms one point-symmetric group, each from 43 fixed and 31 bank units, binary groups interleaved about the arm's centre, dummy rows, each bit's switch beside its units | untrimmed quadrature error, 2.51 deg (ss_cold), limit 4 |
| qsw | 5511 | the crossbar and its always-off copies mirrored about the cell's axis, coupling capacitors and dummy gates mirrored | polarity phase and gain error, 8e-5 deg and 2e-6 dB, limits 1 deg and 0.1 dB |
| cal_replica | 28933 | 150 resistor units and five capacitor copies from the filter's unit cells, each bit group between a vc row and a vss row | step bow, 0.12 LSB (ff_cold), limit 0.25 |

The filter's arm wiring that the replica does not copy is 0.154 ohm in each arm, computed by `layout/ppf.py` from
the drawn squares and the kit's sheet resistances (Topmetal1 only), against a limit of 0.3 ohm at which the script
fails; one LSB is 1.45 ohm in a 100 ohm arm. The filter and the core each carry a planted layout fault that LVS
must catch. The wire loads between blocks in `circuits/shuvm.sp` are estimated from the drawn block sizes. The
pictures in `doc/` are drawn by `layout/plot.py`.

![VGA core](doc/vga_core_layout.png)

The crossings of the specification's ranges (`make crossings`, outside CI) are recorded in `doc/crossings.rst`,
and the state changes with the carrier (`make settling-carrier`) in `doc/settling_carrier.csv`.

## Open items

Every row not yet met stands in `signoff/pending` with its reason: the trim residual, with its best figure and
recorded attempts (`doc/attempts/`). Every part of the specification is built. The input match (S11 near -4 dB,
set by the filter) has no limit and is listed with the other known limits. Design failures met
so far are in `doc/failures.rst`, which ends with the known limits on which no row fails, and the reviews of the
plan are in `doc/design_review.rst`.
