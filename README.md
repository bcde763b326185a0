# doortrim-idac

doortrim-idac is an 8-bit segmented current-steering DAC with a transimpedance output, on
SKY130. It sets the reference of the buck and LDO rails of a power-management chip during
dynamic voltage scaling. The output is 0.6 V at code 0 and rises 2.75 mV a code to 1.30 V at
code 255, from a supply of 1.62 to 1.98 V and from -40 to 125 C, with no trim.

The gain is set by ratios only. A converter forces vref across R_ref and mirrors that current
down to 16 reference units, which set the gate of 255 matched unit sinks. The decoder steers
15 segments of 16 units and 4 binary elements into the summing node, and the output amplifier
returns the sum through R_fb, a resistor of the same pieces as R_ref. R_ref and R_fb are drawn
together as one block, idac_rpair.

```
            vref 0.6 V
   +-----------+------------------------------------------------+
   v                                                            v (+)
 idac_v2i --48 uA--> 6:1 lvt PMOS --8 uA--> idac_bias --vbn,vcn--> idac_array --isum--> idac_tia --> out
 folded-cascode OTA,                       cascode bias          255 unit sinks  ^     Miller OTA,
 lvt follower, R_ref = 25 R_u                                    + 16 ref units  |     R_fb = 11 R_u
                                                                      ^ 19 elements
 code[7:0], clk, rst_n --> idac_decoder (registers on the rising edge) --> 19 x idac_driver
                                     (latch open while clk is high, switch pair to isum or dump)
 idac_dump holds the dump node at vref
```

## Results

Every figure below comes from the CI run of commit 13b7f1d (`signoff run` on each configuration,
called by `.ci/run` on a clean clone), with the kit's models, the schematic blocks, the
extracted unit-sink array and the extracted resistor pair, the real-number model in Icarus, and
the decoder through the sky130hd OpenROAD flow. signoff/pending lists what is not yet met. Where a row runs at several
temperatures, codes or supply ramps, the worst value is given.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| ramp_full, smallest step of codes 0 to 255 | ≥ 0.5 LSB | 0.994 | tt only | tt only | `ramp_full` |
| ramp_full, overlap step of two segments, difference | ≤ 0.01 LSB | 0.00036 | tt only | tt only | `ramp_full` |
| ramp, smallest step of codes 112 to 144 and back | ≥ 0.5 LSB | 0.994 | 0.993 | 0.994 | `ramp` |
| ramp, largest backward excursion within a step | ≤ 1 LSB | 0.025 | 0.054 | 0.028 | `ramp` |
| DNL | ≤ 0.5 LSB | 0.012 | 0.011 | 0.015 | `linearity` |
| INL | ≤ 1 LSB | 0.021 | 0.017 | 0.027 | `linearity` |
| zero scale | ±10 mV | -0.20 mV | -0.21 mV | -0.13 mV | `linearity` |
| gain error | ±3% | -0.20% | -0.27% | -0.25% | `linearity` |
| settling, code 0 to 255 | ≤ 2 us | 0.95 us | 1.08 us | 0.84 us | `settling` |
| settling, code 255 to 0 | ≤ 2 us | 0.44 us | 0.53 us | 0.36 us | `settling` |
| full-scale steps, backward excursion (unmet, listed) | ≤ 1 LSB | 8.1 | 5.9 | 11.0 | `settling` |
| phase margin, output loop, codes 0 and 255 | ≥ 50° | 77.5° | 80.7° | 74.1° | `stability` |
| phase margin, converter loop | ≥ 50° | 77.4° | 78.6° | 76.2° | `stability` |
| start-up to code 128 settled | ≤ 10 us | 4.22 us | 4.57 us | 3.86 us | `startup` |
| supply current at 1.8 V, 27 C | ≤ 0.8 mA | 0.511 mA | 0.472 mA | 0.571 mA | `supply` |
| shift for a 100 mV supply step (stretch) | ≤ 0.5 LSB | 0.047 | 0.042 | 0.039 | `supply_step` |
| model against transistors, 17 major-carry codes | ≤ 0.25 LSB | 0.052 | 0.092 | 0.066 | `model` |
| model less transistors, half-way crossing of 0 to 255 | ±20 ns | 5.4 ns | 16.8 ns | 2.0 ns | `model` |
| model DNL, all 256 codes | ≤ 0.5 LSB | 0.0041 | 0.0040 | 0.0040 | `model_ramp` |
| model INL, all 256 codes | ≤ 1 LSB | 0.029 | 0.025 | 0.034 | `model_ramp` |

