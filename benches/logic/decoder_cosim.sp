decoder_cosim: idac_decoder in Icarus through d_cosim driving 19 idac_driver cells

.param unit_current=0.5u

* Trapezoidal integration leaves a slow false gate current in the switches while reset is held.
.option method=gear

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100
cvref vref 0 20p

* SUMMING NODE STAND-INS
* 10 ohm stands in for the amplifier's virtual ground, so full scale moves isum by 1.3 mV.
risum vref isum_r 10
vmeas isum_r isum 0
risum_skew vref isum_skew_r 10
vmeas_skew isum_skew_r isum_skew 0
risum_unit vref isum_unit_r 10
vmeas_unit isum_unit_r isum_unit 0

* DUMP STAND-IN
* Its own source, as the dump buffer draws nothing from vref.
vdump dump_source 0 {vref}
rdump dump_source dump 10

* CLOCK AND RESET
* Rising edges at 1 to 9 us. Reset covers the first edge with code 255 applied.
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clk_source clk 50
cw_clk clk 0 50f  $ clock wire to 19 drivers
vrst rst_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_source rst_n 50
cw_rst rst_n 0 50f  $ reset wire

* CODES
* Codes 0, 1, 15, 16, 127, 128, 255 and 0 are registered at 2 to 9 us, each set up 250 ns before its edge.
vcode0 code0_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 2.75u 0 2.751u {vdd} 4.75u {vdd} 4.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode0 code0_source code0 50
vcode1 code1_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode1 code1_source code1 50
vcode2 code2_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode2 code2_source code2 50
vcode3 code3_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode3 code3_source code3 50
vcode4 code4_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 4.75u 0 4.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode4 code4_source code4 50
vcode5 code5_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode5 code5_source code5 50
vcode6 code6_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 5.75u 0 5.751u {vdd} 6.75u {vdd} 6.751u 0 7.75u 0 7.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode6 code6_source code6 50
vcode7 code7_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 6.75u 0 6.751u {vdd} 8.75u {vdd} 8.751u 0)
rcode7 code7_source code7 50

* DECODER CO-SIMULATION
* The vectors follow the port order of idac_decoder, most significant bit first.
abridge_in [clk rst_n code7 code6 code5 code4 code3 code2 code1 code0] [dec_clk dec_rst_n dec_code7 dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0] decoder_in
adecoder [dec_clk dec_rst_n dec_code7 dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0] [dec_therm14 dec_therm13 dec_therm12 dec_therm11 dec_therm10 dec_therm9 dec_therm8 dec_therm7 dec_therm6 dec_therm5 dec_therm4 dec_therm3 dec_therm2 dec_therm1 dec_therm0 dec_bin3 dec_bin2 dec_bin1 dec_bin0] decoder
abridge_out [dec_therm14 dec_therm13 dec_therm12 dec_therm11 dec_therm10 dec_therm9 dec_therm8 dec_therm7 dec_therm6 dec_therm5 dec_therm4 dec_therm3 dec_therm2 dec_therm1 dec_therm0 dec_bin3 dec_bin2 dec_bin1 dec_bin0] [therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0] decoder_out
.model decoder_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/idac_decoder.vvp"]
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

