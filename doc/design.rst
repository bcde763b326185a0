Design
======

doortrim-idac turns an 8-bit code into a voltage from 0.6 V to 1.3 V in 2.75 mV steps. A
converter forces vref across a res_high_po resistor R_ref and mirrors that current down to
the array's reference units. The reference units set vbn, which every unit sink in the array
shares. The decoder's thermometer and binary outputs steer the selected units into the summing
node isum, and the output amplifier holds isum at vref and returns the sum through R_fb, a
resistor of the same pieces as R_ref. The output is

    V(out) = vref + code · I_unit · R_fb,  I_unit = vref / (6 · 16 · R_ref),

so one LSB is vref · (R_fb / R_ref) / 96 = 0.6 V · (11/5) / 480 = 2.75 mV, and the gain depends
on ratios only.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
   * - idac_v2i
     - folded-cascode OTA, 400 um lvt follower, 6:1 cascoded lvt PMOS mirror, OTA and cascode
       biases, start-up
   * - idac_bias
     - vcn diode, the tail sink for the output amplifier, wiring of iref to the reference units
   * - idac_array
     - 255 unit sinks and 16 reference units on a 16 by 17 site map, with met1 source rails
       (typed out by cells/array.py)
   * - idac_rails
     - met2 row runs from each row's rail pin to the vss star, and the return branches of the
       other blocks
   * - idac_driver
     - latched differential switch pair, open while the clock is high, cleared by rst_n
   * - idac_tia
     - two-stage OTA with a folded-cascode lvt input stage, cascode compensation, summing-node
       clamp and a cascoded copy of the dump current sunk from out
   * - idac_rpair
     - R_ref (two strings of ten res_high_po pieces) and R_fb (five strings of eleven), drawn
       as one block (typed out by cells/rpair.py)
   * - idac_dump
     - two-stage lvt-input amplifier and NMOS follower that hold the dump node at vref

Unit-sink sizing
----------------

The DAC this one replaces used short-channel binary sources on one shared rail, and its
midscale carry went backwards when slow and cold. Here every unit is the same cascoded
nfet_01v8 sink, and its size comes from three constraints.

**Matching.** With the sink's gate overdrive set by gm/ID, the relative current error of one unit
is

    σ(ΔI/I) = (gm/ID) · A_VT / sqrt(W·L).

The worst DNL is at a major carry, where 16 units of a segment replace the 15 binary units, so
its sigma is σ(ΔI/I) · sqrt(31) LSB. The endpoint INL is largest near midscale at
σ(ΔI/I) · sqrt(128 · 127 / 255) ≈ 8 · σ(ΔI/I) LSB. We aim for a 3σ DNL of 0.2 LSB and a 3σ INL
of 0.3 LSB, which leaves room under the ±0.5 LSB and ±1 LSB limits and near the INL stretch
row. That needs σ(ΔI/I) ≤ 1.2% per unit.

**Headroom.** isum sits at vref, 0.6 V. The sink, its cascode, the switch and the rail drop
share it. A sink in moderate inversion needs a V_DS of roughly 2/(gm/ID) to stay saturated, and
the cascode in weak inversion about 4 kT/q more. Lower gm/ID shrinks the area for a given
σ(ΔI/I), but raises the sink's V_DSsat. The stack is tightest at ff_hot, where the unit current
is highest (low resistors) and the threshold lowest, so the cascode gate, and with it the
sink's drain, falls.

**Rail drop.** A source voltage error ΔV on one unit moves its current by gm · ΔV, a relative
error of (gm/ID) · ΔV. At 9.4 S/A, 0.2 mV of rail drop between any two units is 0.19% of a
unit, a sixth of its random sigma, and it is a smooth gradient that the common-centroid map
cancels to first order. Each row has its own source rail, divided between its sites by the
drawn met1 resistors, with its pin at the array's right-hand edge. The rail network is in every
simulation.

**Choice.** We chose W = 1.1 um, L = 10 um (11 um²) at 0.5 uA, which puts the sink at 9.4 S/A
at tt. The length also gives the cascode enough output resistance for the summing node's swing.
At 5 S/A the same σ would need a quarter of the area, but the sink's V_DSsat of about 0.4 V would
not fit beside the cascode in 0.6 V. At 15 S/A the area grows by 2.5 times for about 80 mV of
margin that the stack does not need.

.. list-table:: Unit sink, measured (schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - A_VT of nfet_01v8 at W = 1.1 um
     - 3.6 to 4.1 mV·um
     - ``signoff sim signoff/idac.toml unit_pair --corner tt --samples 2``, 48 pairs a sample
   * - σ(ΔI/I) of one unit
     - 1.00 to 1.02%
     - same run
   * - gm/ID and V_DSsat at 0.5 uA
     - 9.39 S/A, 0.187 V
     - same run, first device
   * - predicted σ(ΔI/I), (gm/ID)·A_VT/sqrt(WL)
     - 1.0 to 1.2%
     - from the figures above
   * - sink V_DS less V_DSsat, tt / ss_cold / ff_hot
     - 0.106 / 0.090 / 0.124 V
     - ``array_dc``, with isum held at vref
   * - cascode V_DS less V_DSsat, tt / ss_cold / ff_hot
     - 0.22 / 0.29 / 0.125 V
     - ``array_dc``
   * - source spread across the array at full scale
     - 0.040 mV at tt
     - ``array_dc``

With σ(ΔI/I) = 1.0%, the 3σ DNL at a major carry is 3 · sqrt(31) · 1.0% = 0.17 LSB and the 3σ
midscale INL is 0.24 LSB. The 16-sample mismatch run of the linearity bench at tt (schematic,
in the CI run of ``signoff run signoff/idac.toml``) gave a largest DNL of 0.19 LSB and a
largest INL of 0.27 LSB over all 16 samples, as expected from these sigmas.

``make mismatch`` repeats the 16-sample run at the two extreme corners (schematic,
``signoff sim signoff/idac.toml linearity --corner CORNER --samples 16``). Every sample met
every row:

.. list-table::
   :header-rows: 1

   * - Figure, worst of 16 samples
     - ss_cold
     - ff_hot
   * - DNL
     - 0.22 LSB
     - 0.16 LSB
   * - INL
     - 0.31 LSB
     - 0.24 LSB
   * - zero scale
     - -3.97 mV
     - -3.81 mV
   * - gain error
     - -1.81%
     - -1.48%

The gain errors spread with a sigma of 0.54% at ss_cold and 0.42% at ff_hot, or 1.6% and 1.3%
at 3σ. The cold figure is above the 1.3% random total of the budget below; a sigma from 16
samples is uncertain by about a fifth, and 1.6% at 3σ still leaves the ±3% limit with margin.

The runs above are of the schematic array before the converter and dump-side repairs. On the
extracted array, with the circuit of commit 757c83b, every sample of four runs met every row:

- the 16 samples at tt of the CI run (``signoff run signoff/idac.toml`` by ``.ci/run`` on a
  clean clone of commit 7116aa5, the same circuit);
- ``make mismatch``'s 32 samples at tt with seed 7 (``signoff sim signoff/idac.toml linearity
  --corner tt --samples 32 --seed 7 --out build/mismatch/tt``);
- its 16 samples at ss_cold and 16 at ff_hot (``--corner ss_cold --samples 16`` and
  ``--corner ff_hot --samples 16``, with their own --out folders).

The table is typed by benches/dac/mismatch_table.py from the four runs' spec/values.csv. DNL and
INL are the magnitudes that the rows judge, so their 3σ is that of the magnitudes about their
mean. Zero scale is in mV and gain error in %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - dnl_mismatch, worst
     - dnl_mismatch, 3 sigma
     - inl_mismatch, worst
     - inl_mismatch, 3 sigma
     - zero_scale_mismatch, worst
     - zero_scale_mismatch, 3 sigma
     - gain_error_mismatch, worst
     - gain_error_mismatch, 3 sigma
   * - tt, CI seed
     - 16
     - 0.155
     - 0.0809
     - 0.253
     - 0.124
     - -2.44
     - 3.13
     - -1.01
     - 1.47
   * - tt, seed 7
     - 32
     - 0.209
     - 0.108
     - 0.252
     - 0.139
     - 2.21
     - 3.6
     - -1.49
     - 1.68
   * - ss_cold
     - 16
     - 0.183
     - 0.0939
     - 0.291
     - 0.145
     - -2.48
     - 3.14
     - -1.18
     - 1.59
   * - ff_hot
     - 16
     - 0.13
     - 0.0705
     - 0.218
     - 0.106
     - -2.34
     - 3.09
     - -1
     - 1.37

The 32 samples at tt give a 3σ gain spread of 1.68% against the 1.47% of the CI's 16, and
the largest DNL rises from 0.155 to 0.209 LSB. Both are within what 16 samples let us expect
of their spread, and every figure keeps at least 0.29 LSB, 7.5 mV and 1.5% from its limit.

With the drawn resistor pair (the circuit of commit 13b7f1d), the CI run of that commit and
``make mismatch`` gave the table below, typed the same way. One of the 32 samples at tt with
seed 7 stopped in the simulator (doc/failures.rst, Benches), and signoff records no sample
values for a run with a failure, so the script reads that run's samples from their run folders
and counts the failed one. Every completed sample met every row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - dnl_mismatch, worst
     - dnl_mismatch, 3 sigma
     - inl_mismatch, worst
     - inl_mismatch, 3 sigma
     - zero_scale_mismatch, worst
     - zero_scale_mismatch, 3 sigma
     - gain_error_mismatch, worst
     - gain_error_mismatch, 3 sigma
   * - tt, CI seed
     - 16
     - 0.195
     - 0.125
     - 0.315
     - 0.179
     - -1.32
     - 1.83
     - -0.548
     - 1.01
   * - tt, seed 7
     - 31 of 32, 1 failed
     - 0.204
     - 0.101
     - 0.252
     - 0.134
     - 2.77
     - 3.79
     - -1.01
     - 1.42
   * - ss_cold
     - 16
     - 0.233
     - 0.146
     - 0.365
     - 0.209
     - -1.33
     - 1.85
     - -0.692
     - 1.19
   * - ff_hot
     - 16
     - 0.162
     - 0.105
     - 0.272
     - 0.15
     - -1.24
     - 1.81
     - -0.561
     - 0.862

The 3σ gain spread falls from 1.37 to 1.68% to 0.86 to 1.42%, as the resistor line of the
budget falls from 0.95% to 0.49%. DNL and INL move with the new draws of the array, within
what 16 or 32 samples let us expect. The largest DNL is 0.233 LSB and the largest INL
0.365 LSB, both at ss_cold, which leaves 0.27 and 0.63 LSB to the limits. The superposition
residual of these samples exceeds its 0.02 LSB bound in 2 of the 31 at tt (0.0210 LSB at
most) and in 6 of the 16 at ff_hot (0.0285 LSB at most), and in none at ss_cold. This was
R24, which the output amplifier of the section Output amplifier: folded cascode and dump copy
closes; these figures are from the first output amplifier.

