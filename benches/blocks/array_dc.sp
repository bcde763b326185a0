array and bias operating point
* The converter is stood in by a mirror of vref across five resistor pieces, so the unit
* current follows the resistor corner as it does in the DAC.

vsupply vdd 0 {vdd}
vreference vr 0 {vref}
vsense vr rtop 0
xr1 rtop r1 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
xr4 r3 r4 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
xr5 r4 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
firef vdd iref vsense {1/6}
fibias vdd ibias vsense {1/6}

xbias vdd 0 iref ibias ref vbn vcn itail idac_bias
vtail vdd itail 1.0

xarray seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ bin0 bin1 bin2 bin3 ref vbn vcn vsub
+ rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ idac_array
xrails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ vsub 0 0 0 0 idac_rails

* every element held at the summing-node voltage less a closed switch
vseg0 seg0 0 {vref-0.02}
vseg1 seg1 0 {vref-0.02}
vseg2 seg2 0 {vref-0.02}
vseg3 seg3 0 {vref-0.02}
vseg4 seg4 0 {vref-0.02}
vseg5 seg5 0 {vref-0.02}
vseg6 seg6 0 {vref-0.02}
vseg7 seg7 0 {vref-0.02}
vseg8 seg8 0 {vref-0.02}
vseg9 seg9 0 {vref-0.02}
vseg10 seg10 0 {vref-0.02}
vseg11 seg11 0 {vref-0.02}
vseg12 seg12 0 {vref-0.02}
vseg13 seg13 0 {vref-0.02}
vseg14 seg14 0 {vref-0.02}
vbin0 bin0 0 {vref-0.02}
vbin1 bin1 0 {vref-0.02}
vbin2 bin2 0 {vref-0.02}
vbin3 bin3 0 {vref-0.02}

* REPLICA UNIT
* Extraction renumbers the array's devices, so V_DSsat comes from a replica of the unit on
* the same vbn and vcn, and each unit's V_DS from its nets, which keep their names.
xreplica_sink replica_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xreplica_cascode replica_drain vcn replica_mid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vreplica replica_drain 0 {vref-0.02}