* SKEWED DECODER OUTPUTS
* A second copy of the drivers and elements sees every decoder output late by its own 0.25 to 4.75 ns.
askew_therm0 dec_therm0 skew_therm0 skew_therm0_model
.model skew_therm0_model d_buffer rise_delay=2n fall_delay=2n
askew_therm1 dec_therm1 skew_therm1 skew_therm1_model
.model skew_therm1_model d_buffer rise_delay=0.25n fall_delay=0.25n
askew_therm2 dec_therm2 skew_therm2 skew_therm2_model
.model skew_therm2_model d_buffer rise_delay=3.25n fall_delay=3.25n
askew_therm3 dec_therm3 skew_therm3 skew_therm3_model
.model skew_therm3_model d_buffer rise_delay=1n fall_delay=1n
askew_therm4 dec_therm4 skew_therm4 skew_therm4_model
.model skew_therm4_model d_buffer rise_delay=4.25n fall_delay=4.25n
askew_therm5 dec_therm5 skew_therm5 skew_therm5_model
.model skew_therm5_model d_buffer rise_delay=2.5n fall_delay=2.5n
askew_therm6 dec_therm6 skew_therm6 skew_therm6_model
.model skew_therm6_model d_buffer rise_delay=0.5n fall_delay=0.5n
askew_therm7 dec_therm7 skew_therm7 skew_therm7_model
.model skew_therm7_model d_buffer rise_delay=3.75n fall_delay=3.75n
askew_therm8 dec_therm8 skew_therm8 skew_therm8_model
.model skew_therm8_model d_buffer rise_delay=1.5n fall_delay=1.5n
askew_therm9 dec_therm9 skew_therm9 skew_therm9_model
.model skew_therm9_model d_buffer rise_delay=4.75n fall_delay=4.75n
askew_therm10 dec_therm10 skew_therm10 skew_therm10_model
.model skew_therm10_model d_buffer rise_delay=2.75n fall_delay=2.75n
askew_therm11 dec_therm11 skew_therm11 skew_therm11_model
.model skew_therm11_model d_buffer rise_delay=0.75n fall_delay=0.75n
askew_therm12 dec_therm12 skew_therm12 skew_therm12_model
.model skew_therm12_model d_buffer rise_delay=4.5n fall_delay=4.5n
askew_therm13 dec_therm13 skew_therm13 skew_therm13_model
.model skew_therm13_model d_buffer rise_delay=1.75n fall_delay=1.75n
askew_therm14 dec_therm14 skew_therm14 skew_therm14_model
.model skew_therm14_model d_buffer rise_delay=3.5n fall_delay=3.5n
askew_bin0 dec_bin0 skew_bin0 skew_bin0_model
.model skew_bin0_model d_buffer rise_delay=1.25n fall_delay=1.25n
askew_bin1 dec_bin1 skew_bin1 skew_bin1_model
.model skew_bin1_model d_buffer rise_delay=3n fall_delay=3n
askew_bin2 dec_bin2 skew_bin2 skew_bin2_model
.model skew_bin2_model d_buffer rise_delay=2.25n fall_delay=2.25n
askew_bin3 dec_bin3 skew_bin3 skew_bin3_model
.model skew_bin3_model d_buffer rise_delay=4n fall_delay=4n
abridge_skew [skew_therm14 skew_therm13 skew_therm12 skew_therm11 skew_therm10 skew_therm9 skew_therm8 skew_therm7 skew_therm6 skew_therm5 skew_therm4 skew_therm3 skew_therm2 skew_therm1 skew_therm0 skew_bin3 skew_bin2 skew_bin1 skew_bin0] [therm14_skew therm13_skew therm12_skew therm11_skew therm10_skew therm9_skew therm8_skew therm7_skew therm6_skew therm5_skew therm4_skew therm3_skew therm2_skew therm1_skew therm0_skew bin3_skew bin2_skew bin1_skew bin0_skew] decoder_out

* ELEMENT BIAS
* Eight units in each bias diode keep the switching kicks on vbn and vcn short.
ibias vdd vbn {8*unit_current}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=8
icascode vdd vcn {8*unit_current}
xcascode_bias vcn vcn vcn_source 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
rcascode_bias vcn_source 0 75k  $ sink V_DS near 0.3 V
cvbn vbn 0 2p
cvcn vcn 0 2p

* STAND-IN ELEMENT
* The sinks of one element share one device through m, because a single wide device lands
* in another model bin and would carry a different unit current.
.subckt stand_in_element elem vbn vcn units=16
xsink mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78 m={units}
xcascode elem vcn mid 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units}
.ends stand_in_element

xelem_unit isum_unit vbn vcn stand_in_element units=1

* DRIVERS AND ELEMENTS
xdrive_seg0 therm0 clk rst_n elem_seg0 isum dump vdd 0 idac_driver units=16
xdrive_seg1 therm1 clk rst_n elem_seg1 isum dump vdd 0 idac_driver units=16
xdrive_seg2 therm2 clk rst_n elem_seg2 isum dump vdd 0 idac_driver units=16
xdrive_seg3 therm3 clk rst_n elem_seg3 isum dump vdd 0 idac_driver units=16
xdrive_seg4 therm4 clk rst_n elem_seg4 isum dump vdd 0 idac_driver units=16
xdrive_seg5 therm5 clk rst_n elem_seg5 isum dump vdd 0 idac_driver units=16
xdrive_seg6 therm6 clk rst_n elem_seg6 isum dump vdd 0 idac_driver units=16
xdrive_seg7 therm7 clk rst_n elem_seg7 isum dump vdd 0 idac_driver units=16
xdrive_seg8 therm8 clk rst_n elem_seg8 isum dump vdd 0 idac_driver units=16
xdrive_seg9 therm9 clk rst_n elem_seg9 isum dump vdd 0 idac_driver units=16
xdrive_seg10 therm10 clk rst_n elem_seg10 isum dump vdd 0 idac_driver units=16
xdrive_seg11 therm11 clk rst_n elem_seg11 isum dump vdd 0 idac_driver units=16
xdrive_seg12 therm12 clk rst_n elem_seg12 isum dump vdd 0 idac_driver units=16
xdrive_seg13 therm13 clk rst_n elem_seg13 isum dump vdd 0 idac_driver units=16
xdrive_seg14 therm14 clk rst_n elem_seg14 isum dump vdd 0 idac_driver units=16
xdrive_bin3 bin3 clk rst_n elem_bin3 isum dump vdd 0 idac_driver units=8
xdrive_bin2 bin2 clk rst_n elem_bin2 isum dump vdd 0 idac_driver units=4
xdrive_bin1 bin1 clk rst_n elem_bin1 isum dump vdd 0 idac_driver units=2
xdrive_bin0 bin0 clk rst_n elem_bin0 isum dump vdd 0 idac_driver units=1