With the folded-cascode output amplifier and its dump copy (the circuit of commit 0fa64c3), the
CI run of that commit and ``make mismatch``, which now runs the superposition bench beside the
linearity bench (``signoff sim signoff/idac.toml linearity superposition --corner CORNER``),
gave the table below, typed the same way. The CI row reads the tt samples of that run's
values.csv, whose superposition samples at ff_hot are the same draws as those of ``make
mismatch`` at ff_hot. Every sample met every row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - dnl_mismatch, worst
     - dnl_mismatch, 3 sigma
     - inl_mismatch, worst
     - inl_mismatch, 3 sigma
     - zero_scale_mismatch, worst
     - zero_scale_mismatch, 3 sigma
     - gain_error_mismatch, worst
     - gain_error_mismatch, 3 sigma
     - superposition_mismatch, worst
     - superposition_mismatch, 3 sigma
   * - tt, CI seed
     - 16
     - 0.199
     - 0.122
     - 0.298
     - 0.174
     - 5.42
     - 5.94
     - -0.669
     - 1.05
     - -0.00167
     - 0.00132
   * - tt, seed 7
     - 32
     - 0.205
     - 0.0997
     - 0.244
     - 0.128
     - 8.59
     - 6.82
     - 0.83
     - 1.21
     - -0.0018
     - 0.00106
   * - ss_cold
     - 16
     - 0.236
     - 0.144
     - 0.353
     - 0.206
     - 6.63
     - 6.58
     - -0.828
     - 1.21
     - 0.000853
     - 0.00101
   * - ff_hot
     - 16
     - 0.168
     - 0.101
     - 0.245
     - 0.145
     - 4.73
     - 5.48
     - 0.602
     - 0.916
     - -0.00782
     - 0.00476

DNL, INL and gain error move with the draws, as before. The superposition residual stays
within 0.0078 LSB of zero in every sample at every corner, where the first amplifier reached
0.0285 LSB. The zero-scale spread is three to four times wider than with the first amplifier:
3σ of 5.5 to 6.8 mV against 1.8 to 3.8 mV, and 8.59 mV in one of the 32 samples at tt with
seed 7, 1.4 mV from the limit. That is the folded-cascode stage's offset (section Output
amplifier: folded cascode and dump copy), and it is the margin that the amplifier should
win back first.

With the tail below the folding sinks and the n1 damping branch (the circuit of commit
6b919af), ``make mismatch`` gave the table below (81.5 minutes on the 8 cores, every sample
met every row). The CI's own 16 samples at tt are in the README, from the CI run that it
names.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - dnl_mismatch, worst
     - dnl_mismatch, 3 sigma
     - inl_mismatch, worst
     - inl_mismatch, 3 sigma
     - zero_scale_mismatch, worst
     - zero_scale_mismatch, 3 sigma
     - gain_error_mismatch, worst
     - gain_error_mismatch, 3 sigma
     - superposition_mismatch, worst
     - superposition_mismatch, 3 sigma
   * - tt, seed 7
     - 32
     - 0.205
     - 0.0994
     - 0.248
     - 0.129
     - 8.49
     - 7.44
     - 0.906
     - 1.24
     - -0.0029
     - 0.00181
   * - ss_cold
     - 16
     - 0.235
     - 0.144
     - 0.354
     - 0.206
     - 6.88
     - 7.44
     - 0.708
     - 1.21
     - 0.00083
     - 0.00088
   * - ff_hot
     - 16
     - 0.169
     - 0.102
     - 0.246
     - 0.147
     - -4.64
     - 5.77
     - 0.679
     - 0.927
     - -0.00739
     - 0.00411

The zero-scale spread widened by about a tenth, to a 3σ of 7.44 mV at tt (seed 7) and at
ss_cold and 5.77 mV at ff_hot, as the amplifier's own offset across 40 samples at tt, 125 C
went from a σ of 2.00 to 2.15 mV; its systematic part fell (zero scale without mismatch
0.47 mV at tt against 0.76). The worst sample is again the 32 at tt with seed 7, at
8.49 mV, 1.5 mV from the limit. DNL, INL, gain error and superposition move within what new
draws let us expect, and superposition stays within 0.0074 LSB.

Since the linearity bench takes operating points, CI runs its 16 samples at every corner, and
``make mismatch`` draws 32 others (seed 7) at each (``signoff sim signoff/idac.toml linearity
--corner CORNER --samples 32 --seed 7``, 3.9 minutes on the 8 cores). The CI run of commit
e4eff57 and ``make mismatch`` on the same circuit gave the table below. The CI rows at ss_cold
and ff_hot are the project rows named ``_extremes``. One sample failed a row: sample 70021 at
ss_cold reads 10.35 mV of zero scale, against the specification's ±10 mV. It is the draw that
reads 8.49 mV at tt, the worst of the 32 there, and its offset grows when cold. It stands in
signoff/pending until the output amplifier is sized for offset (section Output amplifier:
folded cascode and dump copy, whose folding sinks and mirror carry most of the offset). Every
other sample met every row, and the superposition residual stays within 0.0128 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - dnl_mismatch, worst
     - dnl_mismatch, 3 sigma
     - inl_mismatch, worst
     - inl_mismatch, 3 sigma
     - zero_scale_mismatch, worst
     - zero_scale_mismatch, 3 sigma
     - gain_error_mismatch, worst
     - gain_error_mismatch, 3 sigma
     - superposition_mismatch, worst
     - superposition_mismatch, 3 sigma
   * - tt, CI
     - 16
     - 0.199
     - 0.122
     - 0.298
     - 0.174
     - 5.24
     - 6.57
     - 0.705
     - 1.06
     - -0.00178
     - 0.00126
   * - ss_cold, CI
     - 16
     - 0.235
     - 0.144
     - 0.354
     - 0.206
     - 6.88
     - 7.44
     - 0.708
     - 1.21
     - 0.000832
     - 0.000881
   * - ff_hot, CI
     - 16
     - 0.169
     - 0.102
     - 0.246
     - 0.147
     - -4.64
     - 5.77
     - 0.679
     - 0.927
     - -0.00739
     - 0.00411
   * - tt, seed 7
     - 32
     - 0.205
     - 0.0994
     - 0.248
     - 0.129
     - 8.49
     - 7.44
     - 0.906
     - 1.24
     - -0.0029
     - 0.00181
   * - ss_cold, seed 7
     - 32
     - 0.242
     - 0.117
     - 0.29
     - 0.152
     - 10.4
     - 8.4
     - -1
     - 1.41
     - -0.000921
     - 0.00127
   * - ff_hot, seed 7
     - 32
     - 0.172
     - 0.0822
     - 0.225
     - 0.11
     - 6.53
     - 6.67
     - 0.912
     - 1.09
     - -0.0128
     - 0.00678

Array layout plan
-----------------

The site map has 17 columns and 16 rows. Sites are taken in point-symmetric pairs about the
centre, nearest first. The 15 binary units (8, 4, 2, 1) take the innermost pairs, with the single
unit of bin0 beside one spare site. The 15 segments and the reference group then take the
remaining pairs in turn, so each group of 16 spans every distance from the centre and a linear
gradient cancels in each. The drawn array adds a ring of dummy units, which the schematic
leaves out.

Drawn array
-----------

layout/array.py draws the array with klayout.db into build/gds/idac_array.gds (``make layout``).
It takes the site map and the sink size of every site from cells/array.py, whose per-site size
function ``unit_size(row, column)`` also sizes the schematic, so the netlist and the drawing
cannot disagree.

Every site holds one unit in the same orientation, with the current flowing up the column. The
sink's source row sits under its row's rail, then come the 10 um sink gate, the mid node (sink
drain and cascode source joined in li), the 1 um cascode gate and the drain. The sink gate is
contacted on its right and the cascode gate on its left. A contacted p-tap strip runs beside
every column through the whole array, within 1 um of every n-diffusion of that column, and
meets a tap ring above and below the array, where vsub is labelled. No tap inside the array has
a contact up to met1, so no source rail touches vsub. A ring of dummy units surrounds the array,
and the spare site holds a dummy too. Every dummy terminal is tied to the tap in li.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn
   * - site pitch
     - 4.0 um along a row, 15.0 um between rows
   * - sink, cascode
     - nfet_01v8 W = 1.1 um L = 10 um, W = 2 um L = 1 um
   * - units and dummy ring
     - 76 um by 270 um (19 by 18 sites)
   * - whole cell, with the element buses
     - 101.8 um by 275 um, 27,995 um²

Each row's sink sources sit on a met1 rail 2 um wide. Each site keeps a 1 um patch of plain met1,
and all rail metal between two patches, and from the last patch to the pin, is drawn under the
met1 resistor marker (GDS 68/13). Magic extracts each marked piece as
sky130_fd_pr__res_generic_m1, and LVS matches it with the schematic's resistor of the same size.

.. list-table::
   :header-rows: 1

   * - Resistor
     - w
     - l
     - Between
   * - ``rr_{row}_{column}``
     - 2 um
     - 3 um
     - the patches of neighbouring sites
   * - ``rp_{row}``
     - 2 um
     - 5.5 um
     - the patch of column 16 and pin rail{row}

The pin of each row sits at the right-hand end of the row, on the array's edge, because a met1
run from the middle column would have to cross the rails of the other rows. The drawn run ends
at the edge, and everything beyond it is still the estimate in the rail network. With every unit
on, the rail drop between the first and last unit of a row works out by hand at about 13 uV at
tt (0.125 ohm/sq, 0.5 uA a unit).

The wiring above the rails runs in met2 and higher. vbn and vcn each have a met2 line down every
column, joined by a met2 bar above the array (vbn) or below it (vcn). Each unit's drain rises in
a met2 stub to its element's met3 track in that row. A track is drawn only from its element's
met4 bus, left of the array, to the last unit of that element in the row. Every port is labelled
on its metal in the top cell: the rails on met1, vsub on the tap ring's met1, vbn and vcn on
met2, and the 20 elements on their met4 buses.

.. figure:: array.png
   :width: 40%

   The drawn array from build/gds/idac_array.gds (drawn layout), made by ``make layout`` and
   ``python3 layout/plot.py``. Diffusion is green, poly red, met1 blue, met1 under the resistor
   marker yellow, met2 magenta, met3 cyan and met4 grey.

We checked a 3 by 3 tile (``python3 layout/array.py --tile 7 3 7 3``) before the whole array.
The results below are for the whole array.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, Magic full rules and the kit's KLayout deck
     - no error
     - ``signoff run signoff/idac_array.toml --only drc,lvs,pex``
   * - LVS
     - 814 devices and 39 ports match (542 transistors, 272 rail resistors)
     - same run
   * - kit's KLayout deck sky130A.lydrc, on one thread
     - no error
     - ``klayout -b -r`` on a copy of the deck with ``threads(1)``
   * - extraction
     - 684 nfet_01v8 (271 unit pairs and 71 dummy pairs with every terminal on vsub), 272
       res_generic_m1, 3.49 pF of wiring capacitance in 7,292 capacitors
     - ``signoff extract signoff/idac_array.toml idac_array``
   * - array_dnl, extracted array, no mismatch
     - 0.0040 LSB at worst over tt, ss_cold and ff_hot
     - ``signoff run signoff/idac_array.toml``

