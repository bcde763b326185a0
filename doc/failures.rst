Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.

Converter (idac_v2i)
--------------------

- **Diode cascode in triode when fast and hot.** With 200/20 mirror units the lvt V_SG at
  ff_hot is only 0.43 V, less than the unit's V_DSsat plus its cascode's. The in-loop cascode
  went 0.12 V into triode and the mirror error rose to 0.27%. The unit is now 100/20 (the same
  matching at half the area, with 0.24 V of V_SG - V_DSsat there) with 1 um cascodes, and the
  cascode bias diode was retuned so the unit's V_SD tracks its V_DSsat.
- **OTA offset from lvt loads.** The same squeeze in the OTA's lvt load mirror gave a 0.11%
  systematic I_ref error at ff_hot. The loads are now standard-threshold pfet_01v8.
- **Fold cascode near triode.** At ss, -40 C with low resistors (58 uA) the diode-side fold
  cascode had 12 mV of margin. The loads moved to W/L 10.7 and a wider vcn diode lowered the
  fold nodes.
- **Phase margin lost to the load mirror.** 64/6 loads put the mirror pole near 0.5 MHz and the
  margin fell to 62 degrees. 32/3 loads (same W/L, a quarter of the gate) restored 75 to 81.
- **Slow start-up.** A 0.42/4 kick device took 4.7 us to move about 150 pF of mirror gate. A
  1/1 kick does it in about 2 us.
- **Drift under trapezoidal integration.** At the default tolerances I_ref drifted by 1% over
  30 us through the large gate capacitance. Every transient bench now uses Gear integration.
- **Offset near its budget.** A 40/4 input pair gave an I_ref sigma of 0.28%. The pair is now
  80/5, which gives 0.17 to 0.22%.
- **Diode cascode in triode at fs, 125 C.** The crossing run at fs, 125 C, 1.62 V gave the
  in-loop cascode 1.4 mV over V_DSsat and a mirror error of 0.25%. The fs corner has the
  lowest lvt PMOS threshold, so the unit's V_SG (0.49 V) could not hold its own V_DSsat
  (0.30 V) and the cascode's (0.10 V) with 50 mV each. The cascodes are now four units wide,
  at 0.07 V of V_DSsat, and a wider vcp diode centres the unit's V_SD between the two.
- **Follower margin at sf, -40 C.** The kit's sf corner has its slowest lvt PMOS, and the
  diode's V_SG reached 0.95 V there, which left the follower 23 mV over V_DSsat. Halving the
  unit density alone lowers that V_SG by 65 mV, but at fs, 125 C it takes the V_SD that the
  in-loop cascode needs, and unit and cascode fall to 41 mV each. The unit now runs at half
  the density, and the diode loop closes through an NMOS (xshift) with its gate on vdd. It is
  in triode when the PMOS is slow and cold, and when the PMOS is fast and hot it saturates and
  holds the cascode drain 0.1 to 0.2 V below the mirror gate. The follower keeps 87 mV at sf,
  -40 C, and unit and cascode keep 88 and 167 mV at fs, 125 C.
- **Start-up stalled behind the level shift.** With xshift alone, the kick left the cascode
  drain near vdd with xshift off, and only its 1 uA feed recharged the doubled mirror gate, so
  start-up took 11 to 18 us at 125 C. A PMOS from the cascode drain to the mirror gate,
  reverse biased in operation, now returns the excess diode current, and the kick is twice as
  wide for twice the gate. The slowest start is 4.2 us (ss_cold, 125 C), against 3.3 us
  before the change.
- **OTA ceiling at fs.** The OTA's PMOS cascodes shared the mirror's vcp, which gave its loads
  0.3 to 0.4 V of V_SD and held the ceiling 43 mV over the follower gate. They now have their
  own bias diode.

Bias and array
--------------

- **Floating bias input.** The first idac_bias put the vcn diode on an inner net and left the
  ibias pin unconnected, so the operating point failed with a singular matrix at ibias. The
  diode now sits on the pin, with its metal run to vcn.