| Logic row | Limit | Figure | Bench |
|---|---|---|---|
| failed checks of the decoder testbench around the model | 0 | 0 | `logic` |
| decoder and model outputs unknown after reset | 0 | 0 | `logic_reset` |
| setup slack, slow / fast Liberty, 5% derate | ≥ 0 | 9.33 / 9.69 ns | `flow` |
| hold slack, slow / fast Liberty, 5% derate | ≥ 0 | 0.688 / 0.226 ns | `flow` |
| detailed-route violations | 0 | 0 | `flow` |

The carry ramp does not step backwards: the dump side of every switch pair is held at vref,
and the largest backward excursion within any one-code step is 0.054 LSB. A full-scale step
still moves out the wrong way for about 3 ns, by up to 11.0 LSB, which the project row
settling_backward holds to 1 LSB and signoff/pending lists (doc/failures.rst gives the three
attempts). The model's half-way crossing at ss_cold is 16.8 ns late, within its 20 ns bound,
because the output amplifier's tail there is 11% above what its step bench feeds it
(doc/failures.rst). The planted faults are caught: sink_length on the extracted array's own
DNL (array_dnl) in signoff/idac_array.toml and again on the model's DNL, compensation_branch on the
output loop's phase margin, thermometer_edge by the decoder testbench, and cascode_via by LVS
in signoff/idac_array.toml. The three faults of the resistor pair are caught in
signoff/idac_rpair.toml: rref_short by LVS, rfb_jumper (one R_fb string's jumpers lengthened
in the map that netlist and layout share) by the nominal ratio row, and ref_row_shift (an R_ref
row one row too high) by the gradient row.

The mismatch rows run 16 samples at tt in CI, on the extracted array and resistor pair. `make
mismatch` adds 32 samples at tt with another seed and 16 at each extreme corner, with the same
circuit. Every completed sample met every row. One of the 32 at tt stopped in ngspice with its
timestep too small at a clock edge and is listed as failed (doc/failures.rst). Its deck
completes when the solver's step sequence moves slightly. doc/design.rst gives the 3σ spreads.

| Row, across mismatch | Limit | tt, CI (16) | tt, seed 7 (31 of 32) | ss_cold (16) | ff_hot (16) |
|---|---|---|---|---|---|
| DNL | ≤ 0.5 LSB | 0.195 | 0.204 | 0.233 | 0.162 |
| INL | ≤ 1 LSB | 0.315 | 0.252 | 0.365 | 0.272 |
| zero scale | ±10 mV | -1.32 mV | 2.77 mV | -1.33 mV | -1.24 mV |
| gain error | ±3% | -0.55% | -1.01% | -0.69% | -0.56% |

The drawn array has its own configuration, signoff/idac_array.toml: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match of 542 transistors and 272 rail resistors,
and array_dnl of 0.0043 LSB at worst over the three corners on the extracted array. Its
gradient rows hold the DNL and INL that a 1% linear gradient of unit current across the
extracted array leaves to 0.005 LSB: 0.0013 LSB in x and 0.0003 LSB in y. It is
27,995 um² (101.8 by 275 um, doc/array.png).

The drawn resistor pair has its own configuration, signoff/idac_rpair.toml: zero DRC errors in
both decks, an LVS match of 75 pieces, 68 li jumpers, 14 met1 leads and 14 met2 bus segments
(its 14 dummy pieces dropped as shorted), and these rows on the extracted pair alone. It is
4,952 um² (42.45 by 116.66 um, doc/rpair.png).

| Row, extracted pair | Limit | Figure |
|---|---|---|
| rpair_gain, R_fb / R_ref against 11/25, 16 samples at tt | ±3% | -0.38% to +0.18% (σ 0.164%) |
| rpair_gain_extremes, the same at ss_cold and ff_hot | ±3% | -0.38% to +0.18% |
| rpair_nominal, no mismatch, each corner at -40 and 125 C | ±0.2% | -0.0011% worst |
| rpair_gradient_x and _y, change under a 1% gradient across the block | ±0.01% | 2e-14% and -1.3e-8% |