The extracted netlist has the schematic's port order. Its wiring capacitance per net is given
below. The schematic of the first circuit estimated 42 fF on a segment's node.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
   * - seg0 to seg14
     - 146 to 206 fF
   * - ref
     - 151 fF
   * - bin3, bin2, bin1, bin0
     - 91, 64, 59, 50 fF
   * - vbn
     - 1.21 pF
   * - vcn
     - 0.73 pF

Resistor pair
-------------

R_ref and R_fb set the gain together, so both are made of one res_high_po piece (w = 1.41 um,
l = 9.65 um, 2.5 kOhm at tt) and drawn as one block, idac_rpair. R_ref is two strings of ten
pieces in parallel (12.5 kOhm) and R_fb five strings of eleven (5.5 kOhm), so the ratio is
exactly 11/25 in whole pieces. At full scale every string carries 24 to 25.5 uA, so every piece
sees about 60 mV.

The first circuit made R_ref of five pieces in series. In the model set that signoff simulates
a piece mismatches by about 0.68%, so five pieces against R_fb's 55 gave σ(R_fb / R_ref) of
0.32%, 0.95% of gain error at 3σ, the largest random term of the gain budget. Twenty pieces of
the same value bring the prediction to 0.18%, and the 16 samples of ``rpair_gain`` gave 0.164%
on the extracted pair.

The pieces, their wiring and the ports are typed out by cells/rpair.py, which layout/rpair.py
also reads, so netlist and drawing share one map, as for the array.

**Placement.** Each string fills one row, and the seven rows run fb, ref, fb, fb, fb, ref, fb
from the bottom. The two R_ref rows lie two row pitches either side of the middle, where their
mean height and mean square height (0 and 4 in row pitches) equal those of the five R_fb rows,
so a linear gradient in y cancels, and so does a parabolic one. Every row is symmetric about the
centre line, which cancels a gradient in x. A dummy piece closes both ends of every row, with
its heads strapped in li to a contacted p-tap ring that is labelled body. LVS drops the dummies
as shorted.

**Wiring.** Extraction keeps capacitance only and gives each piece the resistance of its drawn
length, so any wiring that is not marked would be invisible to every simulation. Every jumper,
lead and bus is therefore drawn under the resistor marker of its layer, extracted as a
res_generic resistor and matched by LVS against the same resistor in the schematic.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Layer
     - w, l
     - Between
   * - ``rj_{string}_{index}``
     - li, marker 67/13
     - 2 um, 0.48 um
     - neighbouring heads, alternately at the top and the bottom of the row
   * - ``rl_{string}_left``, ``rl_{string}_right``
     - met1, marker 68/13
     - 1 um, 2.9 um (R_fb) or 6.8 um (R_ref)
     - a string's end head, over the dummy, and its bus
   * - ``rb_{port}_{index}``
     - met2, marker 69/13
     - 2 um, 4.6 to 36.6 um
     - the taps and the pin of one bus

A jumper is about 3 ohm, and a string of N pieces has N - 1 of them, so both resistors carry
nearly the same share of wiring per piece. Each bus has its pin at the block's middle height,
so that the bus resistance in series with each resistor stays near 1 ohm. The drawn wiring
raises both resistors by 0.12%. The converter's I_ref fell and R_fb rose by that much in
``v2i_dc`` and ``tia_dc`` at tt, before and after the pair was drawn, and with no mismatch the
ratio error is -0.0003% to -0.0011% over the three corners at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn
   * - piece pitch
     - 1.89 um along a row, 16 um between rows, as the kit's generator spaces them
   * - rows
     - 13 pieces (R_fb) and 12 pieces (R_ref), dummies included
   * - buses
     - met2 2 um wide, 14 um (fb) and 17 um (ref) either side of the centre line, R_fb's
       top and R_ref's top on the left
   * - whole cell, with the tap ring
     - 42.45 um by 116.66 um, 4,952 um²

.. figure:: rpair.png
   :width: 30%

   The drawn resistor pair from build/gds/idac_rpair.gds (drawn layout), made by ``make
   layout`` and ``python3 layout/plot.py build/gds/idac_rpair.gds --output doc/rpair.png
   --width 380 --height 1000``. Poly is red with the resistor bodies dark red, jumpers orange,
   met1 blue and met2 under its resistor marker purple.

**Gradient.** measure/gradient.py takes the strings from the extracted netlist, joining nets
through the wiring resistors and naming each piece by its schematic nets, and places each
piece at the centre of its drawn body in the GDS. It prints the change of R_fb / R_ref under a
linear gradient of 1% of piece resistance across the block, in x and in y. The same
measure on the extracted array (bench array_gradient of signoff/idac_array.toml) places each
unit by walking its row's marked met1 source rail from the row's pin, one resistor a site, and
names it by the element net on its cascode's drain; it builds the 256 codes from unit currents
under a 1% gradient across the array. One unit of seg0 traded with one of seg14 leaves 0.006 to
0.007 LSB (tests/test_gradient.py), so the rows hold 0.005 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - DRC, Magic full rules and the kit's KLayout deck
     - no error
     - ``signoff run signoff/idac_rpair.toml`` in the CI run of commit 13b7f1d
   * - LVS
     - 171 devices and 5 ports match (75 pieces, 68 jumpers, 14 leads, 14 bus segments),
       14 dummies dropped as shorted
     - same run
   * - extraction
     - 89 res_high_po_1p41 pieces, 96 res_generic wiring resistors, 140 fF of wiring
       capacitance
     - same run
   * - R_ref, R_fb, no mismatch
     - 12.19 and 5.364 kOhm at tt, -40 C; 14.92 and 6.565 at ss_cold, 125 C; 10.50 and
       4.618 at ff_hot, -40 C
     - ``signoff sim signoff/idac_rpair.toml rpair_ratio --samples 0``
   * - ``rpair_nominal``, ratio error with no mismatch (limit ±0.2%)
     - -0.0011% worst, over the three corners at -40 and 125 C
     - the CI run
   * - ``rpair_gain``, 16 samples at tt (limit ±3%)
     - -0.38% to +0.18%, σ 0.164%
     - same run
   * - ``rpair_gain_extremes``, 16 samples at ss_cold and at ff_hot
     - -0.38% to +0.18%
     - same run
   * - ``rpair_gradient_x``, ``rpair_gradient_y`` (limit ±0.01%)
     - 2e-14% and -1.3e-8%
     - same run
   * - ``array_gradient_dnl_x``, ``_inl_x``, ``_dnl_y``, ``_inl_y``, the extracted array under
       a 1% gradient (limit 0.005 LSB)
     - 0.0013 and 0.0012 / 0.0003 and 0.0003 LSB, from bin0 and the spare site
     - ``signoff run signoff/idac_array.toml``, work tree of this change (the site map is
       unchanged since the CI run of 13b7f1d)

The mismatch draws of res_high_po do not depend on the process corner, so the samples at the
extreme corners give nearly the same ratio errors as at tt.

Three planted faults guard the pair. rref_short straps one R_ref piece in met1 in the layout
script, and LVS finds a piece, a jumper and two nets fewer. rfb_jumper types the jumpers of the middle
R_fb string in cells/rpair.py as li detours 0.29 um wide and 1 um high, about 100 ohm each, so
LVS passes on the regenerated netlist and layout, while ``rpair_nominal`` reads +0.57% to
+0.77%. rpair_gain, at ±3%, would not have seen it. ref_row_shift types the upper R_ref row one
row higher, and ``rpair_gradient_y`` reads -0.116% where LVS and both ratio rows pass.

Gain error budget
-----------------

The gain error is measured against the ideal ratio (R_fb / R_ref) / 96, so only mismatch and
systematic error in the current path count.

.. list-table::
   :header-rows: 1

   * - Contribution
     - 3σ or systematic
   * - 16 reference units against the 255 array units, 3 · 1.0% · sqrt(1/16 + 1/255)
     - 0.77%
   * - one 6:1 mirror output, 4000 um² units (idac_v2i at ss_cold)
     - 0.53%
   * - converter OTA offset over 0.6 V, 400 um² lvt pair (I_ref sigma 0.21% in 16 samples of
       ``v2i_dc`` at tt)
     - 0.6%
   * - R_fb against R_ref, 55 and 20 pieces of res_high_po (σ 0.164% in the 16 samples of
       ``rpair_gain`` on the extracted pair at tt)
     - 0.49%
   * - random total, root sum of squares
     - 1.2%
   * - converter loop gain, 77 dB in ``v2i_loop`` at tt
     - below 0.05%
   * - mirror and amplifier systematic error (0.08% and -0.22% at tt in v2i_dc and tia_dc)
     - 0.3%
   * - total against the ±3% limit
     - 1.5%

An earlier plan counted the reference units at 0.3%, but sixteen units against the array give
0.77% at 3σ, and a small mirror unit would have given several percent. The mirror units were
made 2000 um² each to hold it at 0.75%, and later doubled to 4000 um² (two devices a unit) to
halve their current density for the follower's headroom, which brings it to 0.53%. The
resistor line stood at 0.35% until the pieces' mismatch was read from the model set that signoff
simulates. With R_ref of five pieces it was 0.95%, which made the random total 1.5%, and the
drawn pair's twenty pieces bring it to 0.49%. The 16-sample mismatch run at tt in the CI run of
commit 13b7f1d, with the drawn pair, gave gain errors from -0.55% to +0.36%.

Headroom of the amplifiers
--------------------------

Both amplifiers work with their inputs at 0.6 V. A standard pfet_01v8 pair would need its tail
above a 1.62 V supply when slow and cold, so both pairs are lvt PMOS in their own n-wells tied
to the tail. The converter uses a folded-cascode single-stage OTA, so its output can reach the
gate of the follower at every corner, and the follower is 400 um wide so it stays in weak
inversion. The mirror diode's cascode sits inside the diode loop, so the follower drain stays
one V_SG below vdd and the diode drain matches the output drains. Each of these margins is a
row of signoff/idac.toml (v2i_tail_margin, v2i_ota_margin, v2i_ceiling_margin,
v2i_follower_margin, v2i_diode_margin, v2i_mirror_margin, tia_tail_margin,
tia_second_stage_margin, array_sink_margin and array_cascode_margin), at least 50 mV at every
corner and at -40 and 125 C.

Output amplifier and settling
-----------------------------

A full-scale step pulls 127.5 uA from isum, while R_fb can give at most 109 uA before out moves.
isum falls and the sinks leave saturation. A clamp in the output amplifier sources into isum in
proportion to the pair's imbalance (30 times the excess over a 17 uA threshold). The second
stage carries 180 uA so that it can source the full-scale current. The nulling resistor is one
2.5 kOhm piece, above 1/gm of the second stage at full scale, with a 9.8 pF MIM capacitor for a
4 MHz crossover. The figures of this section are those of the first circuit, before the dump
buffer; the section Output amplifier: folded cascode and dump copy gives the amplifier as it
is now. In the whole-circuit settling bench at tt (schematic,
``signoff sim signoff/idac.toml settling --corner tt``, -40, 27 and 125 C) the clamp holds isum
at 0.18 to 0.22 V, vbn moves by 14 to 20 mV, and the output slews at 2.3 to 3.3 V/us.