- **Wide replicas do not copy the unit.** A single W = 17.6 um device standing for 16 units
  carried 0.74 of their current, and a W = 22 um tail sink 27% more than intended, because
  wide and narrow devices fall in different model bins. The reference is built from 16
  repeated unit instances, and the tail sink width was set from a simulation of the bias.

Output amplifier (idac_tia)
---------------------------

- **Input pair near triode at ff_hot.** With an nfet_01v8 W=8 L=2 load mirror the tail sat at
  1.0 V and the pair drains at 0.75 V, so the pair was close to triode: -0.98% gain error and
  0.22 LSB of amplifier INL. A W=48 L=3 mirror in moderate inversion and an lvt second stage
  put both drains near 0.58 V, for -0.31% and 0.045 LSB.
- **Summing-node clamp late and weak.** The first clamp integrated a quarter-copy of the pair
  current against 9 uA on a high-impedance node. It turned on 20 ns late and held isum at
  0.40 V with only 6 uA. A stronger version oscillated between 0.17 and 1.6 V. A diode on the
  comparator node makes the clamp proportional, 30 times the excess current.
- **Clamp leakage when hot.** At ff_hot the clamp leaked 2.4 nA because its copy device sat at
  1.8 V against 0.58 V on the mirror. The clamp reference was raised to 17 uA and the clamp
  length cut to 0.5 um, for 0.05 nA.

- **Zero scale past its limit in one cold sample.** With the linearity bench on operating
  points, ``make mismatch`` ran 32 samples with seed 7 at ss_cold for the first time, and
  sample 70021 read 10.35 mV of zero scale against ±10 mV (8.49 mV at tt). The folded-cascode
  stage's offset, mostly its folding sinks at a gm/ID near 12.5 and its PMOS mirror, grows when
  cold. Not fixed yet: the amplifier is to be sized for offset, and signoff/pending lists the
  sample until then.

Drivers and decoder
-------------------

- **PMOS pass terminals swapped.** The first driver netlist had the pass devices' gate and
  source exchanged, so the latch never wrote and the switch followed d inverted. The terminal
  order was corrected.
- **False gate current under trapezoidal integration.** With rst_n held low, the off switch's
  gate showed a slowly decaying 0.2 to 0.5 uA. It disappears under Gear integration, which the
  benches use.
- **Unit switch too small under mismatch.** The 1-unit switch at W = 0.42 um reached 28.7 mV
  of V_DS in a mismatch sample at ss_cold. The minimum switch width is now 0.84 um (10.2 mV
  worst sample).
- **Stand-ins hid code accuracy.** With isum fed through 100 ohm and a 1-unit bias diode, the
  driver bench read code 255 as 250.8 at ff_hot. Stiffer stand-ins (10 ohm, 8-unit bias) read
  0.3%.

Benches
-------

- **Corner supply overridden by a deck.** The driver and decoder benches kept their own
  ``.param vdd=1.8 vref=0.6`` after the corner's parameters, so every corner would have run at
  1.8 V. The lines were removed, and the benches take vdd and vref from the corner.
- **Expressions on a control-section tran.** The start-up bench gave ``tran`` a stop time in
  braces inside ``.control``, which ngspice does not expand, and every run stopped with an
  invalid TSTOP. The times are now passed through ``.csparam``.
- **Leading phase read as a large margin.** The phase-margin code took 180 degrees plus the
  phase at the crossing. With the Miller branch tied to the wrong node, the output loop's phase
  leads instead of lagging, and the old formula adds that lead to 180 degrees, so a loop with
  about 25 degrees of margin would have read well above the limit. The margin is now 180
  degrees less the magnitude of the unwrapped crossing phase, and a known-answer test with two
  right-half-plane poles holds it.

