.subckt idac_core vdd vss vref clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 out

* REFERENCE AND BIAS
xv2i vdd vblocks vref iref ibias rtop idac_v2i
xbias vdd vblocks iref ibias ref vbn vcn itail idac_bias

* UNIT SINKS
xarray seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 elem_bin0 elem_bin1 elem_bin2 elem_bin3
+ ref vbn vcn vsub
+ rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ idac_array
xrails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ vsub vblocks vdrivers vtia vss idac_rails

* SWITCH DRIVERS
xdrive_seg0 therm0 clk rst_n seg0 isum dump vdd vdrivers idac_driver units=16
xdrive_seg1 therm1 clk rst_n seg1 isum dump vdd vdrivers idac_driver units=16
xdrive_seg2 therm2 clk rst_n seg2 isum dump vdd vdrivers idac_driver units=16
xdrive_seg3 therm3 clk rst_n seg3 isum dump vdd vdrivers idac_driver units=16
xdrive_seg4 therm4 clk rst_n seg4 isum dump vdd vdrivers idac_driver units=16
xdrive_seg5 therm5 clk rst_n seg5 isum dump vdd vdrivers idac_driver units=16
xdrive_seg6 therm6 clk rst_n seg6 isum dump vdd vdrivers idac_driver units=16
xdrive_seg7 therm7 clk rst_n seg7 isum dump vdd vdrivers idac_driver units=16
xdrive_seg8 therm8 clk rst_n seg8 isum dump vdd vdrivers idac_driver units=16
xdrive_seg9 therm9 clk rst_n seg9 isum dump vdd vdrivers idac_driver units=16
xdrive_seg10 therm10 clk rst_n seg10 isum dump vdd vdrivers idac_driver units=16
xdrive_seg11 therm11 clk rst_n seg11 isum dump vdd vdrivers idac_driver units=16
xdrive_seg12 therm12 clk rst_n seg12 isum dump vdd vdrivers idac_driver units=16
xdrive_seg13 therm13 clk rst_n seg13 isum dump vdd vdrivers idac_driver units=16
xdrive_seg14 therm14 clk rst_n seg14 isum dump vdd vdrivers idac_driver units=16
xdrive_bin0 bin0 clk rst_n elem_bin0 isum dump vdd vdrivers idac_driver units=1
xdrive_bin1 bin1 clk rst_n elem_bin1 isum dump vdd vdrivers idac_driver units=2
xdrive_bin2 bin2 clk rst_n elem_bin2 isum dump vdd vdrivers idac_driver units=4
xdrive_bin3 bin3 clk rst_n elem_bin3 isum dump vdd vdrivers idac_driver units=8
cw_isum isum vblocks 150f

* DUMP SIDE
* Holds the off elements at vref, so their cascode drains do not swing when they are
* steered into isum. It draws nothing from vref.
xdump vdd vblocks vref itail dump copy idac_dump
cw_dump dump vblocks 150f

* OUTPUT AMPLIFIER
* It sinks a copy of the dump follower's current from out, through the gate line copy.
xtia vdd vtia vref isum out itail fb copy idac_tia

* RESISTOR PAIR
* R_ref returns to the block ground as before, and the pieces lie over the substrate, which is
* vsub.
xrpair rtop vblocks fb isum vsub idac_rpair
.ends idac_core

.subckt idac vdd vss vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 out
xcore vdd vss vref clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 out idac_core

* DECODER CO-SIMULATION
* The vectors follow the port order of idac_decoder, most significant bit first.
abridge_in [clk rst_n code7 code6 code5 code4 code3 code2 code1 code0] [dec_clk dec_rst_n dec_code7 dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0] decoder_in
adecoder [dec_clk dec_rst_n dec_code7 dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0] [dec_therm14 dec_therm13 dec_therm12 dec_therm11 dec_therm10 dec_therm9 dec_therm8 dec_therm7 dec_therm6 dec_therm5 dec_therm4 dec_therm3 dec_therm2 dec_therm1 dec_therm0 dec_bin3 dec_bin2 dec_bin1 dec_bin0] decoder
abridge_out [dec_therm14 dec_therm13 dec_therm12 dec_therm11 dec_therm10 dec_therm9 dec_therm8 dec_therm7 dec_therm6 dec_therm5 dec_therm4 dec_therm3 dec_therm2 dec_therm1 dec_therm0 dec_bin3 dec_bin2 dec_bin1 dec_bin0] [therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0] decoder_out
.model decoder_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/idac_decoder.vvp"]
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
.ends idac
