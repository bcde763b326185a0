Design review findings
======================

The architecture plan was reviewed before design work by reviewers who had no part in it, and
a second set of cases was raised later from the plan and the specification. The signed-off DAC
and the plan for the work beyond the specification were read again in the same way (R12 to
R29), and so was the DAC of commit b062e73. A finding whose part is not built yet says which piece of work it belongs to. Each finding is
listed with its failing case, its severity, what was done and the test or run that covers it.
A test named here as pending stands in signoff/pending until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A pfet_01v8 input pair at 0.6 V common mode needs its tail above a 1.62 V supply at ss,
       -40 C, so neither OTA biases.
     - Serious
     - lvt PMOS pairs in their own n-wells tied to the tail, 400 um^2 in the converter and
       450 um^2 in the output amplifier.
     - Rows ``v2i_tail_margin`` and ``tia_tail_margin`` (at least 50 mV over V_DSsat at every
       corner and at -40 and 125 C); row ``zero_scale_mismatch``.
   * - DR2
     - R_ref, follower and a pfet_01v8 diode need about 1.9 V at ss_cold, so I_ref falls to
       about 65%.
     - Serious
     - lvt diode and mirror, lvt follower in weak inversion, 48 uA kept because the branch
       closes.
     - Rows ``v2i_follower_margin``, ``v2i_diode_margin``, ``v2i_mirror_margin`` and
       ``v2i_current`` (I_ref R_ref / vref - 1).
   * - DR3
     - A five-transistor OTA cannot reach the follower gate at ff_hot, so the converter loop
       saturates.
     - Serious
     - Folded-cascode OTA and a 400 um wide follower.
     - Row ``v2i_ceiling_margin`` (OTA output ceiling less the follower gate).
   * - DR4
     - The sink stack is tightest when hot: at ff_hot a sink sized at ss_cold needs 0.70 V of
       the 0.60 V under isum.
     - Serious
     - Sink at about 9.4 S/A at tt, cascode in weak inversion, both checked at ff_hot and at
       125 C.
     - Rows ``array_sink_margin`` and ``array_cascode_margin`` at every corner and at -40 and
       125 C. ``make mismatch``: 16 samples each at ss_cold and ff_hot met every linearity
       row (worst DNL 0.22 LSB, INL 0.31 LSB, gain error -1.81%, at ss_cold).
   * - DR5
     - A full-scale step collapses isum, drives every sink into triode and kicks vbn. With a
       weak-inversion pair and a falling-edge latch the step took 2.05 to 2.15 us.
     - Serious
     - Latches open while the clock is high, a summing-node clamp in the output amplifier, an
       output stage slewing above 1.5 V/us.
     - Row ``settling`` at every corner and temperature end; the bench prints min(isum), the
       slew rate and the vbn excursion.
   * - DR6
     - The output loop loses 13 to 16 degrees between code 0 and code 255 as the second-stage
       current and the isum pole move.
     - Serious
     - Nulling resistor of one resistor piece (2.5 kOhm), above 1/gm of the second stage at
       full scale.
     - Row ``pm_output``, the smaller margin of codes 0 and 255.
   * - DR7
     - A model that multiplies measured currents by 5.5 kOhm is 24 to 28 LSB off at ss_cold
       and ff_hot.
     - Serious
     - The model takes its element currents and R_t from block benches at the same corner,
       as R6 below describes, so R_fb's corner value and the output amplifier's own error
       both enter. At tt, R_t is 5.49 kOhm.
     - Row ``model_agreement`` at every corner.
   * - DR8
     - Converter loop gain and mirror drain mismatch add about 3% of systematic gain error at
       ff_hot.
     - Serious
     - Folded-cascode OTA times follower gain of 69 to 79 dB, a mirror cascoded inside the
       diode loop.
     - Rows ``v2i_current`` and ``v2i_mirror`` at every corner and temperature end;
       ``gain_error`` and ``gain_error_mismatch``. The stability bench prints the converter's
       DC loop gain.
   * - DR9
     - ramp_full runs past signoff's 30-minute default and CI is larger than planned.
     - Serious
     - Dummies left out of the schematic, a 20 us slice timed first, ``minutes`` set from it,
       16 mismatch samples.
     - The slice run and the CI time, both in the README.
   * - DR10
     - Kind "models" has no LVS, so a layout fault there can never be caught.
     - Serious
     - The drawn array has a configuration of kind analog of its own, signoff/idac_array.toml.
     - ``drc`` and ``lvs`` there, and the planted fault cascode_via, which ``lvs`` catches.
   * - DR11
     - A frozen output met a ramp limit of zero, and a start-up judged against its own final
       value passed a dead converter.
     - Serious
     - Ramp steps are judged against 0.5 LSB; start-up is judged against the ideal code-128
       output within the zero-scale and gain limits.
     - Rows ``ramp``, ``ramp_full`` and ``startup``; the frozen-output cases in
       tests/test_ramp.py and tests/test_settling.py.
   * - DR12
     - Drivers had no reset, so a noiseless operating point could hold a latch at its
       metastable point.
     - Minor
     - Drivers cleared to the dump side by rst_n; every bench clocks its first code in a
       whole cycle after reset.
     - Bench ``driver_tran`` (reset_ok), bench ``decoder_cosim`` with each decoder output
       delayed by its own 0.25 to 4.75 ns.
   * - DR13
     - Bridge levels did not follow the supply, and an uncascoded mirror moves I_ref by 0.5 to
       1% for a 100 mV step.
     - Minor
     - Bridge levels from {vdd}; the mirror cascoded.
     - Stretch row ``supply_step``.
   * - Second review, 1
     - The plan gave the model a half-cycle latency while the circuit moves within about
       10 ns of the registering edge.
     - Serious
     - The model takes driver_tran's clock-to-switch delay at its corner as t_d (0.47 ns at
       tt), and its bench compares the half-way crossing time of the step from 0 to 255 with
       the transistors.
     - Row ``model_halfway`` (within 20 ns) at every corner.
   * - Second review, 2
     - The drop along each row's source rail was in no simulation, because the row rails
       were single nets.
     - Serious
     - Each row's rail is divided between its 17 sites by met1 resistors, drawn under the
       metal-resistor marker, so the extracted array carries the drawn values. The pin sits
       at the row's end on the array's edge.
     - Row ``array_rail_spread`` (at most 0.2 mV across the whole array).
   * - Second review, 3
     - Sixteen reference units give 0.9% of gain error at 3 sigma, not 0.3%, and a small
       mirror gives several percent.
     - Serious
     - The mirror units were made 2000 um^2 each (0.7% at 3 sigma when cold) and are now
       4000 um^2 (0.53%), the budget is corrected in doc/design.rst, and the start-up bench
       carries the mirror's gate capacitance.
     - Rows ``gain_error_mismatch`` and ``startup``.
   * - R5
     - The linearity bench builds 256 codes from 21 measured codes and printed its
       superposition residual, but no row held it, so a change that broke superposition
       would leave DNL and INL silently wrong.
     - Serious
     - A project row holds the residual within 0.02 LSB in magnitude at every corner.
     - Row ``superposition`` (linearity.superposition_lsb).
   * - R1
     - At fs, 125 C, 1.62 V the mirror diode's cascode had 1.4 mV over V_DSsat and the 6:1
       mirror error rose to 0.25%. The unit's V_SG there (0.49 V) is less than the unit's and
       the cascode's V_DSsat plus 50 mV each, with the cascode at 0.10 V.
     - Serious
     - Cascodes four units wide in weak inversion (0.07 V of V_DSsat), and a wider vcp diode
       that centres the unit's V_SD. Unit and cascode keep 55 and 57 mV there.
     - ``make crossings``; rows ``v2i_diode_margin`` and ``v2i_mirror`` at every corner and
       at -40 and 125 C, and ``v2i_diode_margin_low_supply`` (1.62 V, 125 C).
   * - R2, follower
     - At sf, -40 C, 1.62 V the follower had 23 mV over V_DSsat, because the lvt diode's V_SG
       reaches 0.95 V there. The kit's sf corner has its slowest lvt PMOS.
     - Minor
     - The mirror unit runs at half the density (two W=100 L=20 devices at 4 uA), which
       holds that V_SG to 0.89 V. The diode loop closes through an NMOS level shift with its
       gate on vdd, which is in triode when the PMOS is slow and cold. When the PMOS is fast
       and hot it saturates and gives the in-loop cascode back the V_SD that the lower V_SG
       takes. The follower keeps 87 mV at sf, -40 C, and the diode unit and cascode 88 and
       167 mV at fs, 125 C.
     - ``make crossings``; rows ``v2i_follower_margin``, ``v2i_diode_margin``,
       ``v2i_diode_margin_low_supply`` and ``v2i_startup``.
   * - R2, OTA ceiling
     - At fs, 1.62 V the converter OTA's ceiling was 43 and 44 mV over the follower gate at
       -40 and 125 C, because its PMOS cascodes shared vcp and left the loads 0.3 to 0.4 V.
     - Minor
     - The OTA's PMOS cascodes have their own bias (vcpo). The ceiling keeps 118 and 146 mV.
     - ``make crossings``; row ``v2i_ceiling_margin``.
   * - R7
     - Substrate ties only around the array would leave some 150 units beyond the 6 um
       latch-up reach that Magic's full rules apply.
     - Serious
     - A contacted p-tap strip on vsub beside every column, within 1 um of the nearest
       n-diffusion, and never touching a source rail. A 3 by 3 tile was checked with Magic's
       full rules and the kit's KLayout deck first; with its taps removed Magic reports 100
       LU.2 errors.
     - ``drc`` in signoff/idac_array.toml.
   * - R8
     - array_dc read operating points of named devices inside the array, which extraction
       renumbers, so its three rows could not run on the extracted array.
     - Serious
     - V_DS comes from the unit nets, which keep their schematic names, and V_DSsat from a
       replica unit on the same vbn and vcn, whose size a test ties to cells/array.py. At tt
       the new bench gives the same margins as the device reads within 0.03 mV on the
       schematic, and the same figures on the extracted array.
     - Rows ``array_sink_margin``, ``array_cascode_margin`` and ``array_rail_spread`` on the
       extracted array at every corner and at -40 and 125 C; tests/test_array_replica.py.
   * - R9
     - The sink_length patch changed only the netlist writer, so on the extracted array it
       would change nothing and count as not caught.
     - Serious
     - One per-site size function, ``unit_size`` in cells/array.py, sizes both the netlist and
       the drawing. The patch is cut against it, and its build regenerates both.
     - ``faults`` in signoff/idac_array.toml (sink_length fails ``array_dnl`` on the extracted
       array) and in signoff/idac.toml (sink_length_model fails ``model_dnl``).
   * - R3
     - At tt the off elements sat near 1.0 V on the dump side and emptied into isum when
       steered in. The full-scale step first fell 13.6 LSB (0.600 to 0.562 V) for about
       5 ns, and the carry ramp fell 1.78 LSB at 127 to 128.
     - Serious
     - The dump side is a node of its own held at vref by idac_dump, so the element's
       cascode drain does not move when it is switched, and the carry ramp moves backwards by
       0.08 LSB at most. The full-scale steps still move backwards for about 3 ns, because the
       output amplifier answers late. Three repairs of that part were tried (doc/failures.rst)
       and none was kept, so the part is open and listed in signoff/pending.
     - Rows ``ramp_backward`` and ``settling_backward`` (at most 1 LSB, on the raw
       waveform within each step); the first circuit's step in tests/test_settling.py.
   * - R4
     - The settling bench only stepped up, while a DVS reference steps down as often.
     - Serious
     - The settling bench steps 255 to 0 at 7.01 us, after the upward step has settled.
       It settles in 0.29 to 0.54 us across the corners and temperature ends.
     - Row ``settling_down`` (at most 2 us at every corner and at -40 and 125 C).
   * - R10
     - A dump node fed from the vref pin would carry (255 - code) x 0.5 uA through the
       bench's 100 Ohm, sag the pin by up to 12.75 mV, and give about -1.33 LSB of INL and
       +4% of gain error.
     - Serious
     - idac_dump has its own follower from vdd, and vref reaches only an input gate. Its
       current is counted in the supply row, its loop is shown at codes 0 and 255, and its
       load step is in both full-scale steps of the settling bench. zero_mv and gain_pct
       refer to the bench's reference source value, never to the pin, so a load on the pin
       cannot hide in them.
     - Rows ``supply_current``, ``pm_dump``, ``dump_margin``, ``settling`` and
       ``settling_down``; the linearity bench at tt (DNL, INL, zero scale and gain error
       unchanged).
   * - R11
     - A backward-excursion figure taken from the ramp decks' 1 us grid could not see a
       20 ns excursion, so it could never fail.
     - Serious
     - The ramp decks also write the simulator's own time steps, and the settling bench its
       raw waveform. measure/ramp.py and measure/settling.py take the excursion within each
       step's window and refuse a window whose samples are more than 10 ns apart.
     - Rows ``ramp_backward`` and ``settling_backward``; the first circuit's full-scale step
       (tests/cases/first_step_up.txt) reads 13.6 LSB in tests/test_settling.py.
   * - R6
     - A model that takes its element steps in volts from the whole circuit, and is then
       compared with the whole circuit at the codes that set those steps, agrees with itself
       and cannot fail model_agreement.
     - Serious
     - The model bench takes the 19 element currents from the converter, bias, rail network
       and extracted array (benches/blocks/model_currents.sp, with the output amplifier and dump
       buffer carrying the element current at codes 0 and 255), R_t and v_zero from tia_dc
       (R_t is the measured change of out over the change of array current), t_d from
       driver_tran, and slew, settling time constant and lead from tia_step. It compares the
       model with a whole-circuit transient of its own (benches/dac/model_codes.sp).
     - Rows ``model_agreement``, ``model_halfway``, ``model_dnl`` and ``model_inl`` at every
       corner; the fault ``sink_length_model`` fails ``model_dnl``.
   * - R12
     - res_high_po mismatches by about 0.68% for a 1.41 by 9.65 um piece in the model set that
       signoff simulates, so R_ref of five pieces against R_fb of 55 gives 0.95% of gain
       error at 3 sigma, against the 0.35% that the budget carried.
     - Serious
     - R_ref is now two strings of ten pieces in the drawn pair idac_rpair, which brings the
       resistor line to 0.49% at 3 sigma (σ 0.164% measured on the extracted pair).
     - Rows ``rpair_gain`` (16 samples at tt) and ``rpair_gain_extremes`` (16 at ss_cold and
       at ff_hot) in signoff/idac_rpair.toml, -0.38% to +0.18%; row
       ``gain_error_mismatch`` in signoff/idac.toml.
   * - R13
     - The model settles to 0.5 LSB 0.33 to 0.35 us after a full-scale edge, while the
       transistors take 0.84 to 1.08 us, because its first-order output stage leaves out
       vbn's recovery from the step's kick.
     - Serious
     - A settling tail for each direction in the model, from a bench of the bias and the
       extracted array. Belongs to the work on the modes and the model. Not built yet.
     - A project row comparing the model's settling time with the whole circuit's at every
       corner, up and down, with that work.
   * - R14
     - A full-scale step moves out the wrong way for about 3 ns, by up to 11.6 LSB on the way
       down at ff, 125 C, from raw waveforms.
     - Serious
     - The fourth attempt: a cascoded copy of the dump current sunk from out, 3 pF on isum, a
       folded-cascode first stage with cascode compensation, and the amplifier's return on a
       run of its own (doc/design.rst, Output amplifier: folded cascode and dump copy;
       doc/failures.rst, Dump side). It removed the first few nanoseconds' glitch, but its
       folding cascodes cut off while out slews and the step falls by up to 95 LSB at the
       slew's end, which the first backward measure, counting only falls below the value at
       the clock edge, did not see. The measure now counts a fall below any level already
       reached. A Miller branch from n1 to out brought it to 3.6 LSB but made two of 16
       mismatch samples at ff_hot oscillate near code 0, and was taken out. The fifth
       attempt, kept: the pair's tail is below the folding sinks, so neither cascode cuts off
       while out slews, and a 7.5 kOhm and 3 pF branch from n1 to vss damps the local loop
       that gave back the dump copy's lead (doc/design.rst, Output amplifier: folded cascode
       and dump copy). Met at the locked corners; four of the eleven crossing corners still
       read 1.3 to 2.5 LSB (doc/design.rst, Crossings), so the finding stays open there.
     - Row ``settling_backward``, met at the locked corners (doc/design.rst gives the runs);
       its crossing figures are listed in signoff/pending; the known-answer test on the dip
       (tests/cases/dip_step_up.txt, 95.2 LSB); row ``superposition_mismatch`` at tt and
       ff_hot, where the Miller branch had failed.
   * - R15
     - The datasheet's DNL and INL curves came from the real-number model, while the
       signed-off figures come from the transistor linearity bench.
     - Minor
     - doc/plots.py draws the 256-code DNL and INL that measure/linearity.py builds from the
       linearity bench's own runs at the three corners and for the CI mismatch samples, and
       names the run on the plot. The model's curves stay as a second plot labelled as the
       model.
     - doc/linearity_extracted.png, from the CI run that the datasheet names.
   * - R16
     - Noise and supply rejection were never simulated, while a reference passes both to its
       rail and a buck's ripple near 1 MHz sits on the same supply.
     - Serious
     - noise and psrr benches at codes 0, 128 and 255 with project rows and datasheet curves.
       Belongs to the work on supply rejection and noise. Not built yet.
     - Those rows at every corner, with that work.
   * - R17
     - The decoder's flow hung in Yosys's ABC step in two clean-clone CI runs: with TERM unset
       and TMPDIR under a deep run folder, readline in yosys-abc scrolls the long ``source``
       line sideways and Yosys never sees the echo it waits for.
     - Serious
     - flow/run.sh keeps TMPDIR short, and flow/synth.tcl names ABC's executable through the
       scratchpad entry abc.exe, a wrapper that records each call, so no ABC call waits on an
       echo. The flow bench fails unless every ABC call in Yosys's logs went through the
       wrapper.
     - tests/test_flow_hang.py (synthesis with TERM unset and a 90-character TMPDIR, under a
       time-out); the flow rows.
   * - R18
     - In power-down, xshift and a charged follower gate would keep 0.6 V across R_ref, about
       48 uA.
     - Serious
     - The follower's gate is pulled to vss while en is low, and the off current is taken from
       a transient after en falls. Belongs to the work on the modes. Not built yet.
     - The off-current row at tt and ff_hot, with that work.
   * - R19
     - Enabling and disabling would step the rail, and the ramp's backward figure was quoted
       as 0.03 LSB where the rows give up to 0.055.
     - Serious
     - With ramp high, en falling first ramps the code to 0 and only then cuts the bias. The
       ramp figure is quoted as 0.08 LSB. Belongs to the work on the modes. Not built yet.
     - A whole-circuit transient of en falling with ramp high and the logic bench's checks,
       with that work.
   * - R20
     - A bias and array bench with the element drains held sees no kick, so it cannot give the
       model its settling tail, and one tail cannot serve both directions.
     - Serious
     - The drains are driven with the isum waveform of the output amplifier's own step bench,
       one tail for each direction. Belongs to the work on the modes and the model. Not built
       yet.
     - The model's settling row, up and down, with that work.
   * - R21
     - Extraction keeps capacitance only, so uneven jumpers or a gradient between the resistor
       pieces could never move rpair_gain while LVS passes.
     - Serious
     - Every jumper, lead and bus is drawn under its layer's resistor marker and matched by
       LVS. A nominal ratio row holds 0.2%, and measure/gradient.py reads the strings from the
       extracted netlist and the piece centres from the GDS for rows on a 1% gradient.
     - Rows ``rpair_nominal`` and ``rpair_gradient_x`` and ``_y`` in
       signoff/idac_rpair.toml. The faults rfb_jumper (uneven jumpers from the map, LVS
       passes, ``rpair_nominal`` fails) and ref_row_shift (``rpair_gradient_y`` fails) are
       caught, and rref_short by LVS. Rows ``array_gradient_dnl_x`` to ``_inl_y`` in
       signoff/idac_array.toml hold the extracted array under the same gradient.
   * - R22
     - Supply rejection at code 255 is 22.3 to 29.2 dB at 1 MHz and 32.9 to 37.1 dB at
       100 kHz, and the converter's PMOS mirror and its cascode bias pass the ripple.
     - Serious
     - The converter's path closed first, then the output amplifier's, with rows of 40 dB at
       100 kHz and 30 dB at 1 MHz. Belongs to the work on supply rejection. Not built yet.
     - The psrr rows and a split-supply run, with that work.
   * - R23
     - Noise from 10 Hz to 100 kHz is 79 to 81 uV rms at code 255, near a 100 uV row, with a
       white floor twenty times R_fb's own.
     - Minor
     - The source traced and a filter on the mirror gate or on vbn, kept clear of the settling
       tail. Belongs to the work on noise. Not built yet.
     - The noise row at code 255 at every corner, with that work.
   * - R24
     - At ff_hot with 16 mismatch samples the superposition residual reached 0.026 LSB, four
       samples above the 0.02 LSB bound, while CI judges it without mismatch.
     - Serious
     - Traced with ideal blocks in a scratch copy: the first stage's gain near 55 when hot
       let isum follow the second stage's current on a curve, and that current moved the
       ground of R_ref. Closed in the circuit by a folded-cascode first stage and a return run
       of the amplifier's own (doc/design.rst); the bound is unchanged.
     - Row ``superposition_mismatch``, 16 samples at tt and at ff_hot, on the bench
       superposition, in the CI run of commit 0fa64c3 (-0.0078 LSB at worst, at ff_hot) and
       again with the slewing repair (doc/design.rst, Output amplifier: folded cascode and
       dump copy);
       ``make mismatch`` prints it at tt, ss_cold and ff_hot.
       Before the change ``make mismatch`` printed 0.0285 LSB at most at ff_hot (6 of 16
       samples above the bound) and 0.0210 LSB at tt (2 of 31).
   * - R25
     - CI took 44 to 54 minutes on 8 cores against an aim of 30, and its time is set by total
       CPU: linearity's 19 runs were 103 CPU-minutes, ramp_full one run of 25, and the faults
       ran 11 minutes in series after the rows.
     - Minor
     - ramp_full runs as four segments of 64 codes in parallel, each starting two codes early
       from its own settled state, on a step of up to 100 ns. The linearity bench and the
       model's 17 codes are operating points of idac_core, the superposition rows read the
       linearity bench, the settling steps are held 3 us and the carry ramp's step is 10 ns,
       each with its figures unchanged against the earlier decks (doc/design.rst, CI run
       time). sink_length is caught on the array's own DC row in signoff/idac_array.toml, and
       sink_length_model on the model's ramp alone. The README keeps a table of every bench's
       runs, minutes and share from a CI run's files (doc/bench_times.py).
     - Row ``ramp_full_overlap`` (0.00037 LSB at tt, against 0.01); ``make reference`` and
       ``make compare``; the README's table and the measured CI time and user CPU time.
   * - R26
     - A first-order supply filter can buy 7 dB at 100 kHz only with a time constant above
       3.2 us, and start-up would then take about 17.5 us against its 10 us limit.
     - Minor
     - The path is closed where the ripple enters. A filter kept for 1 MHz or for noise gets a
       start-up bypass. Belongs to the work on supply rejection. Not built yet.
     - The psrr rows with ``startup``, ``v2i_startup`` and both settling rows, with that work.
   * - R27
     - The superposition failures are at ff_hot with mismatch, while CI's samples run at tt, so
       a change that pushed the sampled residual at ff_hot to 0.03 LSB would pass.
     - Serious
     - benches/dac/superposition.sp (codes 0, 1, 2, 4, 8, 240 and 255) with the row
       ``superposition_mismatch`` across 16 samples at tt and ff_hot. Its nominal figure
       agreed with the linearity bench's within 6e-6 LSB at ff_hot. Since the linearity bench
       takes operating points, the row reads that bench's samples at all three corners, and
       the superposition bench went; its samples at ff_hot agree with the operating points
       within 3.1e-6 LSB.
     - That row in the CI run of commit 0fa64c3, on which the glitch's fourth attempt was
       judged, and now at tt, ss_cold and ff_hot in every CI run.
   * - R28
     - A ramp-down from code 255 in CI would take as long as ramp_full, and an en that resets
       the decoder at once would step out from 1.30 V to 0 V.
     - Serious
     - The decoder commands power-down only after the ramp reaches 0 with ramp high; CI shows
       the sequence from code 4, and the full ramp-down is a make target. Belongs to the work
       on the modes. Not built yet.
     - The short CI run and the logic bench's power-down checks, with that work.
   * - R29
     - Ten clean flow runs cannot prove the hang fixed: an unfixed flow that hangs once in 13
       runs passes ten in a row with probability about 0.45.
     - Minor
     - The proof is the reproduction, with TERM unset and a 90-character TMPDIR, which hangs
       every time without the fix and must pass with it. The wrapper's record shows that every
       ABC call went through it.
     - tests/test_flow_hang.py; the flow bench's comparison of the wrapper's record with
       Yosys's logs.
   * - Review of b062e73, 1
     - The settling bench's 2 ns step and its copy linearized to 1 ns read 0.60 to 0.73 LSB of
       backward excursion in the full-scale steps, where a copy of the deck on raw 0.5 ns
       points read 0.70 to 0.82 LSB down, so part of an excursion of 2 to 3 ns was hidden.
     - Serious
     - The settling bench reads out on the simulator's own points. Its 2 ns step reads within
       0.007 LSB of a 0.5 ns step at the three locked corners, and 0.091 LSB high at tt,
       -40 C (doc/design.rst, CI run time). Each step is held 3 us instead of 4 us.
     - Row ``settling_backward`` (0.84 LSB at most against 1 LSB); benches/dac/settling_fine.sp
       in ``make reference``.