- **Timestep too small in one mismatch sample.** Sample 12 of ``make mismatch``'s 32 at tt
  with seed 7 (run folder tt_sample_70012, with the drawn resistor pair) stopped at 4.011 us,
  where the clock edge that registers code 1 ends, with ngspice's timestep too small on the
  output loop's probe branch. Rerun alone with signoff's own spiceinit it fails at the same
  point every time. It completes with reltol 1.1e-5 in place of 1e-5, with a largest step of
  99 ns in place of 100 ns, with the pair's schematic in place of its extraction, or without the
  extraction's ties on floating nets, so the failure follows the solver's step sequence rather
  than the circuit. The 31 other samples, the CI run's 16 and the corner runs completed. The
  linearity deck keeps its tolerances, because a changed option needs a recorded run with
  every figure unchanged, and the sample stays in the mismatch table as failed.
- **Operating points by gmin stepping.** The first linearity deck on operating points of
  idac_core took each of its 21 codes afresh, and every one failed Newton's direct iteration
  and went through dynamic gmin stepping, about 1,000 iterations (4 to 5 s) a code at tt and
  true gmin stepping at ss_cold, so a run cost nearly what the transient deck did. A DC sweep
  from a converged neighbour failed the same way, with itl2 raised to 500 too, and so did
  rounded starting guesses (0.01 V) on the converter's nets. Newton finds the point in a few
  iterations from starting guesses within about 0.1 mV of it. The deck now takes the first
  operating point by gmin stepping, writes 30 of its nets into the parameters of ``.nodeset``
  lines with ``alterparam``, and resets, so every later code converges directly. A run takes
  about 30 s, and the figures moved by 3e-6 LSB at most (doc/design.rst, CI run time).
- **A failed operating point taken from a transient.** ngspice 45 falls back on a transient
  operating point (optran) when gmin and source stepping fail, and reports it as found, so a
  deck of operating points could have measured a point that is no DC solution. The decks turn
  optran off (``optran 1 1 1 0 1u 0``, again after each ``reset``) and set
  ``strict_errorhandling``, so the run stops with an error. tests/test_linearity.py holds this
  on a node with no DC path.
- **Coarse steps read a larger backward excursion.** The settling deck with its step held to
  2 ns and read on the simulator's own points gave 0.773 LSB at tt, -40 C, where a 0.5 ns step
  gives 0.682, and a 1 ns step 0.783: the peak that the slew reaches before its dip, about
  30 ns after the edge, comes out higher on coarse steps. At the three locked corners the 2 ns
  step is within 0.007 LSB of the 0.5 ns one, so the bench keeps 2 ns, and the one extra
  temperature point where it reads high is judged more strictly, not less.
- **Ramp time step against the gap check.** The carry ramp on a step of up to 25 ns read the
  same figures as on 5 ns (backward 0.0375 against 0.0373 LSB at tt), but its samples are
  25 ns apart within 200 ns of an edge, so the backward measure, which refuses gaps over
  10 ns, could not judge it. The ramp bench moves to 10 ns, the largest step the check
  accepts, once a step of exactly 10 ns is let through its rounding.
- **Two make targets at once.** ``make crossings`` and ``make datasheet-samples`` both build
  ``all``, whose decoder check writes build/rtl/logic.txt, and run together one truncated the
  other's file, so the crossings target failed its check. Run such targets one after the other.

Drawn array
-----------

- **Rail pin in the middle of the row.** The schematic took each row's rail out at its middle
  column, but a met1 run from there would cross the rails of the neighbouring rows. The pin is
  now at the right-hand end of the row, and ``rp_`` is the 5.5 um of marked met1 from the last
  site to the array's edge.
- **Heavy element nodes.** The first drawing gave every row a full-length met3 track for every
  element, and the extraction put 386 fF on seg0 and 448 fF on seg7. Tracks now run only from
  the element's bus to its last unit in the row, which gives 146 to 206 fF.
- **Strap via enclosure.** The first cut of the cascode_via fault ended its met1 strap 0.075 um
  past the via, and both DRC decks flagged via.5a. The strap now ends 0.1 um past it, so the
  fault passes DRC and only LVS catches it.

Resistor pair
-------------