xelem_seg0 elem_seg0 vbn vcn stand_in_element units=16
cw_elem_seg0 elem_seg0 0 40f
xelem_seg1 elem_seg1 vbn vcn stand_in_element units=16
cw_elem_seg1 elem_seg1 0 40f
xelem_seg2 elem_seg2 vbn vcn stand_in_element units=16
cw_elem_seg2 elem_seg2 0 40f
xelem_seg3 elem_seg3 vbn vcn stand_in_element units=16
cw_elem_seg3 elem_seg3 0 40f
xelem_seg4 elem_seg4 vbn vcn stand_in_element units=16
cw_elem_seg4 elem_seg4 0 40f
xelem_seg5 elem_seg5 vbn vcn stand_in_element units=16
cw_elem_seg5 elem_seg5 0 40f
xelem_seg6 elem_seg6 vbn vcn stand_in_element units=16
cw_elem_seg6 elem_seg6 0 40f
xelem_seg7 elem_seg7 vbn vcn stand_in_element units=16
cw_elem_seg7 elem_seg7 0 40f
xelem_seg8 elem_seg8 vbn vcn stand_in_element units=16
cw_elem_seg8 elem_seg8 0 40f
xelem_seg9 elem_seg9 vbn vcn stand_in_element units=16
cw_elem_seg9 elem_seg9 0 40f
xelem_seg10 elem_seg10 vbn vcn stand_in_element units=16
cw_elem_seg10 elem_seg10 0 40f
xelem_seg11 elem_seg11 vbn vcn stand_in_element units=16
cw_elem_seg11 elem_seg11 0 40f
xelem_seg12 elem_seg12 vbn vcn stand_in_element units=16
cw_elem_seg12 elem_seg12 0 40f
xelem_seg13 elem_seg13 vbn vcn stand_in_element units=16
cw_elem_seg13 elem_seg13 0 40f
xelem_seg14 elem_seg14 vbn vcn stand_in_element units=16
cw_elem_seg14 elem_seg14 0 40f
xelem_bin3 elem_bin3 vbn vcn stand_in_element units=8
cw_elem_bin3 elem_bin3 0 20f
xelem_bin2 elem_bin2 vbn vcn stand_in_element units=4
cw_elem_bin2 elem_bin2 0 20f
xelem_bin1 elem_bin1 vbn vcn stand_in_element units=2
cw_elem_bin1 elem_bin1 0 20f
xelem_bin0 elem_bin0 vbn vcn stand_in_element units=1
cw_elem_bin0 elem_bin0 0 20f

* SKEWED COPY
xdrive_seg0_skew therm0_skew clk rst_n elem_seg0_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg1_skew therm1_skew clk rst_n elem_seg1_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg2_skew therm2_skew clk rst_n elem_seg2_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg3_skew therm3_skew clk rst_n elem_seg3_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg4_skew therm4_skew clk rst_n elem_seg4_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg5_skew therm5_skew clk rst_n elem_seg5_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg6_skew therm6_skew clk rst_n elem_seg6_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg7_skew therm7_skew clk rst_n elem_seg7_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg8_skew therm8_skew clk rst_n elem_seg8_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg9_skew therm9_skew clk rst_n elem_seg9_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg10_skew therm10_skew clk rst_n elem_seg10_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg11_skew therm11_skew clk rst_n elem_seg11_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg12_skew therm12_skew clk rst_n elem_seg12_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg13_skew therm13_skew clk rst_n elem_seg13_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_seg14_skew therm14_skew clk rst_n elem_seg14_skew isum_skew dump vdd 0 idac_driver units=16
xdrive_bin3_skew bin3_skew clk rst_n elem_bin3_skew isum_skew dump vdd 0 idac_driver units=8
xdrive_bin2_skew bin2_skew clk rst_n elem_bin2_skew isum_skew dump vdd 0 idac_driver units=4
xdrive_bin1_skew bin1_skew clk rst_n elem_bin1_skew isum_skew dump vdd 0 idac_driver units=2
xdrive_bin0_skew bin0_skew clk rst_n elem_bin0_skew isum_skew dump vdd 0 idac_driver units=1