.. list-table:: Whole circuit at tt (schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - settling, zero to full scale, -40 / 27 / 125 C
     - 0.28 / 0.33 / 0.50 us
     - ``signoff sim signoff/idac.toml settling --corner tt``
   * - phase margin, output loop
     - 78.6 to 83.8 degrees
     - ``stability`` at tt, codes 0 and 255, -40 to 125 C
   * - phase margin, converter loop
     - 77.1 to 78.1 degrees
     - same run
   * - start-up, ramp end to code 128 settled
     - 1.74 to 2.96 us
     - ``startup`` at tt, -40 and 125 C, 1 us and 1 ms ramps

Settling is slower on the extracted array, 0.66 to 1.08 us over the corners and temperatures
in the CI run of commit 97e7867, against 0.31 to 0.41 us for the schematic array at tt
(``signoff sim signoff/idac.toml settling --schematic --corner tt``). The difference is vbn,
which we compared by writing out vbn, vcn and out from the two runs' tt, 27 C decks. The step
kicks vbn down by 16 mV on the schematic array and 20 mV on the extracted one, through the
capacitance from the falling element nets to the bias lines, while vcn falls by some 120 mV.
On the schematic array vbn then recovers with a time constant near 100 ns and is within
0.10 mV at 400 ns. On the extracted array it recovers about 2.5 times slower, because its gate
wiring and coupling add capacitance to the same reference-unit drive, and it overshoots by
1.8 mV at 300 ns. With about 2.9 LSB of output for each millivolt of vbn at full scale, out
stays 3.3 LSB high at 400 ns and reaches 0.5 LSB at 0.85 us at tt, 27 C. A stiffer vbn drive
would shorten this tail. We keep the present drive, because the worst case leaves 0.92 us of
the 2 us limit.

Output amplifier: folded cascode and dump copy
----------------------------------------------

The section above describes the first output amplifier. The present one keeps its bias
mirror, 180 uA load and summing-node clamp, and changes five things, for the full-scale
glitch (R14) and for superposition when hot (R24): the four below, and the slewing repair of
the part after them.

**Why the residual grew when hot.** Each block of a scratch copy of the superposition bench
was replaced by an ideal one at ff_hot (extracted array and pair, the other blocks from their
schematics). With an ideal output amplifier and an ideal dump buffer the residual fell from
0.018 LSB to 2e-6 LSB, so the array, converter and drivers add nothing. The first amplifier's
first stage had a DC gain near 55 at ff, 125 C (gm 0.22 mS of the pair against 4 to 5 uS at
n1, most of it the pair's own output conductance, which changed with n1). Its second stage
carried 208 uA at code 0 and 51 uA at code 255, so n1 moved from 0.578 V to 0.456 V and isum
from 0.5999 V to 0.5976 V, on a curve: code 255 then sat lower than code 240 with the binary
steps of codes 1 to 8 added (+0.034 LSB). The same second-stage current returned through
rblocks, the ground run of R_ref, the bias and the converter, whose 0.3 mV of change with the
code moved the reference current (-0.015 LSB). A stiff rblocks alone raised the residual to
0.033 LSB. At tt and ss_cold the first stage's gain is higher and the residual stayed near
0.013 and 0.011 LSB.

**The changes.**

* A folded-cascode first stage: the pair's drains fold into NMOS sinks that carry 14 to
  16 uA more than the pair, NMOS cascodes pass that on, and an lvt PMOS mirror with a cascode
  on its output side loads n1. The mirror's cascode gate is two diodes below vdd, replicas of
  the mirror device and of its cascode, so the output device sits near the diode's own V_SD
  at every corner and the systematic offset stays within 1.4 mV. The DC loop gain is 78 to
  86 dB (``tia_loop``), and isum moves by some 20 uV from code 0 to 255 at ff_hot, where it
  moved by 2.2 mV.
* A copy of the dump current, sunk from out. The dump follower's drain current is full scale
  less the summing-node current, plus the dump keep-alive, so with its copy drawn from out
  the output stage carries a near-constant current at every code (21 to 66 uA over the
  corners, against 51 to 208 uA), and on a full-scale step out is pushed the right way
  within nanoseconds. The follower draws through a PMOS diode in idac_dump, whose gate line
  copy reaches idac_tia. Half the current crosses to the NMOS side, and both NMOS devices sit
  under cascodes at one V_DS, so they can be 0.25 um long and fast while their ratio holds;
  the output sinks through its cascode, so it no longer loads out with the code, the failure
  of the third attempt (doc/failures.rst).
* 3 pF on isum. A zero-delay ideal copy still left 3.1 LSB at ff, 125 C, because the
  follower's current rises only as the dump node dips, so the copy lags isum's rise of some
  0.25 V/ns. With 3 pF, isum rises at about 40 mV/ns and the copy keeps up.
* Cascode compensation. The 9.8 pF capacitor returns from out into the folding node fold_a
  through the 2.5 kOhm piece, so its current reaches n1 through the cascode and cannot pass
  ahead of the second stage. A 14.4 pF Miller capacitor on n1, which the summing-node
  capacitor's pole needed, left 56.5 degrees at ff, 125 C and slowed settling to 1.58 us at
  ss_cold, 125 C; the cascode compensation gives 93 to 97 degrees and the first circuit's
  settling times.
* A return run of its own. idac_tia, with the copy, returns through rtia, a second run like
  rblocks, so the code-dependent part of its current no longer moves the ground of R_ref.

The supply current at code 0 rises by some 120 uA (the copy's NMOS half and the folded
branches), to 0.630 mA at tt and 0.705 mA at ff, 27 C, against the 0.8 mA limit.

**Slewing: a tail below the sinks, and n1 damped.** In the circuit of commit 0fa64c3 the
pair's whole tail (45 uA at tt) exceeded a folding sink (37 uA). While out slewed up on a
full-scale step both folding cascodes cut off and n1 was held by nothing; as isum came back
the mirror turned on, n1 rose from 0.42 to 0.70 V within 20 ns, and the second stage pulled
out down by up to 0.26 V (95 LSB at ss_cold, 125 C). Two changes close it.

* The tail is 30 uA (3 times the bias diode, from 4.5), below the 37 uA sinks, so the
  cascode on either side always carries at least the difference, 7 uA at tt. n1 keeps the
  mirror feeding it and the cascode drawing from it through the slew, and spans 0.12 to
  0.20 V during the step up, against 0.30 to 0.60 V before (``tia_step`` at the three
  corners at -40 and 125 C, scratch copies with n1 saved). To keep gm, the input devices are three times as wide
  (225/2, 450 um^2 each), near weak inversion: gm/ID 19 at ss_cold, -40 C and 13 at ff_hot,
  125 C. The cascodes and the mirror are widened with the branch current (22 uA at tt, from
  14.5) to keep their densities, the mirror cascode's two replica diodes are 20 um wide
  instead of 28, which brings the amplifier's systematic offset to -0.5 to +1.4 mV over the
  corners at -40 and 125 C (``tia_dc``; 0.5 to 1.4 mV before, 0.9 to 2.0 mV with the wider
  mirror and the old replicas), and the clamp's sense device is 2/15 of the isum-side branch
  against a 2 uA threshold, so the clamp still opens only near the branch's new floor. A first
  cut that raised the sinks to 60 uA and kept the 45 uA tail closed the dip as well, but
  every device of the folding branch then carried 2.6 times its current, and the amplifier's
  offset across 40 mismatch samples at tt, 125 C rose from a σ of 2.00 to 2.96 mV, with a
  systematic 2.8 to 7.0 mV; it was not kept. The circuit kept gives a σ of 2.15 mV on the
  same 40 samples (scratch copies of ``tia_dc`` with the kit's mismatch switched on, seeds 2
  to 41).
* A damping branch, 7.5 kOhm (three 2.5 kOhm pieces) and 3 pF in series, from n1 to vss.
  With the cascodes on, the step no longer fell at the slew's end, but it gave back the dump
  copy's fast lead within the first 10 ns (17 to 35 LSB in ``tia_step``): the second stage
  and the compensation branch form a local loop through n1 and out that rang near 100 MHz,
  and the copy's step excites it. The branch makes n1 resistive at that frequency and leaves
  0.32 to 0.84 LSB up and 0.25 to 0.70 LSB down in ``tia_step`` (doc/failures.rst, Dump
  side, gives the sweep of the resistor). Its corner, 7 MHz, lies above the loop's crossover, where its 3 pF is small
  against n1's Miller capacitance.

On the whole DAC, runs of ``signoff sim signoff/idac.toml BENCH --corner CORNER`` on the work
tree before commit 6b919af gave: full-scale steps moving backwards by 0.49 to 0.74 LSB
(ss_cold, 125 C) and settling in 0.75 to 1.21 us up and 0.28 to 0.55 us down (settling, at
the three corners, in a tree whose mirror-cascode replicas were still 28 um wide); the output
loop's phase margin 73.7 to 82.6 degrees at crossovers of 2.3 to 4.3 MHz (stability; 92.7 to
96.9 degrees before, the cost of the faster pair and of the damping branch); a supply current
of 0.707 mA at ff, 27 C (supply; 0.705 mA before: the lower tail gives back what the wider
folding branch takes); superposition within -0.0089 LSB across 16 mismatch samples at ff_hot
and -0.0018 LSB at tt (superposition, the ff_hot run with the 28 um replicas); and -15.7 to
7.6 degrees with the compensation fault's patch applied (stability, a patched copy of the
tree). The table below gives the CI run.