.control
op
let unit = i(vsense)/96
let sink_vdsat = @m.xreplica_sink.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xreplica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let worst_sink = 10
let worst_cascode = 10
let worst_sink = min(worst_sink, v(xarray.xu_0_0.mid) - v(xarray.s_0_0) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(seg14) - v(xarray.xu_0_0.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_0_8.mid) - v(xarray.s_0_8) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(ref) - v(xarray.xu_0_8.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_0_16.mid) - v(xarray.s_0_16) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(ref) - v(xarray.xu_0_16.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_7_8.mid) - v(xarray.s_7_8) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(bin3) - v(xarray.xu_7_8.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_8_7.mid) - v(xarray.s_8_7) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(bin3) - v(xarray.xu_8_7.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_15_0.mid) - v(xarray.s_15_0) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(ref) - v(xarray.xu_15_0.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_15_8.mid) - v(xarray.s_15_8) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(ref) - v(xarray.xu_15_8.mid) - cascode_vdsat)
let worst_sink = min(worst_sink, v(xarray.xu_15_16.mid) - v(xarray.s_15_16) - sink_vdsat)
let worst_cascode = min(worst_cascode, v(seg14) - v(xarray.xu_15_16.mid) - cascode_vdsat)
let tail_ua = i(vtail)*1e6
let seg_lsb = -i(vseg7)/unit
let bin0_lsb = -i(vbin0)/unit
let bin3_lsb = -i(vbin3)/unit
let rail_mv = v(rail0)*1e3
let unit_na = unit*1e9
echo "unit_na = $&unit_na" 
echo "sink_vdsat_v = $&sink_vdsat"
echo "cascode_vdsat_v = $&cascode_vdsat"
echo "sink_margin_v = $&worst_sink"
echo "cascode_margin_v = $&worst_cascode"
echo "vbn_v = $&v(vbn)"
echo "vcn_v = $&v(vcn)"
echo "tail_ua = $&tail_ua"
echo "seg7_lsb = $&seg_lsb"
echo "bin3_lsb = $&bin3_lsb"
echo "bin0_lsb = $&bin0_lsb"
echo "rail0_mv = $&rail_mv"
* source rail spread over the array, ends and middle of every row
let source_high = v(xarray.s_0_0)
let source_low = v(xarray.s_0_0)
let source_high = max(source_high, v(xarray.s_0_8))
let source_low = min(source_low, v(xarray.s_0_8))
let source_high = max(source_high, v(xarray.s_0_16))
let source_low = min(source_low, v(xarray.s_0_16))
let source_high = max(source_high, v(xarray.s_1_0))
let source_low = min(source_low, v(xarray.s_1_0))
let source_high = max(source_high, v(xarray.s_1_8))
let source_low = min(source_low, v(xarray.s_1_8))
let source_high = max(source_high, v(xarray.s_1_16))
let source_low = min(source_low, v(xarray.s_1_16))
let source_high = max(source_high, v(xarray.s_2_0))
let source_low = min(source_low, v(xarray.s_2_0))
let source_high = max(source_high, v(xarray.s_2_8))
let source_low = min(source_low, v(xarray.s_2_8))
let source_high = max(source_high, v(xarray.s_2_16))
let source_low = min(source_low, v(xarray.s_2_16))
let source_high = max(source_high, v(xarray.s_3_0))
let source_low = min(source_low, v(xarray.s_3_0))
let source_high = max(source_high, v(xarray.s_3_8))
let source_low = min(source_low, v(xarray.s_3_8))
let source_high = max(source_high, v(xarray.s_3_16))
let source_low = min(source_low, v(xarray.s_3_16))
let source_high = max(source_high, v(xarray.s_4_0))
let source_low = min(source_low, v(xarray.s_4_0))
let source_high = max(source_high, v(xarray.s_4_8))
let source_low = min(source_low, v(xarray.s_4_8))
let source_high = max(source_high, v(xarray.s_4_16))
let source_low = min(source_low, v(xarray.s_4_16))
let source_high = max(source_high, v(xarray.s_5_0))
let source_low = min(source_low, v(xarray.s_5_0))
let source_high = max(source_high, v(xarray.s_5_8))
let source_low = min(source_low, v(xarray.s_5_8))
let source_high = max(source_high, v(xarray.s_5_16))
let source_low = min(source_low, v(xarray.s_5_16))
let source_high = max(source_high, v(xarray.s_6_0))
let source_low = min(source_low, v(xarray.s_6_0))
let source_high = max(source_high, v(xarray.s_6_8))
let source_low = min(source_low, v(xarray.s_6_8))
let source_high = max(source_high, v(xarray.s_6_16))
let source_low = min(source_low, v(xarray.s_6_16))
let source_high = max(source_high, v(xarray.s_7_0))
let source_low = min(source_low, v(xarray.s_7_0))
let source_high = max(source_high, v(xarray.s_7_8))
let source_low = min(source_low, v(xarray.s_7_8))
let source_high = max(source_high, v(xarray.s_7_16))
let source_low = min(source_low, v(xarray.s_7_16))
let source_high = max(source_high, v(xarray.s_8_0))
let source_low = min(source_low, v(xarray.s_8_0))
let source_high = max(source_high, v(xarray.s_8_8))
let source_low = min(source_low, v(xarray.s_8_8))
let source_high = max(source_high, v(xarray.s_8_16))
let source_low = min(source_low, v(xarray.s_8_16))
let source_high = max(source_high, v(xarray.s_9_0))
let source_low = min(source_low, v(xarray.s_9_0))
let source_high = max(source_high, v(xarray.s_9_8))
let source_low = min(source_low, v(xarray.s_9_8))
let source_high = max(source_high, v(xarray.s_9_16))
let source_low = min(source_low, v(xarray.s_9_16))
let source_high = max(source_high, v(xarray.s_10_0))
let source_low = min(source_low, v(xarray.s_10_0))
let source_high = max(source_high, v(xarray.s_10_8))
let source_low = min(source_low, v(xarray.s_10_8))
let source_high = max(source_high, v(xarray.s_10_16))
let source_low = min(source_low, v(xarray.s_10_16))
let source_high = max(source_high, v(xarray.s_11_0))
let source_low = min(source_low, v(xarray.s_11_0))
let source_high = max(source_high, v(xarray.s_11_8))
let source_low = min(source_low, v(xarray.s_11_8))
let source_high = max(source_high, v(xarray.s_11_16))
let source_low = min(source_low, v(xarray.s_11_16))
let source_high = max(source_high, v(xarray.s_12_0))
let source_low = min(source_low, v(xarray.s_12_0))
let source_high = max(source_high, v(xarray.s_12_8))
let source_low = min(source_low, v(xarray.s_12_8))
let source_high = max(source_high, v(xarray.s_12_16))
let source_low = min(source_low, v(xarray.s_12_16))
let source_high = max(source_high, v(xarray.s_13_0))
let source_low = min(source_low, v(xarray.s_13_0))
let source_high = max(source_high, v(xarray.s_13_8))
let source_low = min(source_low, v(xarray.s_13_8))
let source_high = max(source_high, v(xarray.s_13_16))
let source_low = min(source_low, v(xarray.s_13_16))
let source_high = max(source_high, v(xarray.s_14_0))
let source_low = min(source_low, v(xarray.s_14_0))
let source_high = max(source_high, v(xarray.s_14_8))
let source_low = min(source_low, v(xarray.s_14_8))
let source_high = max(source_high, v(xarray.s_14_16))
let source_low = min(source_low, v(xarray.s_14_16))
let source_high = max(source_high, v(xarray.s_15_0))
let source_low = min(source_low, v(xarray.s_15_0))
let source_high = max(source_high, v(xarray.s_15_8))
let source_low = min(source_low, v(xarray.s_15_8))
let source_high = max(source_high, v(xarray.s_15_16))
let source_low = min(source_low, v(xarray.s_15_16))
let rail_spread_mv = 1e3*(source_high - source_low)
echo "rail_spread_mv = $&rail_spread_mv"
.endc
.end