- **Marked li below its own minimum.** The first detour drawn for the rfb_jumper fault was
  0.17 um wide, the width of plain li, and Magic flagged li.7, which asks 0.29 um of li under the
  resistor marker. The detour is now 0.29 um wide, so the fault passes DRC and LVS and only the
  nominal ratio row catches it.
- **Gradient strings taken from the map.** The first gradient measure read the strings from
  cells/rpair.py and the centres from the GDS, and signoff refused the command because it never
  read the extracted netlist, so its figures were not the drawn circuit's. The measure now walks
  the extracted netlist from port to port, joining nets through the wiring resistors, names each
  piece by its schematic nets and takes only the centres from the drawing. It skips the
  teraohm ties that signoff puts on the floating nets under the resistor markers.

Dump side
---------

- **Dump switches on vdd.** The first driver took each dump switch's drain to vdd, so an off
  element's node sat near 1.0 V and emptied into isum when it was steered in. At tt the
  full-scale step first fell 13.6 LSB within 5 ns (tests/cases/first_step_up.txt), and the
  carry ramp fell 1.78 LSB at 127 to 128. The dump side is now a node of its own held at vref
  by idac_dump, and the carry ramp moves backwards by 0.04 to 0.08 LSB at most at tt, ss_cold and ff_hot.
- **Full-scale steps still move backwards.** With the dump node held, the full-scale step at tt,
  27 C still falls 2.6 LSB on the way up and rises 6.3 LSB on the way down, each for about 3 ns
  (4.1 and 11.4 LSB at ff_hot, 125 C). The dump node is not the cause. On a scratch copy of
  the netlist a 20 pF capacitor on it
  changed neither figure, and half-width charge-cancelling dummies on isum moved them by less
  than 0.5 LSB. The output amplifier answers a few nanoseconds after isum moves. Until then out
  follows isum through R_fb on the way up, and on the way down the class-A load's surplus
  lifts out as the R_fb current falls. A capacitor from isum to ground slows isum enough to
  help (2, 4 and 6 pF gave 2.3, 1.4 and 0.9 LSB at tt, the worse of the two steps), but 6 pF
  took pm_output at ff_hot down to 53 degrees, so it was not kept. Slower switch gates
  made the upward step worse, because the longer make-before-break overlap lets the dump
  node's own step reach isum.

  A third attempt fed the dump side forward to the output. The dump current is full scale less
  the summing-node current, so a copy of the dump follower's current, sunk from out, leaves
  the output stage a constant load, and on a step it moves within a few nanoseconds. With
  3 pF on isum and the Miller capacitor at 14.4 pF it brought the backward excursion to 0.52 LSB
  at most at tt, ss_cold and ff_hot, 125 C, on the extracted array, with pm_output at 56.6
  degrees. It was not kept. The copy devices, short for speed, load out with their output
  resistance and change the loop gain with the code, so superposition_lsb went to -0.032 LSB
  at tt and -0.097 at ff_hot (DNL 0.080 and INL 0.171 LSB there) and zero scale to -2.8 mV.
  With long mirrors the copy came too late and the excursion went back to 6.0 LSB. These runs
  used scratch copies of the netlist.

  The fourth attempt, kept, cascoded the copy and changed the amplifier around it
  (doc/design.rst, Output amplifier: folded cascode and dump copy). A cascoded copy alone, on
  the first circuit's amplifier, still gave -0.076 LSB of superposition residual at ff_hot,
  because the residual did not come from the copy's output resistance: the first stage's gain
  near 55 when hot let isum follow the second stage's current and V_DS, and the copy's own
  error at its low currents (near code 255) bent that path further. A zero-delay ideal copy
  left 3.1 LSB at ff, 125 C, because the follower's current rises only as the dump node dips,
  so the copy lags isum's rise; 3 pF on isum slows that rise to about 40 mV/ns. The circuit
  kept has a folded-cascode first stage, a 3 pF summing-node capacitor, a copy whose NMOS
  devices are short under cascodes, the compensation capacitor returned to the folding node,
  and the amplifier's return on its own run. By the first backward measure, which counted
  only falls below the value at the clock edge, its full-scale steps moved backwards by
  0.73 LSB at most (ss_cold, 125 C) at the three corners at -40 and 125 C in the CI run of
  commit 0fa64c3, and ``settling_backward`` read as met. The next entry gives the dip that
  this measure missed. The runs that led to the attempt used scratch copies of the netlist
  with the extracted array, each at one corner.