xelem_seg0_skew elem_seg0_skew vbn vcn stand_in_element units=16
cw_elem_seg0_skew elem_seg0_skew 0 40f
xelem_seg1_skew elem_seg1_skew vbn vcn stand_in_element units=16
cw_elem_seg1_skew elem_seg1_skew 0 40f
xelem_seg2_skew elem_seg2_skew vbn vcn stand_in_element units=16
cw_elem_seg2_skew elem_seg2_skew 0 40f
xelem_seg3_skew elem_seg3_skew vbn vcn stand_in_element units=16
cw_elem_seg3_skew elem_seg3_skew 0 40f
xelem_seg4_skew elem_seg4_skew vbn vcn stand_in_element units=16
cw_elem_seg4_skew elem_seg4_skew 0 40f
xelem_seg5_skew elem_seg5_skew vbn vcn stand_in_element units=16
cw_elem_seg5_skew elem_seg5_skew 0 40f
xelem_seg6_skew elem_seg6_skew vbn vcn stand_in_element units=16
cw_elem_seg6_skew elem_seg6_skew 0 40f
xelem_seg7_skew elem_seg7_skew vbn vcn stand_in_element units=16
cw_elem_seg7_skew elem_seg7_skew 0 40f
xelem_seg8_skew elem_seg8_skew vbn vcn stand_in_element units=16
cw_elem_seg8_skew elem_seg8_skew 0 40f
xelem_seg9_skew elem_seg9_skew vbn vcn stand_in_element units=16
cw_elem_seg9_skew elem_seg9_skew 0 40f
xelem_seg10_skew elem_seg10_skew vbn vcn stand_in_element units=16
cw_elem_seg10_skew elem_seg10_skew 0 40f
xelem_seg11_skew elem_seg11_skew vbn vcn stand_in_element units=16
cw_elem_seg11_skew elem_seg11_skew 0 40f
xelem_seg12_skew elem_seg12_skew vbn vcn stand_in_element units=16
cw_elem_seg12_skew elem_seg12_skew 0 40f
xelem_seg13_skew elem_seg13_skew vbn vcn stand_in_element units=16
cw_elem_seg13_skew elem_seg13_skew 0 40f
xelem_seg14_skew elem_seg14_skew vbn vcn stand_in_element units=16
cw_elem_seg14_skew elem_seg14_skew 0 40f
xelem_bin3_skew elem_bin3_skew vbn vcn stand_in_element units=8
cw_elem_bin3_skew elem_bin3_skew 0 20f
xelem_bin2_skew elem_bin2_skew vbn vcn stand_in_element units=4
cw_elem_bin2_skew elem_bin2_skew 0 20f
xelem_bin1_skew elem_bin1_skew vbn vcn stand_in_element units=2
cw_elem_bin1_skew elem_bin1_skew 0 20f
xelem_bin0_skew elem_bin0_skew vbn vcn stand_in_element units=1
cw_elem_bin0_skew elem_bin0_skew 0 20f

.control
save clk isum isum_skew i(vmeas) i(vmeas_skew) i(vmeas_unit) vdd
tran 0.2n 9.6u 0 2n

* LEVELS
meas tran unit avg i(vmeas_unit) from=2.5u to=8.95u
meas tran during_reset avg i(vmeas) from=1.1u to=1.45u
meas tran level_0 avg i(vmeas) from=2.5u to=2.95u
meas tran skew_0 avg i(vmeas_skew) from=2.5u to=2.95u
meas tran level_1 avg i(vmeas) from=3.5u to=3.95u
meas tran skew_1 avg i(vmeas_skew) from=3.5u to=3.95u
meas tran level_15 avg i(vmeas) from=4.5u to=4.95u
meas tran skew_15 avg i(vmeas_skew) from=4.5u to=4.95u
meas tran level_16 avg i(vmeas) from=5.5u to=5.95u
meas tran skew_16 avg i(vmeas_skew) from=5.5u to=5.95u
meas tran level_127 avg i(vmeas) from=6.5u to=6.95u
meas tran skew_127 avg i(vmeas_skew) from=6.5u to=6.95u
meas tran level_128 avg i(vmeas) from=7.5u to=7.95u
meas tran skew_128 avg i(vmeas_skew) from=7.5u to=7.95u
meas tran level_255 avg i(vmeas) from=8.5u to=8.95u
meas tran skew_255 avg i(vmeas_skew) from=8.5u to=8.95u
meas tran level_end avg i(vmeas) from=9.3u to=9.55u
meas tran skew_end avg i(vmeas_skew) from=9.3u to=9.55u