The per-block margin rows of signoff/idac.toml are judged by `signoff run` in CI.
doc/datasheet.rst is the IP's datasheet. doc/design.rst gives the unit-sink sizing, the drawn
array and resistor pair, the block figures, the crossing corners, the mismatch runs, the model and the decoder's
flow, doc/design_review.rst the review findings and the runs that cover them, and
doc/failures.rst the design failures met so far.

## Tools

The project needs `signoff`, the sign-off tool installed on this machine, together with
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD, Yosys, the
OpenROAD flow scripts under $FLOW_HOME and the SKY130 kit under $PDK_ROOT. No registry serves these in the versions used here, so `.ci/run` checks for each and
stops with a message naming any that is missing. It installs make, patch, python3 and pip from
Debian, and pytest and (where the system has none) the klayout Python module from PyPI.
`signoff run` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every item that failed is listed in signoff/pending.

Every configuration sets ngspice's KLU solver. The extracted array's coupling capacitors made
the default solver's factorisation 26 times slower, with the same results.

## Use

    make sim        # linearity bench at tt: DNL, INL, zero scale and gain error
    make layout     # the drawn unit-sink array and resistor pair, build/gds/idac_array.gds and idac_rpair.gds
    make crossings  # each block's shortest bench at the crossing corners (not in CI)
    make mismatch   # linearity across mismatch: 32 samples at tt, 16 at ss_cold and ff_hot (not in CI)
    make datasheet-samples  # the model bench with 8 mismatch samples at tt, for the datasheet (not in CI)
    make datasheet  # doc/datasheet_rows.rst and the datasheet's plots from a recorded run (not in CI)
    make test       # everything CI runs: build, pytest, signoff run on each configuration, pending list

Each target builds what it needs from source (the array netlist and layout, the generated decks
and the decoder for Icarus). `.ci/run` installs what it can and calls `make test`. doc/plots.py
installs matplotlib with pip where it runs.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, idac.sp the top level; idac_array.sp is typed out by array.py and idac_rpair.sp by rpair.py |
| layout/ | array.py and rpair.py draw the unit-sink array and the resistor pair with klayout.db from the maps in cells/, drawing.py holds their layers, plot.py makes doc/array.png and doc/rpair.png |
| rtl/ | the decoder in SystemVerilog |
| model/ | the real-number model, its ideal parameters and the parameters of each corner from the CI run named in the datasheet |
| flow/ | the decoder through the OpenROAD flow on sky130hd: run.sh, its configuration, SDC and timing script, and the synthesis script and ABC wrapper that keep ABC off its echo protocol |
| benches/dac/ | whole-DAC decks (the four ramp_full segments, ramp, linearity and model_codes are typed out by decks.py, which also types the block bench unit_pair) and the script that types the mismatch table |
| benches/blocks/ | one deck for each block bench, the crossing corners and the script that types their tables |
| benches/logic/ | the testbenches of the decoder and the model, and the decoder through bridges and drivers in ngspice |
| measure/ | INL and DNL, ramp steps, settling and phase margin from the benches' output, the resistor pair's and the array's errors under a gradient, the ramp_full, model and logic commands, and their ngspice and Icarus helpers |
| doc/ | design notes, datasheet (its table typed by datasheet_table.py, its plots drawn by plots.py), review findings, failures, plots, and bench_times.py, which types the table of bench times below from a run folder |
| signoff/ | idac.toml (the whole DAC), idac_array.toml (the drawn array) and idac_rpair.toml (the drawn resistor pair) with their locked limits, and the pending list |
| tests/ | pytest known-answer tests, their cases and the planted faults |

## Run time