- **A dip at the end of the slew, missed by the measure.** The datasheet's plot of the CI
  run of commit 0fa64c3 showed the full-scale step up ringing near its top. On that run's
  waveforms out reached 1.318 V at ss_cold, 125 C, 0.23 us after the edge, and then fell to
  1.040 V within 14 ns. The backward measure then counted only falls below the value at the
  clock edge, so it read 0.73 LSB and settling_backward passed. Counting a fall below any
  level already reached (up to the final value), the same waveforms read 9.7 to 95 LSB over
  the three corners at -40, 27 and 125 C, and the carry ramp 0.04 to 0.25 LSB. A scratch run
  with the amplifier's nodes saved traced it: the pair's whole tail (45 uA at tt) exceeds a
  folding sink (37 uA), so while out slews both folding cascodes cut off, fold_b rises to
  0.95 V and the mirror stops. n1 is then held by nothing. As isum comes back the mirror turns
  on, n1 rises from 0.42 to 0.70 V in 20 ns, and the second stage sinks 167 uA from out. A
  Miller branch from n1 to out, which carries no DC current, holds n1: at ss_cold, 125 C,
  1, 2 and 4 pF alone left 20.5, 4.7 and 4.0 LSB, and 2 pF with 2.5 kOhm 2.3 LSB; with 3 pF
  and 2.5 kOhm the slew's end dips by 0.12 LSB at most at ss_cold, tt and ff_hot, 125 C and
  ff_hot, -40 C, and what is left is a sag of up to 3.7 LSB just after the dump copy's lead,
  7 to 20 ns after the edge (ff_hot, 125 C), where 5 kOhm gave 4.7 to 6.1 LSB. The 3 pF
  branch with 2.5 kOhm went into commit 1ee1dc8. Its CI run read 0.55 to 3.57 LSB of
  backward excursion (0.83 LSB at most at ss_cold, 1.62 at tt and 3.57 at ff_hot, each within
  40 ns of the edge, where out gives back part of the copy's fast lead on the way up and on
  the way down), phase margins of 71.2 to 76.6 degrees and settling within 1.49 us, with
  every DC figure the same within 2e-7 LSB. But two of the 16 mismatch samples at ff_hot
  oscillated while the superposition bench held codes 0 to 8, by some 0.1 V about 0.6 V, and
  read -151.8 and +60.6 LSB of residual, where the circuit without the branch had met every
  sample. The branch was taken out again, and ``settling_backward`` stays in
  signoff/pending at 95 LSB, the figure of the circuit as it stands. Folding sinks that carry
  more than the tail would keep the cascodes on through the slew, at the cost of supply
  current and of offset (doc/design.rst), and a Miller branch would then have to be checked
  across mismatch near code 0 first; neither was run. The scratch runs above used copies of
  the decks of the CI run of commit 0fa64c3, each at one corner and temperature.
