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
 folded-cascode OTA,                       cascode bias          255 unit sinks  ^     folded-cascode OTA,
 lvt follower, R_ref = 25 R_u                                    + 16 ref units  |     R_fb = 11 R_u,
                                                                                 |     dump-current copy
                                                                      ^ 19 elements
 code[7:0], clk, rst_n --> idac_decoder (registers on the rising edge) --> 19 x idac_driver
                                     (latch open while clk is high, switch pair to isum or dump)
 idac_dump holds the dump node at vref
```

## Results

Every figure below comes from the CI run of commit 504d082 (`signoff run` on each configuration,
called by `.ci/run` on a clean clone), with the kit's models, the schematic blocks, the
extracted unit-sink array and the extracted resistor pair, the real-number model in Icarus, and
the decoder through the sky130hd OpenROAD flow. signoff/pending lists what is not yet met. Where a row runs at several temperatures, codes or supply ramps, the worst value is
given.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| ramp_full, smallest step of codes 0 to 255 | ≥ 0.5 LSB | 0.996 | tt only | tt only | `ramp_full` |
| ramp_full, overlap step of two segments, difference | ≤ 0.01 LSB | 0.00037 | tt only | tt only | `ramp_full` |
| ramp, smallest step of codes 112 to 144 and back | ≥ 0.5 LSB | 0.996 | 0.995 | 0.997 | `ramp` |
| ramp into 2 pF, largest backward excursion within a step | ≤ 1 LSB | 0.037 | 0.207 | 0.057 | `ramp` |
| DNL | ≤ 0.5 LSB | 0.0039 | 0.0043 | 0.0028 | `linearity` |
| INL | ≤ 1 LSB | 0.0036 | 0.0051 | 0.0080 | `linearity` |
| zero scale | ±10 mV | 0.47 mV | 1.45 mV | -0.66 mV | `linearity` |
| gain error | ±3% | 0.02% | -0.10% | 0.11% | `linearity` |
| superposition residual, code 255 against 240 and the binary steps | ±0.02 LSB | -0.0011 | 0.0001 | -0.0052 | `linearity` |
| settling, code 0 to 255 | ≤ 2 us | 1.04 us | 1.21 us | 0.88 us | `settling` |
| settling, code 255 to 0 | ≤ 2 us | 0.44 us | 0.55 us | 0.33 us | `settling` |
| full-scale steps into 2 pF, backward excursion | ≤ 1 LSB | 0.80 | 0.84 | 0.81 | `settling` |
| phase margin, output loop, codes 0 and 255 | ≥ 50° | 77.8° | 80.3° | 73.7° | `stability` |
| phase margin, converter loop | ≥ 50° | 77.4° | 78.6° | 76.2° | `stability` |
| start-up to code 128 settled | ≤ 10 us | 4.21 us | 4.56 us | 3.85 us | `startup` |
| supply current at 1.8 V, 27 C | ≤ 0.8 mA | 0.632 mA | 0.582 mA | 0.707 mA | `supply` |
| shift for a 100 mV supply step (stretch) | ≤ 0.5 LSB | 0.0060 | 0.052 | 0.0020 | `supply_step` |
| model against transistors, 17 major-carry codes | ≤ 0.25 LSB | 0.0016 | 0.018 | 0.057 | `model` |
| model less transistors, half-way crossing of 0 to 255 | ±20 ns | -1.7 ns | -1.2 ns | -1.7 ns | `model` |
| model DNL, all 256 codes | ≤ 0.5 LSB | 0.0043 | 0.0042 | 0.0042 | `model_ramp` |
| model INL, all 256 codes | ≤ 1 LSB | 0.0050 | 0.0049 | 0.0049 | `model_ramp` |

| Logic row | Limit | Figure | Bench |
|---|---|---|---|
| failed checks of the decoder testbench around the model | 0 | 0 | `logic` |
| decoder and model outputs unknown after reset | 0 | 0 | `logic_reset` |
| setup slack, slow / fast Liberty, 5% derate | ≥ 0 | 9.33 / 9.69 ns | `flow` |
| hold slack, slow / fast Liberty, 5% derate | ≥ 0 | 0.688 / 0.226 ns | `flow` |
| detailed-route violations | 0 | 0 | `flow` |

The carry ramp does not step backwards: the dump side of every switch pair is held at vref,
and the largest backward excursion within any one-code step into 2 pF is 0.21 LSB. Full-scale
steps into 2 pF no longer move backwards past 1 LSB at the locked corners (0.84 LSB at most,
read on the settling bench's own 2 ns points, which a 0.5 ns step matches within 0.007 LSB at
the three corners; the earlier copy linearized to 1 ns read 0.73). A lighter load lets both
move further back for a few nanoseconds after the edge, and the steps stay monotonic. The output
amplifier sinks a copy of the dump current from out, its first stage is a folded cascode with
cascode compensation, and isum carries 3 pF; that removed the first circuit's glitch in the
first 3 ns of a step (11.0 LSB). Its pair's tail now sits below the folding sinks, so neither
cascode cuts off while out slews, where at commit 0fa64c3 the end of the slew up fell by up to
95 LSB, and a 7.5 kOhm and 3 pF branch from n1 to vss damps the local loop that the copy's
step made ring (doc/design.rst, Output amplifier: folded cascode and dump copy;
doc/failures.rst, Dump side, gives the five attempts). At four of the eleven crossing corners
of `make crossings` the steps still move back 1.3 to 2.5 LSB, and signoff/pending lists that.
The same amplifier keeps the superposition residual, the bound that lets 256-code DNL and INL
be built from 21 measured codes, within 0.0074 LSB across 16 mismatch samples at ff_hot,
where the first amplifier reached 0.0285 LSB against its 0.02 LSB bound. Its costs are a wider
zero-scale spread across mismatch than the first amplifier's (3σ 5.8 to 7.4 mV, against 1.8 to 3.8 mV) and some 120 uA
more supply current; the output loop's phase margin is 73.7 to 82.6 degrees. The model's
half-way crossing is within 2 ns of the transistors at every corner.

The planted faults are caught: sink_length on the extracted array's own DNL (array_dnl) in
signoff/idac_array.toml and again on the model's DNL, compensation_branch on the output
loop's phase margin, thermometer_edge by the decoder testbench, and cascode_via by LVS
in signoff/idac_array.toml. The three faults of the resistor pair are caught in
signoff/idac_rpair.toml: rref_short by LVS, rfb_jumper (one R_fb string's jumpers lengthened
in the map that netlist and layout share) by the nominal ratio row, and ref_row_shift (an R_ref
row one row too high) by the gradient row.

The mismatch rows run 16 samples at each corner in CI, on the extracted array and resistor
pair: the specification's rows at tt and the project rows named `_extremes` at ss_cold and
ff_hot. `make mismatch` adds 32 samples at each corner with another seed (3.9 minutes on the 8
cores). One of its samples misses a row: sample 70021 at ss_cold reads 10.35 mV of zero scale
against ±10 mV (8.49 mV at tt), and signoff/pending lists it until the output amplifier is sized
for offset. Every other sample met every row. doc/design.rst gives the 3σ spreads.

| Row, across mismatch | Limit | tt, CI (16) | ss_cold, CI (16) | ff_hot, CI (16) | tt, seed 7 (32) | ss_cold, seed 7 (32) | ff_hot, seed 7 (32) |
|---|---|---|---|---|---|---|---|
| DNL | ≤ 0.5 LSB | 0.199 | 0.235 | 0.169 | 0.205 | 0.242 | 0.172 |
| INL | ≤ 1 LSB | 0.298 | 0.354 | 0.246 | 0.248 | 0.290 | 0.225 |
| zero scale | ±10 mV | 5.24 mV | 6.88 mV | -4.64 mV | 8.49 mV | 10.35 mV (missed) | 6.53 mV |
| gain error | ±3% | 0.70% | 0.71% | 0.68% | 0.91% | -1.00% | 0.91% |
| superposition residual | ±0.02 LSB | -0.0018 | 0.00083 | -0.0074 | -0.0029 | -0.00092 | -0.0128 |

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

    make sim        # linearity bench at tt: DNL, INL, zero scale, gain error and superposition
    make layout     # the drawn unit-sink array and resistor pair, build/gds/idac_array.gds and idac_rpair.gds
    make crossings  # each block's shortest bench at the crossing corners (not in CI)
    make mismatch   # the linearity bench across 32 more mismatch samples (seed 7) at each corner (not in CI)
    make reference  # the whole-DAC decks that CI ran before, and settling on a 0.5 ns step (not in CI)
    make compare    # a CI run's figures against those of make reference, row by row (not in CI)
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
| benches/dac/ | whole-DAC decks and the operating points of idac_core for the static rows (the ramp_full segments, ramp, linearity, model_codes, model_step and the earlier decks that make reference runs are typed out by decks.py, which also types the block bench unit_pair), reference.toml for make reference, and the script that types the mismatch table |
| benches/blocks/ | one deck for each block bench, the crossing corners and the script that types their tables |
| benches/logic/ | the testbenches of the decoder and the model, and the decoder through bridges and drivers in ngspice |
| measure/ | INL and DNL, ramp steps, settling and phase margin from the benches' output, the resistor pair's and the array's errors under a gradient, the ramp_full, model and logic commands, and their ngspice and Icarus helpers |
| doc/ | design notes, datasheet (its table typed by datasheet_table.py, its plots drawn by plots.py), review findings, failures, plots, bench_times.py, which types the table of bench times below from a run's folders, and compare_runs.py, which holds one run's figures against another's |
| signoff/ | idac.toml (the whole DAC), idac_array.toml (the drawn array) and idac_rpair.toml (the drawn resistor pair) with their locked limits, and the pending list |
| tests/ | pytest known-answer tests, their cases and the planted faults |

## Run time

`.ci/run` on a clean clone of commit 504d082, with an empty HOME and TERM unset, run as
`/usr/bin/time -v bash .ci/run` on this machine's 8 cores with nothing else running, exited 0
after 19.7 minutes of wall time and 135.5 minutes of user CPU time (1.3 of system time).
It gave SIGNOFF PASS for signoff/idac.toml, signoff/idac_array.toml and signoff/idac_rpair.toml,
with signoff/pending listing the backward excursion at four crossing corners and one sample of
`make mismatch` at ss_cold, which no CI row judges. The CI run of commit b062e73 took 289 minutes of user CPU time, and this one is held to
150.

CI's time is its total CPU time divided by the cores, because signoff keeps every core busy
with one ngspice thread a run, and the longest run (a carry ramp, 10.4 minutes) is short
against the whole. From the CPU time, the same CI would take about 70 minutes on 2 cores and
35 on 4, against the 19.7 measured on 8; those two figures are estimates, not runs. That is
within CI's 120-minute limit on 2 cores, and under the 30-minute aim on 8.

The same CI on a clean clone of commit c388f79, which changed documents alone, run the same way
on a later machine of the same kind (8 cores, nothing else running), exited 0 with SIGNOFF PASS
for the three configurations after 35.2 minutes of wall time and 230.3 minutes of user CPU time
(3.8 of system time), over the 150 held. It made the same 271 runs, and every figure of the
tables above came out the same, but each bench took about 1.7 times as long (doc/bench_times.py
on its folders gives 278.8 minutes of runs against 162.1, the flow 2.3 against 0.9 and a
linearity run 33 s against 19 s), so the machine was slower, not the work larger. From that CPU
time, 2 cores of such a machine would take about 117 minutes, an estimate and not a run, which
leaves little of CI's 120-minute limit.

The table is typed by doc/bench_times.py from that run's folders. A run is one ngspice or
Icarus process (the model and ramp_full commands run several), and its minutes are its wall
time with every core busy, so they add up to more than the user CPU time. Each bench's share
is of the total, faults and the two drawn blocks' configurations included. A new bench states
what it adds to this table.

| Bench | Runs | Minutes of runs | Share | Longest run |
|---|---|---|---|---|
| ramp_full | 4 | 36.1 | 22.3% | 9.4 |
| ramp | 3 | 31.0 | 19.1% | 10.4 |
| settling | 9 | 22.9 | 14.1% | 2.8 |
| startup | 12 | 17.5 | 10.8% | 1.9 |
| linearity | 51 | 15.9 | 9.8% | 0.5 |
| model | 18 | 7.0 | 4.3% | 1.0 |
| supply_step | 3 | 6.3 | 3.9% | 2.1 |
| stability | 9 | 4.5 | 2.8% | 0.8 |
| model_ramp | 12 | 3.4 | 2.1% | 1.0 |
| dump_loop | 6 | 2.7 | 1.7% | 0.7 |
| supply | 3 | 2.5 | 1.5% | 0.8 |
| decoder_cosim | 3 | 1.8 | 1.1% | 0.6 |
| dump_dc | 6 | 1.3 | 0.8% | 0.4 |
| flow | 1 | 0.9 | 0.6% | 0.9 |
| v2i_startup | 6 | 0.5 | 0.3% | 0.1 |
| driver_tran | 3 | 0.3 | 0.2% | 0.3 |
| tia_dc | 6 | 0.2 | 0.1% | 0.1 |
| array_dc | 6 | 0.2 | 0.1% | 0.0 |
| v2i_dc | 9 | 0.1 | 0.0% | 0.0 |
| logic | 1 | 0.0 | 0.0% | 0.0 |
| unit_pair | 2 | 0.0 | 0.0% | 0.0 |
| logic_reset | 1 | 0.0 | 0.0% | 0.0 |
| all benches of idac | 174 | 155.1 | 95.6% |  |
| fault compensation_branch (stability) | 9 | 3.0 | 1.8% | 0.5 |
| fault sink_length_model (model_ramp) | 12 | 3.5 | 2.1% | 1.1 |
| fault thermometer_edge (logic) | 1 | 0.0 | 0.0% | 0.0 |
| idac_array, its benches and faults | 9 | 0.3 | 0.2% | 0.1 |
| idac_rpair, its benches and faults | 66 | 0.3 | 0.2% | 0.0 |
| total | 271 | 162.1 | 100% | |


What brought it down, each with a recorded run against the earlier decks (doc/design.rst, CI
run time):

- The static rows and the model's 17 codes are operating points of idac_core, with the
  starting guesses of every later point taken from the first, so a linearity run takes 11 to
  30 s instead of 3 to 9 minutes. The superposition rows read the same runs, and the
  superposition bench went. The linearity bench now runs 16 samples at every corner, 51 runs
  in 15.9 minutes, where its 19 runs took 146.4 and the superposition bench's 32 took 79.6.
- ramp_full lets its step grow to 100 ns while a code is held, since its rows read only
  settled samples, and the carry ramp to 10 ns, the widest gap its backward measure accepts.
- The settling bench holds each step 3 us where it held 4, with its settling times within
  1.5 ns of the earlier deck's, and reads its backward excursion on the simulator's own 2 ns
  points. That reads more than the earlier copy linearized to 1 ns, and within 0.007 LSB of a
  0.5 ns step at the three corners.
- The stability bench's eight ac analyses and the model's current sweep start from the same
  guesses, so only their first operating point takes gmin stepping.

Most of what is left is the clock edges of the whole-DAC transients: a rising edge takes about
100 time points of well under a nanosecond while the decoder, its bridges and the driver
latches switch. ramp_full, ramp, settling and startup are 66% of the run minutes. `make
reference` runs the earlier decks outside CI, and `make compare` holds a CI run against them.