`.ci/run` on a clean clone of commit 13b7f1d, with an empty HOME and TERM unset, on this
machine's 8 cores with nothing else running, took 39.6 minutes (2374 s) and exited 0. The spec
check of signoff/idac.toml took 35.3 minutes and its three faults 3.3 minutes, and the two
drawn blocks' configurations took about a minute together. It gave SIGNOFF OPEN for
signoff/idac.toml, with only the row of signoff/pending open, and SIGNOFF PASS for
signoff/idac_array.toml and signoff/idac_rpair.toml.
The clean-clone CI run of commit 3a56881, which only tidied the layout scripts and the
gradient measure, gave the same values.csv, figure for figure, in all three configurations,
the same verdicts, and took 40.4 minutes (2424 s).

That is over the 30-minute aim and 11.2 minutes more than the CI run of commit 3f6359e
(28.4 minutes), and most of the difference is the machine. decoder_cosim, which holds no part
of the resistor pair, took 2.1 minutes of runs against 1.5 then, and a linearity run of the tree
before the pair took 4.2 minutes beside one other run, where it had taken 3.1 to 3.3. Run side
by side with that tree, the extracted pair made a linearity run 11% longer (4.7 against
4.2 minutes) and the three settling runs at tt 3% longer (7.8 against 7.5 minutes), because its
extraction puts 89 pieces (14 of them dummies, where the schematic had 60), 192 wiring and tie
resistors and 778 capacitors into every whole-DAC run. Moving
the linearity bench to operating points of idac_core, which the plan allows once a recorded run
shows every figure unchanged within 0.001 LSB, is the change that would bring CI back under its
aim.

The spec check is set by the total CPU time of its runs, because signoff keeps every core busy
with one ngspice thread a run. The table is typed by doc/bench_times.py from that run's folders.
A run is one ngspice or Icarus process (the model and ramp_full commands run several), and its
minutes are its wall time with every core busy. A linearity run took 4.8 to 7.0 minutes here.
linearity is the largest share, and ramp_full and ramp hold the longest single runs (15.3 and
15.5 minutes).

| Bench | Runs | Minutes of runs | Longest run |
|---|---|---|---|
| linearity | 19 | 108.8 | 7.0 |
| ramp_full | 4 | 60.4 | 15.3 |
| ramp | 3 | 44.6 | 15.5 |
| settling | 9 | 24.7 | 2.9 |
| model | 15 | 21.1 | 6.7 |
| startup | 12 | 21.0 | 2.2 |
| stability | 9 | 7.9 | 1.6 |
| supply_step | 3 | 6.9 | 2.4 |
| dump_loop | 6 | 2.9 | 0.7 |
| supply | 3 | 2.7 | 0.9 |
| decoder_cosim | 3 | 2.1 | 0.8 |
| model_ramp | 12 | 1.7 | 0.8 |
| dump_dc | 6 | 1.2 | 0.4 |
| flow | 1 | 1.1 | 1.1 |
| v2i_startup | 6 | 0.5 | 0.1 |
| driver_tran | 3 | 0.3 | 0.2 |
| array_dc | 6 | 0.2 | 0.0 |
| tia_dc | 6 | 0.1 | 0.0 |
| v2i_dc | 9 | 0.1 | 0.0 |
| logic | 1 | 0.0 | 0.0 |
| unit_pair | 2 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| all benches | 139 | 308.4 | |
| fault miller_cap (stability) | 9 | 6.2 | 1.1 |
| fault sink_length_model (model_ramp) | 12 | 1.6 | 0.5 |
| fault thermometer_edge (logic) | 1 | 0.0 | 0.0 |
| array_currents and the sink_length fault, signoff/idac_array.toml | 6 | 0.5 | 0.1 |
| rpair_ratio, rpair_gradient and three faults, signoff/idac_rpair.toml | 66 | 0.4 | 0.0 |

ramp_full runs as four segments of 64 codes at once (doc/design.rst, CI run time). The command
took 8.5 minutes with a few other runs beside it and 15.3 minutes in this CI run, and its
`minutes` is 36, as the ramp bench's, to leave room for a machine with fewer cores. The ramp bench keeps its
5 ns time step, because its backward excursion is read on the simulator's own points, and its
`minutes` stays 36. The linearity bench holds its codes on a time step of up to 100 ns, which
gave the same figures within 1e-6 LSB and cut a run from about 6 to 3.2 minutes on an idle
machine. The decoder's flow takes about one minute.