- **The fifth attempt: a tail below the sinks, and n1 damped.** The folding sinks were first
  raised to 60 uA under the 45 uA tail. That kept both cascodes on and the slew's end no
  longer fell, but every device of the folding branch then carried 2.6 times its current:
  the amplifier's offset across 40 mismatch samples at tt, 125 C rose from a σ of 2.00 to
  2.96 mV, with 2.8 to 7.0 mV of systematic offset, so it was not kept. The tail went down
  to 30 uA instead, under the 37 uA sinks, with the input devices three times as wide to
  keep their gm (doc/design.rst, Output amplifier: folded cascode and dump copy). The slew's
  end was then clean, but the step up still fell back 17 to 35 LSB within its first 10 ns
  in ``tia_step`` (ff_hot, 125 C at worst). Saving n1, fold_a and fold_b traced it: the
  dump copy's step lifts out by 0.14 V within 5 ns, the compensation capacitor carries that
  into fold_a, the cascode xca draws less from n1, n1 rises from 0.52 to 0.68 V, and the
  second stage pulls out back by 95 mV before the main loop takes over. The local loop from
  n1 through the second stage, out, the capacitor and the cascode back to n1 has two
  integrators above the branch's own corner (n1's few hundred femtofarads and out's load)
  and rang near 100 MHz, and the copy's step excites it. The circuit before this attempt fell
  back the same way (26 LSB at ff_hot, 125 C, on the same bench) before its slew-end dip. A
  low-pass filter on the copy's gate line removed the lead (0.58 LSB up at ff_hot, 125 C
  with 20 ns) but let the step down start the wrong way again (28 to 48 LSB), as before the
  copy. A series resistor and capacitor from n1 to vss damp the ring: with 3 pF, 1, 2, 5, 10
  and 20 kOhm left 24, 18, 3.1, 0.9 and 12 LSB on the step up at ff_hot, 125 C, and 7 kOhm
  0.26 to 0.84 LSB up and 0.28 to 0.67 LSB down at the three corners at -40 and 125 C and at
  tt, 27 C. The circuit keeps 7.5 kOhm (three 2.5 kOhm pieces) and 3 pF, which gave 0.32 to
  0.84 LSB up and 0.25 to 0.70 LSB down on the same runs. These
  runs used scratch copies of the ``tia_step`` decks with the nodes saved, one corner and
  temperature each; the whole DAC's figures are in doc/design.rst.
- **Systematic offset from the wider mirror.** With the folding branch at 22 uA the mirror
  carried half as much current again, and the mismatch between its output device's V_SD and
  the diode's, set by the cascode gate's two replica diodes, moved zero scale by 0.9 to 2.0 mV
  over the corners at -40 and 125 C (``tia_dc``, 0.5 to 1.4 mV before). Replica diodes of
  14 um overshot to -2.1 mV at ff_hot, 125 C; 20 um, kept, gives -0.5 to +1.4 mV. Scratch
  copies of the ``tia_dc`` decks, each corner at -40 and 125 C.
- **Still backwards at four crossings.** The same measure on scratch copies of the tia_step
  decks of ``make crossings`` read 1.32 to 2.54 LSB at sf, -40 and 125 C, at ff with high
  passives, -40 C, and at ss with low passives, -40 C, where the locked corners read at most
  0.84 LSB on that bench. Here out gives back a few millivolts of the copy's lead 10 to 30 ns
  after the edge, while isum is still moving and the current through R_fb grows faster than
  the main loop takes over. A damping resistor of 5 or 10 kOhm instead of 7.5 kOhm moved these
  figures between 0.7 and 3.6 LSB without closing them, so the damping branch is not the
  cause. Not yet fixed; signoff/pending lists it (doc/design.rst, Crossings).
- **Superposition residual when hot.** The residual reached 0.018 LSB at ff_hot without
  mismatch and up to 0.0285 LSB across mismatch samples, against a 0.02 LSB bound. Replacing
  each block of a scratch copy by an ideal one traced it: with an ideal output amplifier and
  an ideal dump buffer it fell to 2e-6 LSB. The output amplifier's first stage had a gain near
  55 at ff, 125 C, so isum sat 2.2 mV lower at code 255 than at code 0 as n1 moved 122 mV with
  the second stage's current, on a curve rather than a line (+0.034 LSB). The second stage's
  current, 180 uA at code 0 and 52 uA at code 255, also returned on the ground run of R_ref,
  the bias and the converter, and its 0.3 mV of drop moved the reference current with the code
  (-0.015 LSB). The two partly cancelled. The folded-cascode first stage and a return run of
  the amplifier's own removed both, and in the CI run of commit 0fa64c3 the residual is
  -0.0047 LSB at ff_hot and at most 0.0078 LSB in magnitude across 16 mismatch samples
  there.
