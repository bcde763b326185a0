doortrim-idac datasheet
=======================

doortrim-idac is an 8-bit segmented current-steering DAC with a transimpedance output, on
SKY130. It sets the reference of a buck or LDO rail during dynamic voltage scaling. The output
is 0.6 V at code 0 and rises 2.75 mV a code to 1.30 V at code 255, from a supply of 1.62 to
1.98 V and from -40 to 125 C, with no trim. A code is registered on the rising edge of a 1 MHz
clock and reaches the output within 2 us.

The gain is set by ratios only. A converter forces vref across R_ref and mirrors that current
down to 16 reference units, which set the gate of 255 matched unit sinks. The decoder steers 15
segments of 16 units and 4 binary elements into the summing node, and the output amplifier
returns the sum through R_fb. R_fb and R_ref are drawn as one pair of the same pieces, with
their centres on one point::

               vref 0.6 V
      +-----------+----------------------------------------------+
      v                                                          v (+)
    idac_v2i --48 uA--> 6:1 mirror --8 uA--> idac_bias --vbn,vcn--> idac_array --isum--> idac_tia --> out
                                                                    255 unit sinks        R_fb
    code[7:0], clk, rst_n --> idac_decoder --> 19 x idac_driver (switch pair to isum or dump)
                                               idac_dump holds the dump side at vref

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground, the star of the array rails and the other blocks' returns
   * - vref
     - input
     - 0.6 V reference. It sets both the unit current and the zero-scale output, and the DAC
       draws no DC current from it.
   * - clk
     - input
     - 1 MHz clock. The code is registered on the rising edge, and the switch drivers follow
       while the clock is high.
   * - rst_n
     - input
     - asynchronous reset, active low. It clears the decoder and steers every element to the
       dump side, so the output goes to the zero-scale level.
   * - code[7:0]
     - input
     - output code, most significant bit code7
   * - out
     - output
     - 0.6 V + code · 2.75 mV, for a load of up to 2 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - temperature (C)
     - -40
     - 27
     - 125
   * - vref (V), from a source of up to 100 Ohm
     -
     - 0.6
     -
   * - clock (MHz)
     -
     - 1
     -
   * - load on out (pF)
     -
     -
     - 2

The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 125 C, low). Rows that are cheap to run also reach -40 and 125 C
at every corner, and each block's shortest bench was run once at the crossings of process,
passives, supply and temperature (doc/design.rst, Crossings).

Characteristics
---------------

The table gives every row of the specification, from the CI run of commit 504d082. Minimum and
maximum are taken over the three corners and every temperature, supply or code that the row
reaches, and typical is the value at tt and 27 C. A mismatch row gives the worst of its samples.
The analog figures come from the kit's transistor models with the schematic blocks, the
extracted unit-sink array and the extracted resistor pair. The model row compares the real-number model with separate operating
points of the transistor circuit at the 17 codes and a whole-circuit transient of the step from 0
to 255, the logic rows come from the RTL in Icarus, and the flow rows from the
decoder routed through the sky130hd OpenROAD flow.

.. include:: datasheet_rows.rst

Notes on the table:

- Full-scale steps into 2 pF move against their direction by at most 0.84 LSB at the three
  corners at -40 and 125 C, read on the simulator's own points, and one-code steps, such as
  the midscale carry, by at most 0.21 LSB; the project holds both to 1 LSB. A lighter load
  lets both move further back for a few nanoseconds after the edge, and the steps stay
  monotonic. At four of the eleven crossing corners
  that ``make crossings`` runs (sf at -40 and 125 C, ff with high passives and ss with low
  passives at -40 C) the amplifier's step bench reads 1.3 to 2.5 LSB a few tens of
  nanoseconds after the edge, and the project lists it as open (doc/design.rst, Crossings).
- The superposition residual, code 255 against code 240 with the four binary steps added, is
  within 0.0074 LSB across 16 mismatch samples at each corner, so the 256-code DNL and
  INL that the linearity bench builds from 21 measured codes hold (bound 0.02 LSB).
- Noise was not simulated.

Timing
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - From
   * - clock edge to switch, t_d (ns)
     - 0.471
     - 0.618
     - 0.399
     - driver_tran
   * - slew rate of out, the line through 20% and 50% of a full-scale step (V/us)
     - 2.44
     - 2.03
     - 2.70
     - tia_step
   * - settling, 0 to 255 (us)
     - 1.04
     - 1.21
     - 0.88
     - settling
   * - settling, 255 to 0 (us)
     - 0.44
     - 0.55
     - 0.33
     - settling

Settling is timed from the clock edge that registers the code to the last crossing of a
0.5 LSB band. The worst of -40, 27 and 125 C is given for the step up, and of -40 and 125 C
for the step down. The figures come from the CI run of commit 504d082. rst_n is released
without regard to clk, and a release next to an edge can delay the first code by one cycle.

Supply current and area
-----------------------

The supply current at 1.8 V and 27 C over the three process corners is 0.58 to 0.71 mA at
code 0 and 0.39 to 0.45 mA at code 255, in the CI run of commit 504d082. At code 0 the
elements' current flows from vdd through the dump buffer's follower, and the output amplifier
sinks a copy of it from out; at code 255 it flows from out through R_fb.

Two blocks are drawn: the unit-sink array, 101.8 by 275 um (27,995 um²), and the resistor
pair, 42.45 by 116.66 um (4,952 um²). The devices of the other blocks (converter, bias, output
amplifier, dump buffer and 19 drivers) add up to about 53,400 um² of gate, resistor and
capacitor area, mostly the converter's mirror and the output amplifier's capacitors, and we
estimate them at 80,000 um² once drawn.
The decoder routes in a core of 49 by 49 um. The DAC should therefore take about 0.12 mm².

Curves
------

The curves below are drawn by doc/plots.py from the recorded runs named in each caption.

.. figure:: transfer_model.png

   Transfer function of the real-number model at the three corners, from the parameters that
   the model bench wrote in the CI run of commit 504d082.

.. figure:: linearity_extracted.png

   DNL and endpoint INL of all 256 codes on transistors with the extracted array and resistor
   pair, built by measure/linearity.py from the linearity bench's own runs at the three corners
   and its 16 mismatch samples at tt, in the CI run of commit 504d082. These are the runs that
   the DNL and INL rows judge.

.. figure:: linearity_model.png

   DNL and endpoint INL of all 256 codes from the real-number model, at the three corners
   (the CI run of commit 0fa64c3) and for 8 mismatch samples at tt (``make
   datasheet-samples`` on the same circuit). The samples draw mismatch in the model's block
   benches, including the extracted array and resistor pair.

.. figure:: settling_extracted.png

   Full-scale steps up and down into 2 pF on transistors with the extracted array and resistor
   pair, settling bench at each corner's own temperature (the CI run of commit 504d082).

.. figure:: array.png

   The drawn unit-sink array (layout/plot.py).

.. figure:: rpair.png

   The drawn resistor pair, R_ref in the second row from each end and R_fb in the other five
   (layout/plot.py).

Model
-----

model/idac_model.sv is the real-number model for the chip's simulations. It contains the
product's decoder, so its registers and reset are those of the RTL, and it reads one parameter
file given by ``+parameters=FILE``. The files model/idac_model.CORNER.txt hold the parameters
of each corner as the model bench wrote them in the CI run of commit 504d082, and
model/ideal.txt the ideal ones. At the 17
major-carry codes the model agrees with the transistors within 0.057 LSB, and its step
crosses half way within 2 ns of theirs. doc/design.rst gives its equation and the
bench that makes each parameter.