* CLOCK TO SWITCH
meas tran vdd_level avg v(vdd) from=0.5u to=0.9u
let half = vdd_level / 2
let mid_up1 = (level_16 + level_127) / 2
let mid_up2 = (level_128 + level_255) / 2
let mid_down = (level_255 + level_end) / 2
let skew_up1 = (skew_16 + skew_127) / 2
let skew_up2 = (skew_128 + skew_255) / 2
let skew_down = (skew_255 + skew_end) / 2
meas tran edge6 when v(clk)=$&half rise=1 td=5.9u
meas tran edge8 when v(clk)=$&half rise=1 td=7.9u
meas tran edge9 when v(clk)=$&half rise=1 td=8.9u
meas tran up1 when i(vmeas)=$&mid_up1 rise=1 td=5.9u
meas tran up2 when i(vmeas)=$&mid_up2 rise=1 td=7.9u
meas tran down when i(vmeas)=$&mid_down fall=1 td=8.9u
meas tran skew_up1_t when i(vmeas_skew)=$&skew_up1 rise=1 td=5.9u
meas tran skew_up2_t when i(vmeas_skew)=$&skew_up2 rise=1 td=7.9u
meas tran skew_down_t when i(vmeas_skew)=$&skew_down fall=1 td=8.9u
let delays = vector(3)
let delays[0] = up1 - edge6
let delays[1] = up2 - edge8
let delays[2] = down - edge9
let clk_to_switch_ns = 1e9 * vecmax(delays)
let skew_delays = vector(3)
let skew_delays[0] = skew_up1_t - edge6
let skew_delays[1] = skew_up2_t - edge8
let skew_delays[2] = skew_down_t - edge9
let clk_to_switch_skew_ns = 1e9 * vecmax(skew_delays)

* FIGURES
let code_error = vector(6)
let skew_error = vector(8)
let code_0 = level_0 / unit
let code_1 = level_1 / unit
let code_15 = level_15 / unit
let code_16 = level_16 / unit
let code_127 = level_127 / unit
let code_128 = level_128 / unit
let code_255 = level_255 / unit
let code_error[0] = abs(code_1 / 1 - 1)
let code_error[1] = abs(code_15 / 15 - 1)
let code_error[2] = abs(code_16 / 16 - 1)
let code_error[3] = abs(code_127 / 127 - 1)
let code_error[4] = abs(code_128 / 128 - 1)
let code_error[5] = abs(code_255 / 255 - 1)
let skew_error[0] = abs(skew_0 - level_0) / unit
let skew_error[1] = abs(skew_1 - level_1) / unit
let skew_error[2] = abs(skew_15 - level_15) / unit
let skew_error[3] = abs(skew_16 - level_16) / unit
let skew_error[4] = abs(skew_127 - level_127) / unit
let skew_error[5] = abs(skew_128 - level_128) / unit
let skew_error[6] = abs(skew_255 - level_255) / unit
let skew_error[7] = abs(skew_end - level_end) / unit
let code_error_pct = 100 * vecmax(code_error)
let skew_error_lsb = vecmax(skew_error)
let reset_code = during_reset / unit
let unit_ua = 1e6 * unit
echo "code_0 = $&code_0"
echo "code_1 = $&code_1"
echo "code_15 = $&code_15"
echo "code_16 = $&code_16"
echo "code_127 = $&code_127"
echo "code_128 = $&code_128"
echo "code_255 = $&code_255"
echo "code_error_pct = $&code_error_pct"
echo "reset_code = $&reset_code"
echo "unit_ua = $&unit_ua"
echo "clk_to_switch_ns = $&clk_to_switch_ns"
echo "skew_error_lsb = $&skew_error_lsb"
echo "clk_to_switch_skew_ns = $&clk_to_switch_skew_ns"
.endc

.end