**What it costs across mismatch.** The folding sinks xfa and xfb carry 37 uA each at tt at a
gm/ID near 12.5 (gm 0.47 mS against the input device's 0.25 mS), so their threshold
mismatch reaches the input 1.9 times over and sets most of the amplifier's random offset;
the PMOS mirror adds 0.75 times its own. The zero-scale spread of the CI's 16 samples at tt
grew from a 3σ of 1.83 mV with the first amplifier (CI run of 13b7f1d) to 5.94 mV (mean
+0.87 mV, worst +5.42 mV), and ``make mismatch`` gave 3σ of 6.82 mV at tt with seed 7, with
one of its 32 samples at +8.59 mV, and 6.58 and 5.48 mV at ss_cold and ff_hot (section
Unit-sink sizing). Every sample is within the ±10 mV limit, but with little to spare. Longer,
narrower folding sinks at a lower gm/ID would win most of it back, at the cost of the
folding nodes' headroom at ss_cold; that change was not made or run here. The systematic
offset also grew, to 2.52 mV at the crossing fs, 125 C, 1.62 V (section Crossings), where the
first amplifier had 0.48 mV at most; with a 3σ random offset of 5.9 mV on top, zero scale
there would come within some 1.6 mV of its limit, so the offset is the first thing to win
back in this amplifier. These are the figures of commit 0fa64c3. With the slewing repair the
systematic offset is -0.18 to 2.09 mV over the crossings (sf, -40 C) and the zero-scale
spread a tenth wider, 3σ of 5.8 to 7.4 mV with 8.49 mV in the worst of 32 samples at tt
(section Unit-sink sizing), so the offset is still the thinnest margin of the amplifier.

The table gives the CI run of commit 59e41a7 (``signoff run signoff/idac.toml`` by
``.ci/run`` on a clean clone), the circuit of commit 6b919af, except where a row names another
run. The figures in brackets are those of the CI run of commit 0fa64c3, with the 45 uA tail
and no damping branch.

.. list-table:: Output amplifier with folded cascode and dump copy (extracted array and pair)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - superposition residual, no mismatch, tt / ss_cold / ff_hot
     - -0.0011 / +0.0001 / -0.0052 LSB (-0.0009 / +0.0001 / -0.0047; first circuit 0.013 /
       0.011 / 0.018)
     - row ``superposition``, from the linearity bench
   * - superposition residual, 16 mismatch samples at tt / at ff_hot
     - -0.0018 to -0.0002 / -0.0074 to -0.0026 LSB (-0.0017 to -0.00002 / -0.0078 to
       -0.0025; first circuit up to 0.0285 LSB at ff_hot)
     - row ``superposition_mismatch``, superposition bench
   * - full-scale steps, backward excursion, every corner at -40 and 125 C
     - 0.45 to 0.73 LSB (tt, -40 C) (9.7 to 95 LSB, a fall at the end of the slew up)
     - row ``settling_backward``, settling bench
   * - settling, 0 to 255 and 255 to 0, every corner
     - 0.75 to 1.21 us and 0.28 to 0.55 us (0.75 to 1.18 and 0.28 to 0.54)
     - rows ``settling`` and ``settling_down``
   * - phase margin, output loop, every corner at -40, 27 and 125 C
     - 73.7 to 82.6 degrees, crossover 2.3 to 4.3 MHz (92.7 to 96.9 degrees, 2.9 to 5.1 MHz)
     - row ``pm_output``, stability bench
   * - amplifier alone: phase margin, DC loop gain, crossover
     - 76.5 to 85.6 degrees, 76.3 to 84.4 dB, 3.1 to 4.0 MHz (94.1 to 95.7 degrees, 78.9 to
       86.4 dB, 4.2 to 4.9 MHz)
     - ``signoff sim signoff/idac.toml tia_loop`` at each corner, work tree before commit
       6b919af with the mirror-cascode replicas still 28 um wide (no row; not in CI)
   * - margins, amplifier and dump buffer, every corner at -40 and 125 C
     - tail 0.219 V, second stage 0.164 V, dump buffer 0.105 V (0.132, 0.163, 0.105)
     - rows ``tia_tail_margin``, ``tia_second_stage_margin`` and ``dump_margin``
   * - supply current at 1.8 V, 27 C, tt / ss_cold / ff_hot
     - 0.632 / 0.582 / 0.707 mA (0.630 / 0.581 / 0.705; first circuit 0.511 / 0.472 / 0.571)
     - row ``supply_current``
   * - zero scale across 16 mismatch samples at tt, worst and 3σ
     - +5.24 mV and 6.57 mV (+5.42 and 5.94; first circuit -1.32 and 1.83 mV)
     - row ``zero_scale_mismatch``

The settling bench has since read its backward excursion on the simulator's own points rather
than on a copy linearized to 1 ns, and the same circuit reads 0.62 to 0.84 LSB at the same
places in the CI run of commit 504d082 (section CI run time). The superposition samples now
come from the linearity bench, at every corner.

Drivers and timing
------------------

The decoder registers the code on the rising clock edge. Every driver latch is open while the
clock is high, so the switches follow within about a nanosecond of the registered outputs, and
the latches hold through the low half. Each driver's switch pair is sized with its element
(W = 0.21 um a unit, at least 0.84 um), so the on switch drops the same few millivolts for every
element. rst_n clears every latch to the dump side. In the benches the decoder runs in Icarus
through d_cosim, and its outputs reach the drivers through bridges whose levels follow vdd, with
0.2 ns edges.

Dump side
---------

An element that is not steered into isum is steered into the dump node, which idac_dump holds
at vref. The element's cascode drain therefore sits at the same voltage on both sides of its
switch pair, and switching an element moves no charge into isum. The first circuit took the
dump switches to vdd, so an off element sat near 1.0 V and emptied into isum when it was
steered in, which moved out backwards by 13.6 LSB on the full-scale step at tt.

idac_dump is a two-stage amplifier with an lvt PMOS input pair (W/L 20/1, each device in its own
n-well tied to the tail), an NMOS mirror load, an NMOS second stage and a Miller capacitor of
2 pF with a 5 kOhm nulling resistor. The second stage drives the gate of a 40/0.5 nfet_01v8_lvt
follower whose source is the dump node. The follower sources every element current on the dump
side, 0 to 127.5 uA, and a 10 uA sink keeps it conducting at code 255. vref reaches only the
gate of one input device, so the buffer draws no current from the vref pin. Its currents are
mirrored from the gate line of the output amplifier's bias diode (0.5 uA per square), so they
follow the converter. It adds about 40 uA to the supply, because the element current on the
dump side was already drawn from vdd by the first circuit.

.. list-table:: Dump buffer (schematic blocks, extracted array)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - phase margin, codes 0 and 255, every corner at -40 and 125 C
     - 72.9 to 80.6 degrees (crossover 3.2 to 6.7 MHz)
     - ``signoff sim signoff/idac.toml dump_loop --corner tt,ss_cold,ff_hot``
   * - DC loop gain
     - 59.7 to 67.5 dB
     - same run
   * - smallest V_DS less V_DSsat, codes 0 and 255, every corner at -40 and 125 C
     - 0.105 V (input pair at ff_hot, 125 C)
     - ``signoff sim signoff/idac.toml dump_dc --corner tt,ss_cold,ff_hot``
   * - dump node less isum
     - 1.1 to 1.8 mV
     - same run
   * - current drawn from the vref pin
     - 0 (the model has no gate current)
     - same run

The loop-gain bench (benches/blocks/dump_loop.sp) breaks the loop at the inverting input with Tian's
probe and runs on the whole core with the latches open, so its load is the real array and
drivers at codes 0 (all 255 units on the dump side) and 255 (none). measure/loopgain.py reads
the margin. The DC bench (benches/blocks/dump_dc.sp) prints the margin of the tail, pair, second
stage, sink and follower at both codes.

The backward excursion of out is measured on the simulator's own time steps within each step's
window, never on the 1 us grid that the ramp decks sample. For an upward step it is how far out
falls below any level it has already reached in the step, and for a downward step how far it
rises above one; levels past the step's final value count only up to that value, so the return
from an overshoot is not counted (measure/settling.py, with known-answer tests on the first
circuit's step, on a step with a dip in the middle of its slew and on synthetic steps). The
first version measured only from the value at the clock edge, which was enough for the first
circuit's glitch but missed a dip of 95 LSB at the end of the slew in the folded-cascode
amplifier (doc/failures.rst). The figures below were taken with the first version. The
settling bench steps 0 to 255 at 3.01 us and back to 0 at 7.01 us.

.. list-table:: Backward excursion and settling (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - carry ramp, largest backward excursion (LSB)
     - 0.04
     - 0.08
     - 0.05
   * - step 0 to 255, backward excursion (LSB)
     - 3.10
     - 2.38
     - 4.07
   * - step 255 to 0, backward excursion (LSB)
     - 8.46
     - 6.19
     - 11.42
   * - settling, 0 to 255 (us)
     - 0.41
     - 0.50
     - 0.33
   * - settling, 255 to 0 (us)
     - 0.44
     - 0.54
     - 0.36

The settling figures are the worst of -40, 27 and 125 C from ``signoff sim signoff/idac.toml
settling --schematic --corner tt,ss_cold,ff_hot``, and the worst backward excursions are at
125 C. The ramp runs at each corner's own temperature, at ss_cold and ff_hot from the same
command with ``ramp``, and at tt from the same bench before the extracted array was switched
in. With the dump node held, the carry ramp moves backwards by a
small fraction of an LSB, where the first circuit moved 1.78 LSB at 127 to 128. The full-scale
steps still move backwards for about 3 ns, because the output amplifier answers isum's move a
few nanoseconds late (doc/failures.rst). The first circuit's upward step read 13.6 LSB at tt,
27 C on the same measure. These figures are those of the first output amplifier; the present
one moves backwards by 0.73 LSB at most in the CI run of commit 0fa64c3 by the same first
measure, but by up to 95 LSB at the end of its slew by the present one (section Output
amplifier: folded cascode and dump copy), and ``settling_backward`` is unmet and listed.

The supply row reads 0.512, 0.473 and 0.571 mA at tt, ss_cold and ff_hot (``signoff sim
signoff/idac.toml supply --corner tt,ss_cold,ff_hot``, with the extracted array), against
0.473, 0.436 and 0.529 mA on the schematic array before the dump buffer. The linearity bench at tt is unchanged (DNL 0.012 LSB, INL
0.021 LSB, zero scale -0.20 mV, gain error -0.20%, ``signoff sim signoff/idac.toml linearity
--schematic --corner tt --samples 0``), and the vref pin stays at 0.6 V.

With the dump buffer in place the other whole-circuit rows still hold (schematic,
``--schematic --corner tt,ss_cold,ff_hot``). pm_output reads 79.4 to 94.0 degrees and
pm_converter 76.3 to 80.1 degrees at -40, 27 and 125 C. Start-up to code 128 takes 1.74 to
4.60 us, the longest with the 1 us supply ramp at 125 C. That is about 1.5 us more than the
figures in the README, but the converter changed in the same period, so the share of each
change is not known. driver_tran and decoder_cosim take a dump stand-in of their own (a source
at vref through 1 kOhm and 10 Ohm) and meet their rows at the three corners.

Crossings
---------

The locked corners pair slow with cold and fast with hot. We also run each block's shortest
bench once at the crossings of the specification's ranges, outside CI, with their own corners
in benches/blocks/crossings.toml:

- ss at 125 C and 1.62 V with high passives, ff at 125 C and 1.62 V with low passives, ff at
  -40 C and 1.98 V with low passives;
- ss with low passives and ff with high passives, each at -40 C and 125 C;
- sf and fs with typical passives, at -40 C and 125 C.

Where the range leaves the supply free we take 1.62 V, because every stack of the converter
and the amplifiers hangs from vdd, while the sink stack under isum is set by vref and does not
see the supply. Figures come from the schematic blocks with the extracted array and resistor
pair, on the circuit of commit 6b919af (``make crossings`` in the work tree before the commit,
which differed from it only in comments, and which runs ``signoff sim
benches/blocks/crossings.toml v2i_dc v2i_loop tia_dc tia_loop tia_step array_dc driver_tran
v2i_startup rpair_ratio --out build/crossings -j 3``). Each column is named after the row of
signoff/idac.toml or signoff/idac_rpair.toml whose bound applies, and a value that misses it is
marked. The tables below are typed by benches/blocks/crossings_table.py from the run's
spec/values.csv (``python3 benches/blocks/crossings_table.py build/crossings/spec/values.csv``).

The first run of the landed circuit missed three project bounds, all in the converter. The
mirror diode's cascode had 1.4 mV over V_DSsat at fs, 125 C, 1.62 V, the OTA ceiling was 43 and
44 mV over the follower gate at fs, 1.62 V, and the follower had 23 mV at sf, -40 C, 1.62 V.
The in-loop cascodes are now four units wide in weak inversion, the OTA's PMOS cascodes have
their own bias, and the mirror runs at half the current density with a level shift in the
diode loop (doc/failures.rst gives the attempts). In the run below every value meets its
bound.

The output amplifier's table is that of the folded-cascode amplifier with the dump copy, its
tail below the folding sinks and n1 damped (section Output amplifier: folded cascode and dump
copy). Its settling columns come from tia_step, which holds the blocks around the amplifier:
0.75 to 1.24 us up and 0.28 to 0.59 us down. Its phase margin is 75.6 to 79.7 degrees
(91.5 to 97 with the 45 uA tail and no damping branch, commit 0fa64c3), and its systematic
offset -0.18 to 2.09 mV (sf, -40 C; 0.53 to 2.52 mV at commit 0fa64c3), within the ±10 mV of
zero scale. The tail's margin is smallest at sf, -40 C, 0.160 V where it was 0.074 V, because
the wider pair at a lower current needs less V_SG. The other tables are the same, figure for
figure, as in the run at commit 0fa64c3.

tia_step does not print the backward excursion, so it was read from scratch copies of the
run's tia_step decks with out saved, by the same measure as the settling bench
(measure/settling.py). It misses the 1 LSB of ``settling_backward`` at four of the eleven
crossings: 2.54 LSB up and 1.79 down at sf, -40 C; 1.48 up and 1.93 down at ff with high
passives, -40 C; 1.56 up at sf, 125 C; 1.32 up at ss with low passives, -40 C. The other
seven read 0.17 to 0.96 LSB. In each miss out first leads on the dump copy's step and then
gives a few millivolts back within 10 to 30 ns, while isum is still moving (to 0.23 V on the
way up at sf, -40 C) and the growing current through R_fb loads out before the main loop has
taken over. The damping resistor is not the cause: 5 and 10 kOhm in place of 7.5 kOhm moved
the misses between 0.7 and 3.6 LSB without closing them. signoff/pending lists it.

.. list-table:: Converter operating point
   :header-rows: 1

   * - Corner
     - v2i_current (%), -1 to 1
     - v2i_mirror (%), -0.5 to 0.5
     - v2i_tail_margin (V), >= 0.05
     - v2i_ota_margin (V), >= 0.05
     - v2i_ceiling_margin (V), >= 0.05
     - v2i_follower_margin (V), >= 0.05
     - v2i_diode_margin (V), >= 0.05
     - v2i_diode_unit_margin (V), no bound
     - v2i_diode_cascode_margin (V), no bound
     - v2i_mirror_margin (V), >= 0.05
   * - ss_hot (ss, 1.62 V, 125 C, high)
     - -0.0137
     - 0.113
     - 0.444
     - 0.0883
     - 0.212
     - 0.343
     - 0.0908
     - 0.0908
     - 0.262
     - 0.0911
   * - ff_hot_1v62 (ff, 1.62 V, 125 C, low)
     - -0.0115
     - 0.0984
     - 0.541
     - 0.0905
     - 0.185
     - 0.396
     - 0.085
     - 0.085
     - 0.163
     - 0.0865
   * - ff_cold_1v98 (ff, 1.98 V, -40 C, low)
     - -0.0108
     - 0.123
     - 0.668
     - 0.0843
     - 0.523
     - 0.616
     - 0.0853
     - 0.0853
     - 0.43
     - 0.0901
   * - ss_rlow_cold (ss, 1.62 V, -40 C, low)
     - -0.0318
     - -0.0241
     - 0.167
     - 0.0585
     - 0.149
     - 0.12
     - 0.0847
     - 0.0847
     - 0.587
     - 0.0795
   * - ss_rlow_hot (ss, 1.62 V, 125 C, low)
     - -0.0137
     - 0.0873
     - 0.4
     - 0.103
     - 0.169
     - 0.313
     - 0.0858
     - 0.0858
     - 0.268
     - 0.0841
   * - ff_rhigh_cold (ff, 1.62 V, -40 C, high)
     - -0.028
     - 0.032
     - 0.343
     - 0.0719
     - 0.197
     - 0.29
     - 0.0877
     - 0.0877
     - 0.415
     - 0.0876
   * - ff_rhigh_hot (ff, 1.62 V, 125 C, high)
     - -0.0113
     - 0.118
     - 0.589
     - 0.0783
     - 0.23
     - 0.418
     - 0.0904
     - 0.0904
     - 0.168
     - 0.0936
   * - sf_cold (sf, 1.62 V, -40 C, typical)
     - -0.0341
     - -0.0165
     - 0.139
     - 0.0733
     - 0.224
     - 0.0873
     - 0.0881
     - 0.0881
     - 0.634
     - 0.0838
   * - sf_hot (sf, 1.62 V, 125 C, typical)
     - -0.0134
     - 0.0999
     - 0.379
     - 0.087
     - 0.254
     - 0.307
     - 0.0892
     - 0.0892
     - 0.295
     - 0.0893
   * - fs_cold (fs, 1.62 V, -40 C, typical)
     - -0.0261
     - 0.013
     - 0.376
     - 0.0811
     - 0.118
     - 0.283
     - 0.0855
     - 0.0855
     - 0.405
     - 0.0839
   * - fs_hot (fs, 1.62 V, 125 C, typical)
     - -0.0121
     - 0.104
     - 0.616
     - 0.0899
     - 0.146
     - 0.397
     - 0.0881
     - 0.0881
     - 0.167
     - 0.0893

.. list-table:: Converter loop and start-up
   :header-rows: 1

   * - Corner
     - pm_converter (deg), >= 50
     - v2i_loop_gain (dB), no bound
     - v2i_startup (us), <= 5
     - v2i_startup_slow (us), no bound
   * - ss_hot (ss, 1.62 V, 125 C, high)
     - 78.8
     - 71.5
     - 4.17
     - 0
   * - ff_hot_1v62 (ff, 1.62 V, 125 C, low)
     - 80
     - 71.6
     - 3.72
     - 0
   * - ff_cold_1v98 (ff, 1.98 V, -40 C, low)
     - 76.2
     - 75.9
     - 2.25
     - 0
   * - ss_rlow_cold (ss, 1.62 V, -40 C, low)
     - 76.6
     - 69.4
     - 2.36
     - 0
   * - ss_rlow_hot (ss, 1.62 V, 125 C, low)
     - 76.8
     - 71.1
     - 3.7
     - 0
   * - ff_rhigh_cold (ff, 1.62 V, -40 C, high)
     - 78.6
     - 74.5
     - 2.72
     - 0
   * - ff_rhigh_hot (ff, 1.62 V, 125 C, high)
     - 81.2
     - 71.5
     - 4.2
     - 0
   * - sf_cold (sf, 1.62 V, -40 C, typical)
     - 78.6
     - 71.4
     - 2.43
     - 0
   * - sf_hot (sf, 1.62 V, 125 C, typical)
     - 76.7
     - 71.9
     - 2.83
     - 0
   * - fs_cold (fs, 1.62 V, -40 C, typical)
     - 79.5
     - 72.1
     - 3.23
     - 0
   * - fs_hot (fs, 1.62 V, 125 C, typical)
     - 88.3
     - 70.4
     - 4.34
     - 0

.. list-table:: Output amplifier
   :header-rows: 1

   * - Corner
     - tia_offset (mV), no bound
     - tia_gain (%), no bound
     - tia_tail_margin (V), >= 0.05
     - tia_second_stage_margin (V), >= 0.05
     - pm_output (deg), >= 50
     - settling (us), <= 2
     - settling_down (us), <= 2
   * - ss_hot (ss, 1.62 V, 125 C, high)
     - 0.525
     - 0.0696
     - 0.473
     - 0.164
     - 79.5
     - 1.21
     - 0.546
   * - ff_hot_1v62 (ff, 1.62 V, 125 C, low)
     - 0.069
     - 0.00399
     - 0.581
     - 0.131
     - 75.6
     - 0.923
     - 0.361
   * - ff_cold_1v98 (ff, 1.98 V, -40 C, low)
     - 0.251
     - 0.0341
     - 0.694
     - 0.529
     - 78.3
     - 0.746
     - 0.282
   * - ss_rlow_cold (ss, 1.62 V, -40 C, low)
     - 1.51
     - 0.206
     - 0.191
     - 0.2
     - 76.1
     - 0.754
     - 0.282
   * - ss_rlow_hot (ss, 1.62 V, 125 C, low)
     - 0.623
     - 0.083
     - 0.434
     - 0.146
     - 75.7
     - 0.907
     - 0.331
   * - ff_rhigh_cold (ff, 1.62 V, -40 C, high)
     - 0.623
     - 0.0827
     - 0.369
     - 0.202
     - 79.7
     - 1.06
     - 0.514
   * - ff_rhigh_hot (ff, 1.62 V, 125 C, high)
     - -0.178
     - -0.0297
     - 0.622
     - 0.151
     - 79.5
     - 1.24
     - 0.591
   * - sf_cold (sf, 1.62 V, -40 C, typical)
     - 2.09
     - 0.286
     - 0.16
     - 0.212
     - 77.7
     - 0.951
     - 0.442
   * - sf_hot (sf, 1.62 V, 125 C, typical)
     - 0.376
     - 0.047
     - 0.41
     - 0.162
     - 77.6
     - 1.1
     - 0.486
   * - fs_cold (fs, 1.62 V, -40 C, typical)
     - 0.763
     - 0.104
     - 0.404
     - 0.187
     - 78.1
     - 0.868
     - 0.352
   * - fs_hot (fs, 1.62 V, 125 C, typical)
     - 0.418
     - 0.0537
     - 0.65
     - 0.132
     - 78
     - 1.05
     - 0.437

.. list-table:: Array and drivers
   :header-rows: 1

   * - Corner
     - array_sink_margin (V), >= 0.05
     - array_cascode_margin (V), >= 0.05
     - array_rail_spread (mV), <= 0.2
     - driver_reset, >= 1
     - driver_latch, >= 1
   * - ss_hot (ss, 1.62 V, 125 C, high)
     - 0.107
     - 0.164
     - 0.065
     - 1
     - 1
   * - ff_hot_1v62 (ff, 1.62 V, 125 C, low)
     - 0.124
     - 0.125
     - 0.0614
     - 1
     - 1
   * - ff_cold_1v98 (ff, 1.98 V, -40 C, low)
     - 0.103
     - 0.262
     - 0.0401
     - 1
     - 1
   * - ss_rlow_cold (ss, 1.62 V, -40 C, low)
     - 0.103
     - 0.252
     - 0.0407
     - 1
     - 1
   * - ss_rlow_hot (ss, 1.62 V, 125 C, low)
     - 0.125
     - 0.109
     - 0.0624
     - 1
     - 1
   * - ff_rhigh_cold (ff, 1.62 V, -40 C, high)
     - 0.0915
     - 0.297
     - 0.0418
     - 1
     - 1
   * - ff_rhigh_hot (ff, 1.62 V, 125 C, high)
     - 0.107
     - 0.177
     - 0.064
     - 1
     - 1
   * - sf_cold (sf, 1.62 V, -40 C, typical)
     - 0.0968
     - 0.277
     - 0.0411
     - 1
     - 1
   * - sf_hot (sf, 1.62 V, 125 C, typical)
     - 0.115
     - 0.148
     - 0.0631
     - 1
     - 1
   * - fs_cold (fs, 1.62 V, -40 C, typical)
     - 0.0953
     - 0.278
     - 0.0411
     - 1
     - 1
   * - fs_hot (fs, 1.62 V, 125 C, typical)
     - 0.113
     - 0.149
     - 0.063
     - 1
     - 1

.. list-table:: Resistor pair
   :header-rows: 1

   * - Corner
     - rpair_nominal (%), -0.2 to 0.2
   * - ss_hot (ss, 1.62 V, 125 C, high)
     - -0.00113
   * - ff_hot_1v62 (ff, 1.62 V, 125 C, low)
     - -0.00104
   * - ff_cold_1v98 (ff, 1.98 V, -40 C, low)
     - -0.000349
   * - ss_rlow_cold (ss, 1.62 V, -40 C, low)
     - -0.000354
   * - ss_rlow_hot (ss, 1.62 V, 125 C, low)
     - -0.00106
   * - ff_rhigh_cold (ff, 1.62 V, -40 C, high)
     - -0.000337
   * - ff_rhigh_hot (ff, 1.62 V, 125 C, high)
     - -0.00111
   * - sf_cold (sf, 1.62 V, -40 C, typical)
     - -0.000325
   * - sf_hot (sf, 1.62 V, 125 C, typical)
     - -0.00106
   * - fs_cold (fs, 1.62 V, -40 C, typical)
     - -0.000325
   * - fs_hot (fs, 1.62 V, 125 C, typical)
     - -0.00106

Every value meets the bound of the row of the same name in signoff/idac.toml or signoff/idac_rpair.toml.

Real-number model
-----------------

model/idac_model.sv instantiates rtl/idac_decoder.sv, so its registers and reset are the
product's own, and computes

    out(t) = v_zero + R_t · Σ_k on_k(t − t_d) · I_k(s),  I_k(s) = I_k,0 + (I_k,1 − I_k,0) · s,

where s is the share of full scale that the output amplifier carries at the code. The output
then passes a share ``lead`` of each step at once, and follows the rest to first order with
the time constant tau, limited by the slew rate. It reads one parameter file of "name value"
lines, given by ``+parameters=FILE``, and stops with $fatal on a missing, repeated, unknown or
unreadable parameter.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - I_k,0 and I_k,1, the 19 element currents with the output amplifier idle and at full
       scale (A)
     - model_currents
     - 7.991 / 7.991 uA a segment
     - 7.261 / 7.261 uA
     - 8.797 / 8.797 uA
   * - R_t, the measured dout/dI of the output amplifier (kOhm)
     - tia_dc
     - 5.508
     - 6.054
     - 5.007
   * - t_d, clock edge to switch (ns)
     - driver_tran
     - 0.471
     - 0.618
     - 0.399
   * - slew rate, the line through 20% and 50% of the step (V/us)
     - tia_step
     - 2.440
     - 2.028
     - 2.699
   * - tau, from 50 LSB to 10 LSB of error (ns)
     - tia_step
     - 46.8
     - 39.1
     - 54.1
   * - lead
     - tia_step
     - 0.165
     - 0.169
     - 0.187

benches/blocks/model_currents.sp holds every element drain at vref less a closed switch's 10 mV, with
the converter, bias, rail network, dump buffer and output amplifier as in idac_core and the
extracted array. Copies of the held currents load isum and the dump node, so the output
amplifier's own current moves the shared return as it does in the DAC. With the first output
amplifier the currents rose by 0.046% from code 0 to code 255 at tt, 0.12 LSB at full scale,
and R_t was 0.19% below the R_fb that tia_dc reads, about 0.5 LSB at code 255. Since the
amplifier returns on its own run and its first stage is folded, the currents change by less
than 4e-7 of their value from code 0 to code 255 at every corner, and R_t is within 0.003% of
R_fb at tt (5.50766 against 5.50779 kOhm). The model keeps both parameters, so it follows the
circuit if either moves again.

The parameters in the table are those that the model bench wrote in the CI run of commit
504d082 (``signoff run signoff/idac.toml`` by ``.ci/run`` on a clean clone), and
model/idac_model.CORNER.txt are copies of its files. tia_step now holds the converter, bias,
extracted array, rails, dump buffer and resistor pair around the output amplifier and steps
every element at once through switch pairs of the drivers' sizes, because the amplifier's copy
of the dump current answers the dump buffer and the array current sags while the step kicks
vbn. Its slew is the line through 20% and 50% of the step, so the model crosses half the step
where the bench does, and tau is read from 50 to 10 LSB of error, because below some 5 LSB the
array's bias recovers from the kick with a longer tail that the model leaves out.

The model bench (``model`` in signoff/idac.toml, measure/model.py) runs those four block decks,
operating points of idac_core at the 17 major-carry codes (benches/dac/model_codes.sp, 0, then
255, then 16 to 240 by 16) and a whole-circuit transient of the step from 0 to 255
(benches/dac/model_step.sp). It writes the corner's parameter file into its run folder, runs
the model in Icarus on a stimulus that holds each of the 17 codes 3 us and on a 256-code ramp,
and prints the model's error against the transistors at the 17 codes, the difference of the
half-way crossing times of the step from 0 to 255, and the model's DNL and INL. The CI run of
commit 504d082 gave these figures:

.. list-table:: Model against the transistors (extracted array and resistor pair)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - error_lsb, largest of the 17 codes
     - 0.25 LSB
     - 0.0016
     - 0.018
     - 0.057
   * - halfway_ns, model less transistors
     - ±20 ns
     - -1.7
     - -1.2
     - -1.7
   * - dnl_lsb of the model's 256 codes
     - 0.5 LSB
     - 0.0043
     - 0.0042
     - 0.0042
   * - inl_lsb of the model's 256 codes
     - 1 LSB
     - 0.0050
     - 0.0049
     - 0.0049

The half-way bound of 20 ns is 1% of the 2 us settling limit. With slew and settling alone the
model was 27 ns late at tt, because the output amplifier moves some 60 mV within its first 12
ns, so the model passes a share ``lead`` at once. With tia_step on the output amplifier alone,
fed by 20 ideal unit currents, the model was 5.4 to 16.8 ns late, most at ss_cold, where the
amplifier's tail in the whole circuit was 11% above what the bench fed it (doc/failures.rst).
With the surrounding blocks in tia_step it is 1.2 to 1.7 ns early at the three corners. The
model bench does not run with mismatch samples in CI, because its block benches draw other
mismatch than the whole circuit's transient.

Decoder bench and flow
----------------------

The decoder registers code[7:0] on the rising edge of clk into therm[14:0] and bin[3:0], and
rst_n clears both at once. benches/logic/logic_tb.sv drives the decoder inside the model with the
ideal parameters of model/ideal.txt (0.6 V, 2.75 mV a code) through every code rising and
falling, 1000 codes from a fixed seed, and a reset asserted in the middle of a ramp. It checks
every output against its own reference and the model's settled output against the ideal line
within half an LSB, 10 ns before each edge, and fails any output that moves away from a
rising edge or the assertion of reset. benches/logic/logic_reset_tb.sv asserts rst_n with the clock
idle and the code unknown, and counts the outputs (and the model's output) that are still
unknown 1 us later. ``make decoder-check`` runs both, as the logic and logic_reset benches do.
The fault thermometer_edge, which turns each segment on one code late, gives 162 failures.

flow/run.sh takes the decoder through the kit's stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, then times the
routed design with each corner's Liberty alone and the final parasitics. flow/constraint.sdc
gives the 1 MHz clock, inputs arriving within a fifth of the period from the chip's own
registers, and outputs timed against the falling edge, when the driver latches close, with
2 ns for their setup and 0.5 ns of hold. rst_n is released without regard to the clock, and
its release is bounded to 10 ns. Both sides carry a 5% derate.

.. list-table:: Decoder flow (``signoff sim signoff/idac.toml flow``)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 9.33
     - 9.69
   * - worst hold slack (ns)
     - 0.688
     - 0.226

The setup figure is that of the rst_n release bound, and the worst clocked setup path, an
output against the falling edge, has 496 ns of slack. Detailed routing ends with no violation,
with 102 cells in a 60 by 60 um die.

CI run time
-----------

CI runs every bench of each configuration in signoff/ on all cores, one ngspice thread a
run, so its time is the total CPU time of the runs divided by the cores, as long as no single
run is longer. The 8-bit configurations are held to 150 minutes of user CPU time in a
clean-clone CI run, so that CI takes about 20 minutes on 8 cores and stays within its
120-minute limit on 2. The CI run of commit b062e73 took 289 minutes. No row, corner, sample
or fault was taken out to get there, and every change below was made only after a recorded run
showed its figures unchanged: settled figures within 0.001 LSB, 0.01 mV and 0.001%, backward
excursions within 0.02 LSB and times within 5 ns, against the decks of commit b062e73. Those
decks are kept and run by ``make reference`` (benches/dac/reference.toml), and ``make
compare`` holds a CI run against them row by row with doc/compare_runs.py.

**What a time step costs.** We ran the settling deck of commit b062e73 (11 us on a step of at
most 2 ns) at tt, 27 C, once with the extracted array and resistor pair and once with their
schematics, each as one ngspice process with ``rusage all`` while the machine's other cores
were busy.

.. list-table:: One settling run at tt
   :header-rows: 1

   * - Figure
     - Extracted blocks
     - Schematic blocks
   * - circuit equations
     - 6,802
     - 5,710
   * - time points (rejected)
     - 6,704 (303)
     - 6,725 (301)
   * - Newton iterations
     - 16,865
     - 16,644
   * - user CPU
     - 137 s
     - 63 s
   * - matrix load, factor, truncation error
     - 92, 14 and 12 s
     - 38, 7 and 2 s

Both runs take the same time points and the same iterations. An iteration costs 8.1 ms with
the extracted blocks against 3.3 ms, most of it in loading the devices and the extracted
array's 7,292 coupling capacitors into the matrix, and the truncation-error check on every
capacitor grows eightfold. The bench sets only the first two factors of a run's cost, the
time points and the iterations at each. Of a ramp_full segment's 24,151 points on a 5 ns step,
13,790 sat at the 5 ns limit while a code was held, 6,740 fell within 10 ns of the rising
clock edges, where the decoder, its bridges and the driver latches switch, and 3,491 around the
falling edges. A bench therefore gets cheaper by letting the step grow where only settled values
are read, by shorter windows, and, where a row needs no waveform at all, by taking operating
points instead of a transient.

**Static rows from operating points.** The linearity bench (benches/dac/linearity.sp, typed by
decks.py) holds the 19 driver inputs of idac_core at each of the 21 measured codes with DC
sources, with the clock high and reset released so that every latch is open, and takes one
operating point a code, changing the sources with ``alter``. A run keeps its mismatch across
``alter``, ``alterparam`` and ``reset``, so every code of a sample is measured on the same draw.
Newton alone does not find idac_core's operating point from a rough start, and a fresh
operating point took about 1,000 iterations of gmin stepping (doc/failures.rst, Benches). The
deck therefore takes the first one, at code 0, by gmin stepping, writes 30 of its nets (those
of idac_core and the converter) into the parameters of ``.nodeset`` lines with ``alterparam``,
and resets, after which every code converges in a few iterations. A failed operating point
stops the run: ngspice's fallback to a transient operating point is turned off and
``strict_errorhandling`` is set. The superposition rows read codes 0, 1, 2, 4, 8, 240 and 255
from the same run, so the superposition bench went.

The CI rows (three corners and 16 samples at tt) and the superposition samples at ff_hot were
run both ways with ``signoff sim`` on the extracted blocks: the transient decks of commit
b062e73, which ``make reference`` now runs as linearity_transient.sp and
superposition_transient.sp, and the operating points. The largest difference of every row was
within 3.3e-6 LSB, 1e-5 mV and 1e-6 %:

.. list-table:: Operating points against the transient decks of commit b062e73
   :header-rows: 1

   * - Row
     - Places
     - Largest difference
   * - dnl, inl
     - 3 corners
     - -3.2e-6 and -3.3e-6 LSB, both at ff_hot
   * - dnl_mismatch, inl_mismatch
     - 16 samples at tt
     - -2.1e-6 and 1e-6 LSB
   * - zero_scale, zero_scale_mismatch
     - 3 corners, 16 samples
     - 2e-6 and 1e-5 mV
   * - gain_error, gain_error_mismatch
     - 3 corners, 16 samples
     - -1e-6 %
   * - superposition
     - 3 corners
     - -3.0e-6 LSB at ff_hot
   * - superposition_mismatch, against the superposition bench
     - 16 samples at tt and 16 at ff_hot
     - 3.1e-6 LSB at ff_hot

A linearity run took 11 to 30 s in the CI run of commit e4eff57, with every core busy,
against 3.2 minutes for the transient deck on an idle machine and 3 to 9 minutes in CI.
That leaves room for the 16 samples at ss_cold and ff_hot that only ``make mismatch`` ran
before: the project rows ``dnl_mismatch_extremes``, ``inl_mismatch_extremes``,
``zero_scale_mismatch_extremes`` and ``gain_error_mismatch_extremes`` hold them to the
specification's limits, and ``superposition_mismatch`` runs at all three corners. Their 16
samples at ss_cold added 6.3 minutes of user CPU in one ``signoff sim`` run. ``make mismatch``
now draws 32 other samples (seed 7) at each of the three corners.

**The model's levels.** The model bench takes the transistors' outputs at its 17 major-carry
codes from benches/dac/model_codes.sp, operating points of idac_core as above, and times the
half-way crossing of the step from 0 to 255 on benches/dac/model_step.sp, a whole-circuit
transient with the decoder of that one step, 7.05 us long. Against the transient of commit
b062e73 (benches/dac/model_codes_transient.sp, 52 us), model_agreement moved by 0.00018 LSB at
most (ss_cold, 0.018050 to 0.017869 LSB) and model_halfway not at all. The operating points
took 12 to 24 s a corner and model_step about a minute. The element-current bench
(benches/blocks/model_currents.sp), whose five-point sweep took gmin stepping at every point,
takes the same starting guesses from its first operating point, and its 38 currents moved by
1e-8 of their value at most.

**Loop gain.** Each of the stability bench's eight ac analyses takes its own operating point,
and each took gmin stepping. The bench now takes the starting guesses of the linearity bench
from a first operating point at code 0, so the four analyses at code 0 and, at every place but
ff_hot at -40 C, the four at code 255 converge directly. It runs code 0 before code 255, because
Newton reaches code 255 from code 0's guesses and not the reverse. Both phase margins at the
three corners and both temperature ends moved by 0.0064 degrees at most against the rehearsal
run of the section's end, and the nine runs took 3.4 minutes of user CPU together instead of
5.6 with the guesses taken at code 255 first.

**Settling.** The settling bench steps from 0 to 255 on the edge at 2.01 us and back on the edge
at 5.01 us, and holds each step 3 us, one microsecond past its row's limit, where the deck of
commit b062e73 held each for 4 us after 3 us of code 0: 8 us simulated instead of 11. Its
backward excursion is read on the simulator's own points, where the earlier deck linearized
out to 1 ns first and so hid part of an excursion that lasts 2 to 3 ns. The settling times
moved by 1.5 ns at most. The backward figure is held to that of the same deck on a 0.5 ns step
(benches/dac/settling_fine.sp):

.. list-table:: Backward excursion of the full-scale steps, LSB
   :header-rows: 1

   * - Place
     - b062e73, linearized
     - 2 ns, own points
     - 1 ns
     - 0.5 ns
   * - tt, -40 C
     - 0.731
     - 0.773
     - 0.783
     - 0.682
   * - tt, 27 C
     - 0.561
     - 0.693
     - 0.684
     - 0.694
   * - tt, 125 C
     - 0.446
     - 0.798
     - 0.810
     - 0.801
   * - ss_cold, -40 C
     - 0.573
     - 0.810
     - 0.810
     - 0.815
   * - ss_cold, 27 C
     - 0.527
     - 0.794
     - 0.804
     - 0.793
   * - ss_cold, 125 C
     - 0.723
     - 0.840
     - 0.840
     - 0.841
   * - ff_hot, -40 C
     - 0.597
     - 0.618
     - 0.617
     - 0.603
   * - ff_hot, 27 C
     - 0.610
     - 0.679
     - 0.678
     - 0.678
   * - ff_hot, 125 C
     - 0.482
     - 0.812
     - 0.811
     - 0.805

At the three locked corners (tt at 27 C, ss_cold at -40 C, ff_hot at 125 C) the 2 ns step is
within 0.007 LSB of the 0.5 ns step, and within 0.015 LSB at every other place but one. At tt,
-40 C it reads 0.091 LSB high, as does a 1 ns step, because the peak that the step up reaches
about 30 ns after its edge, before its dip, comes out higher on coarse steps. The bench keeps
2 ns, which judges that place more strictly rather than less. settling_backward is still met,
at 0.84 LSB at most against 1 LSB, where the linearized copy read 0.73.

**ramp_full and ramp.** ramp_full's rows judge only samples taken 0.99 us after each edge, so
its segments now let the step grow to 100 ns. The decks on 5 ns were run by ``signoff sim`` on
commit b062e73's decks, and those on longer steps from copies typed by decks.py with the new
step, in a scratch configuration. At tt every one of the 255 steps moved by
1.3e-5 LSB at most, the smallest step from 0.995890 to 0.995899 LSB, the overlap from
0.00040 to 0.00037 LSB and the DNL of the sampled steps from 0.00436 to 0.00435 LSB. A segment
took 11,800 points instead of 24,100, and 913 s of ngspice analysis instead of 1,614 s, both
with every core busy. ramp_full no longer prints a backward excursion, which no row judged, and
the carry ramp judges it at every corner on the simulator's own points. Those points must lie
10 ns apart or closer within each step, so the carry ramp's step can grow only to 10 ns, where
it was 5 ns. A step of up to 25 ns gave the same figures but 25 ns gaps within 200 ns of each
edge, which the measure refuses.

.. list-table:: Carry ramp, 5 ns against 10 ns
   :header-rows: 1

   * - Corner
     - min_step_lsb
     - backward_lsb
   * - tt
     - 0.99613, 0.99613
     - 0.0373, 0.0374
   * - ss_cold
     - 0.99494, 0.99494
     - 0.2086, 0.2067
   * - ff_hot
     - 0.99697, 0.99697
     - 0.0566, 0.0565

**The budget.** A rehearsal of ``signoff run signoff/idac.toml`` with every change above but
the starting guesses of the stability bench and of model_currents took 155.4 minutes of user
CPU time and 23.3 minutes of wall time (``/usr/bin/time -v``, the 8 cores otherwise idle), above
the 150 minutes that the whole CI run may take. Those two changes brought the clean-clone CI
run of commit e4eff57 to 144.3 minutes of user CPU and 21.1 minutes of wall time, with every
figure of the rehearsal unchanged but the phase margins above and the model's figures, which
moved by 3.6e-7 LSB at most. The clean-clone CI run of commit 504d082, with every figure the
same as that of e4eff57, took 135.5 minutes of user CPU and 19.7 minutes of wall time. The
README gives its table of bench times.

ramp_full runs as four segments of 64 codes, each its own ngspice run in a folder of its own,
started in parallel by measure/ramp_full.py. Every segment keeps the old deck's sources, edges
and tolerances. Each segment after the first holds its start code for 6 us, two codes before
its first judged step, and then steps once into the code before its first judged code. That
step is the overlap. It is judged by the previous segment, and the difference between the two
simulations of it is printed as overlap_lsb.

.. list-table:: ramp_full segments
   :header-rows: 1

   * - Segment
     - Codes
     - Judged steps into
     - Simulated
   * - 0
     - 0 to 63
     - 1 to 63
     - 66.05 us
   * - 1
     - 62 to 127
     - 64 to 127
     - 72.05 us
   * - 2
     - 126 to 191
     - 128 to 191
     - 72.05 us
   * - 3
     - 190 to 255
     - 192 to 255
     - 72.05 us

The ramp is rebuilt from the 255 judged steps, starting at segment 0's code 0, because each
later segment reaches its start code through its own settling. When the segments were
introduced, on a 5 ns step, their step sizes agreed with a single deck of 258 us within
0.000007 LSB at every code. Each held start sits 0.00003 to 0.00036 LSB from the single deck's
level at the same code, because the ramp samples each code only 0.99 us after its step, while
it still carries the step's tail. The project row ``ramp_full_overlap`` holds overlap_lsb to
0.01 LSB.

The fault sink_length is caught on the array's own DC row, array_dnl in
signoff/idac_array.toml, which reads 3.77 to 3.82 LSB with the fault (0.004 without) at the
three corners and runs in seconds, where the fault used to rerun the whole-DAC linearity at
every corner. Its model entry, sink_length_model, stays in signoff/idac.toml on model_dnl,
which reads the bench model_ramp. That bench runs the model's block benches and its 256-code
ramp in Icarus without the whole-circuit runs and gives the same DNL and INL as the model
bench. The README gives the latest run's table of bench times.