- **A node name used twice, again.** The first folded-cascode cut named its isum-side
  folding node ``fb``, which is already the amplifier's port to R_fb. The operating point
  came out with isum near 0 V and n1 at vdd. Renamed ``fold_b``, the stage biased as planned.
- **A planted fault that compensated better.** The first cut of the compensation fault for
  the new amplifier tied the Miller branch to the folding node fold_a instead of n1. The
  phase margin rose to 104 degrees at tt, because that is cascode compensation: the
  capacitor's current reaches n1 through the cascode and never passes ahead of the second
  stage. The circuit now uses it, with 9.8 pF in place of 14.4 pF, and the fault
  (compensation_branch) puts both ends of the branch on out, which leaves -78 degrees.
- **A 1 us grid hides a 20 ns excursion.** The ramp decks linearize out to a 1 us grid before
  writing it, so an excursion between samples could not be measured. They now also write the
  simulator's own time steps (ramp_raw.txt, at most 5 ns apart), and measure/ramp.py refuses a
  step window whose samples are more than 10 ns apart.
- **Carry ramp past its time limit on the extracted array.** With the extracted array the ramp
  bench at tt and ss_cold ran past its 36-minute limit on a loaded machine and was stopped with
  no result. The extracted array's coupling capacitors tie vbn and vcn to every unit's inner
  nodes, and the default sparse solver spent 26 times longer factorising the matrix (settling
  at tt, 27 C, 4 us: 205 s of factorisation against 7.9 s on the schematic array). KLU
  (``options = "klu"`` in each configuration) gave the same operating point and waveform
  figures to every printed digit and brought it to 7.0 s. The ramp bench then took about 9
  minutes a corner with three corners at once.
- **A node name used twice.** The first cut of the dump feed-forward (above) named its sense diode's
  node ``sense``, which was already the buffer's own input node behind its loop probe. The
  diode then fed the dump node, the stability bench's operating point came out with the dump
  node at 1.51 V and the output loop saturated, and no margin could be read. Renamed, the
  attempt ran, and it was then dropped for the reason given above.

Model, decoder bench and flow
-----------------------------

- **Element currents in the zero-current state.** The first model_currents deck loaded isum
  and dump with copies of the held element currents and found a fresh operating point for
  code 0 and then for code 255. The second one fell into the converter's zero-current state
  (every element near 10 pA, out at vref). The share of full scale is now a swept source,
  so each point starts from the last.
- **Half-way crossing 27 ns late.** With slew and settling alone, the model crossed half of the
  step from 0 to 255 27 ns after the transistors at tt. The output amplifier moves some
  60 mV within the first 12 ns, ahead of its slew. tia_step now also prints lead, the share
  of the step already there when the slewing line through the 20% and 80% points is taken
  back to the step (0.086 at tt), and the model passes that share at once. The difference
  fell to 5.5 ns.
- **Model 17 ns late at ss_cold, tail sink not changed.** With the lead in place the model
  crosses half of the full-scale step 17 ns after the transistors at ss_cold, against 5.5 ns
  at tt. The whole circuit slews at 3.2 V/us there and tia_step at 2.57 V/us, because the
  output amplifier's tail comes from one W = 17.3 um sink in idac_bias. That device lands in
  another model bin than the unit, and at ss_cold it gives 10.07 uA where 20 units give
  9.1 uA. A tail of 20 unit devices brought the difference to -4.5 to 9.8 ns over the three
  corners, but the CI run of that circuit gave a superposition residual of 0.0256 LSB at
  ss_cold, over its 0.02 LSB bound, because the output amplifier then carries less current
  there. The wide sink was kept, and model_halfway reads 17 ns at ss_cold against its 20 ns
  bound.
