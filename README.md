# doortrim-idac

doortrim-idac is an 8-bit segmented current-steering DAC with a transimpedance output, on
SKY130. It sets the reference of the buck and LDO rails of a power-management chip during
dynamic voltage scaling. The output is 0.6 V at code 0 and rises 2.75 mV a code to 1.30 V at
code 255, from a supply of 1.62 to 1.98 V and from -40 to 125 C, with no trim.

The gain is set by ratios only. A converter forces vref across R_ref and mirrors that current
down to 16 reference units, which set the gate of 255 matched unit sinks. The decoder steers
15 segments of 16 units and 4 binary elements into the summing node, and the output amplifier
returns the sum through R_fb, a resistor of the same pieces as R_ref.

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
 idac_dump holds the dump node at vref and sinks a copy of the dump current from out
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated with the kit's
models by `signoff sim signoff/idac.toml BENCH --corner CORNER` on this repository. The model
and the decoder's flow are not built yet, so they have no figures. signoff/pending lists what
is not yet met or built. Where a row runs at several temperatures, codes or supply ramps, the
worst value is given.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| ramp_full, smallest step of codes 0 to 255 | ≥ 0.5 LSB | 0.993 | tt only | tt only | `ramp_full` |
| ramp, smallest step of codes 112 to 144 and back | ≥ 0.5 LSB | 0.994 | 0.993 | 0.994 | `ramp` |
| DNL | ≤ 0.5 LSB | 0.013 | 0.011 | 0.016 | `linearity --samples 0` |
| INL | ≤ 1 LSB | 0.020 | 0.017 | 0.027 | `linearity --samples 0` |
| zero scale | ±10 mV | -0.20 mV | -0.21 mV | -0.13 mV | `linearity --samples 0` |
| gain error | ±3% | -0.20% | -0.26% | -0.20% | `linearity --samples 0` |
| settling, code 0 to 255 | ≤ 2 us | 0.50 us | 0.46 us | 0.56 us | `settling` |
| phase margin, output loop, codes 0 and 255 | ≥ 50° | 78.6° | 82.6° | 74.5° | `stability` |
| phase margin, converter loop | ≥ 50° | 77.1° | 78.8° | 75.2° | `stability` |
| start-up to code 128 settled | ≤ 10 us | 2.96 us | 3.13 us | 2.71 us | `startup` |
| supply current at 1.8 V, 27 C | ≤ 0.8 mA | 0.473 mA | 0.436 mA | 0.529 mA | `supply` |
| shift for a 100 mV supply step (stretch) | ≤ 0.5 LSB | 0.045 | 0.053 | 0.038 | `supply_step` |

The mismatch rows run 16 samples. At tt they are judged by `signoff run` in CI; `make
mismatch` repeats them at ss_cold and ff_hot. Every sample met every row, and the worst of
each is below (schematic; tt from the CI run, the others from `make mismatch`).

| Row, across mismatch | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DNL | ≤ 0.5 LSB | 0.19 | 0.22 | 0.16 |
| INL | ≤ 1 LSB | 0.27 | 0.31 | 0.24 |
| zero scale | ±10 mV | -3.92 mV | -3.97 mV | -3.81 mV |
| gain error | ±3% | -1.61% | -1.81% | -1.48% |

The per-block margin rows of signoff/idac.toml are judged by `signoff run` in CI.
doc/design.rst gives the unit-sink sizing and the block figures, doc/design_review.rst the
review findings and the runs that cover them, and doc/failures.rst the design failures met so
far.

## Tools

The project needs `signoff`, the sign-off tool installed on this machine, together with
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout and the SKY130 kit under
$PDK_ROOT. No registry serves these in the versions used here, so `.ci/run` checks for each and
stops with a message naming any that is missing. It installs make, patch, python3 and pip from
Debian, and pytest and (where the system has none) the klayout Python module from PyPI.
`signoff run` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every item that failed is listed in signoff/pending.

Every configuration sets ngspice's KLU solver. The extracted array's coupling capacitors made
the default solver's factorisation 26 times slower, with the same results.

## Use

    make sim        # linearity bench at tt: DNL, INL, zero scale and gain error
    make layout     # the drawn unit-sink array, build/gds/idac_array.gds
    make crossings  # each block's shortest bench at the crossing corners (not in CI)
    make mismatch   # linearity across mismatch: 32 samples at tt, 16 at ss_cold and ff_hot (not in CI)
    make test       # everything CI runs: build, pytest, signoff run on each configuration, pending list

Each target builds what it needs from source (the array netlist and layout, the generated decks
and the decoder for Icarus). `.ci/run` installs what it can and calls `make test`.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, idac.sp the top level; idac_array.sp is typed out by array.py |
| layout/ | array.py draws the unit-sink array with klayout.db, plot.py makes doc/array.png |
| rtl/ | the decoder in SystemVerilog |
| benches/ | ngspice decks (ramp_full, ramp, linearity and unit_pair are typed out by decks.py), the crossing corners and the scripts that type the crossing and mismatch tables |
| measure/ | INL and DNL, ramp steps, settling and phase margin from the benches' output |
| signoff/ | idac.toml (the whole DAC) and idac_array.toml (the drawn array) with their locked limits, and the pending list |
| tests/ | pytest known-answer tests, their cases, the decoder's Icarus self-check and the planted faults |

## Run time

Before the long benches were written, a 20 us slice of ramp_full (22 us simulated, codes 0 to
20 after reset) took 210.8 s of wall time at tt with the tolerances the decks use. The whole
ramp_full bench took 1583 s (26.4 min) at tt, while a mismatch run of the linearity bench
shared the cores, so ramp_full's `minutes` in signoff/idac.toml is 53, twice that. The ramp
bench took 483 s at tt, 499 s at ss_cold and 545 s at ff_hot with the machine otherwise idle.
CI runs several decks at once, and in the mismatch runs of the linearity bench, eight decks on
eight cores, each deck took about twice its time alone, so ramp's `minutes` is 36: twice its
slowest corner, doubled for that load.
`make test` from a clean clone, run by `.ci/run` with an empty HOME on this machine's 8 cores,
took 27.5 minutes and ended in SIGNOFF OPEN, with only the rows of signoff/pending open.