- **Model half-way crossing off by 65 ns with the new output amplifier.** With the folded
  cascode and the dump copy, tia_step (an ideal current step into isum) gave a slew of
  1.7 V/us at ss_cold and 4.1 V/us at ff_hot, where the whole circuit slews at about 3 V/us
  at every corner, and model_halfway read +65 and -31 ns. The new amplifier's step is shaped
  by its neighbours: the copy follows the dump buffer's follower, and the array's current
  sags while the step kicks vbn and vcn, which an ideal source cannot do. A stand-in sink of
  the unit's size 255 times with the real dump buffer, and a slew taken through the 20% and
  50% points (the step is fast to about 30% and slower after), still left -21 ns at ff_hot,
  because the stand-in's stiff vbn did not sag. tia_step now holds the converter, bias,
  extracted array, rails, dump buffer and resistor pair of idac_core and switch pairs of the
  drivers' sizes, without the drivers and the decoder. Its tau from 10 to 1 LSB of error
  then read the bias's own recovery (214 to 234 ns), and the first-order model came 26 to
  48 ns late. tau is now taken from 50 to 10 LSB of error, the amplifier's approach, and the
  tail below some 5 LSB stays out of the model (R13, R20).
- **Block decks failed after a reset outside sign-off.** tia_step, run by the model bench with
  a plain ngspice start-up, stopped after ``alterparam`` and ``reset`` with "could not find a
  valid modelname". The bench now runs every deck with the start-up file that sign-off gives
  its commands (SPICE_USERINIT_DIR, with ngbehavior=hsa), and fails if it is not set.
- **Model output stuck after a code change.** The first event-driven output stage woke on the
  switch vector, before the process that computes the target had run, saw a settled output
  and slept again. It now waits on the target itself.
- **Icarus string handling.** A conditional operator between two strings returned an empty
  string, and an associative array keyed by string was refused, so the parameter reader
  names its parameters by index with if and case.
- **Model testbench hang.** The ramp testbench scheduled a code change before the previous
  clock fall, which is a negative delay in sequential code, and Icarus waited for ever. The
  code now moves 0.6 us after each edge, once the clock is low.
- **Flow reports missing.** The ORFS target for the final report does not write 6_final.sdc,
  which only the finish target copies, so flow/run.sh asks make for both. A clean detailed
  route leaves its violation report empty, so the report is only required to exist and its
  count must equal the route metrics'.
- **Derate read back without its type.** write_sdc folds equal cell and net derates into one
  ``set_timing_derate -early 0.9500`` line, so flow/run.sh counts such a line for both.
- **Unconstrained reset input.** check_setup reported rst_n without an input delay. It now has
  a zero input delay that anchors its 10 ns release bound.
- **ABC period read from the SDC text.** ORFS finds ABC's clock period by a pattern over the
  SDC, which would have read the Tcl variable, so config.mk gives ABC_CLOCK_PERIOD_IN_PS.
- **Decoder synthesis stalled in ABC in CI.** Twice the flow bench of a clean-clone CI run
  stopped in Yosys's ABC step until its 20-minute limit, with yosys and yosys-abc both idle on
  their pipes. flow/run.sh had placed TMPDIR inside the run folder, so the path of ABC's
  temporary script was well over 80 characters. By default Yosys drives ``yosys-abc -s``
  through a pipe and waits for readline to echo each ``source .../abc.script`` line. With TERM
  unset, as in CI, readline assumes 80 columns and scrolls a longer line sideways, so the echo
  never matched. TMPDIR is now a short folder under /tmp, removed on exit. Synthesis also runs
  flow/synth_abc.tcl, which sets the Yosys scratchpad entry abc.exe to flow/yosys_abc.sh, so
  Yosys starts ABC afresh for each call with the script as an argument and has no echo to wait
  for. The wrapper records every call, and run.sh fails unless the ABC runs in the Yosys logs
  equal the calls recorded (two in this flow). tests/test_flow_hang.py runs synthesis with
  TERM unset and a 90-character TMPDIR under a 120 s time-out. It timed out with the run.sh of
  559a285 and passes in about 3 s with the fix.
