tia_step zero to full-scale step of the array into the output amplifier, with the blocks around it

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

* LOADS
* The output amplifier's step is shaped by the blocks around it: the array current sags while
* the step kicks vbn and vcn, and the dump buffer's follower, whose current the amplifier
* copies, answers the dump node. So the bench holds the converter, bias, array, rails, dump
* buffer and resistor pair of idac_core, and steps every element at once between isum and
* the dump node through switch pairs of the drivers' sizes. The drivers, their latches and the
* decoder stay out; the model takes their delay from driver_tran.
xv2i vdd vblocks vref iref ibias rtop idac_v2i
xbias vdd vblocks iref ibias ref vbn vcn itail idac_bias
xarray seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3
+ ref vbn vcn vsub
+ rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ idac_array
xrails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ vsub vblocks vdrivers vtia 0 idac_rails
xdump vdd vblocks vref itail dump copy idac_dump
xrpair rtop vblocks fb isum vsub idac_rpair
cw_isum isum vblocks 150f
cw_dump dump vblocks 150f
cload out 0 2p

* SWITCHES
* steer rises at 1 us and falls at 4 us, with 0.2 ns edges as from the drivers.
vsteer steer 0 pwl(0 0 1u 0 1.0002u {vdd} 4u {vdd} 4.0002u 0)
vsteer_b steer_b 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 4u 0 4.0002u {vdd})
xon_seg0 isum steer seg0 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg0 dump steer_b seg0 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg1 isum steer seg1 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg1 dump steer_b seg1 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg2 isum steer seg2 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg2 dump steer_b seg2 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg3 isum steer seg3 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg3 dump steer_b seg3 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg4 isum steer seg4 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg4 dump steer_b seg4 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg5 isum steer seg5 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg5 dump steer_b seg5 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg6 isum steer seg6 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg6 dump steer_b seg6 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg7 isum steer seg7 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg7 dump steer_b seg7 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg8 isum steer seg8 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg8 dump steer_b seg8 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg9 isum steer seg9 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg9 dump steer_b seg9 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg10 isum steer seg10 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg10 dump steer_b seg10 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg11 isum steer seg11 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg11 dump steer_b seg11 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg12 isum steer seg12 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg12 dump steer_b seg12 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg13 isum steer seg13 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg13 dump steer_b seg13 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_seg14 isum steer seg14 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoff_seg14 dump steer_b seg14 vdrivers sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xon_bin0 isum steer bin0 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_bin0 dump steer_b bin0 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_bin1 isum steer bin1 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_bin1 dump steer_b bin1 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_bin2 isum steer bin2 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_bin2 dump steer_b bin2 vdrivers sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_bin3 isum steer bin3 vdrivers sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xoff_bin3 dump steer_b bin3 vdrivers sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

xdut vdd vtia vref isum out itail fb copy idac_tia

.option reltol=1e-4
.control
save v(out) v(isum) @m.xdut.xclamp.msky130_fd_pr__pfet_01v8[id]
tran 1n 7u 0 2n

* UP STEP
* The final value is taken just before the down step, and the settling time is the last
* crossing of the 0.5 LSB band.
meas tran out_before find v(out) at=0.99u
meas tran out_high find v(out) at=3.99u
let error_up = abs(v(out) - out_high)
meas tran up_settled when error_up=1.375m cross=last from=1u to=3.99u
meas tran up_20 when v(out)={out_before + 0.2*(out_high - out_before)} rise=1 from=1u
meas tran up_50 when v(out)={out_before + 0.5*(out_high - out_before)} rise=1 from=1u
* settling time constant of the approach, between 50 LSB and 10 LSB of error; below some
* 5 LSB the array's bias recovers from the step's kick with a longer tail of its own, which
* the model leaves out
meas tran up_50lsb when error_up=137.5m cross=last from=1u to=3.99u
meas tran up_10lsb when error_up=27.5m cross=last from=1u to=3.99u
meas tran isum_low min v(isum) from=1u to=3.99u
meas tran isum_clamped min v(isum) from=1.05u to=3.99u

* DOWN STEP
meas tran out_low find v(out) at=6.99u
let error_down = abs(v(out) - out_low)
meas tran down_settled when error_down=1.375m cross=last from=4u to=6.99u

* FIGURES
let settle_us = (up_settled - 1u)*1e6
* The slew is the line through the 20% and 50% points, so the model crosses half the step
* where this bench does; past it the output amplifier slows as isum recovers.
let slew_vs = 0.3*(out_high - out_before)/(up_50 - up_20)
let slew_vus = slew_vs/1e6
let settle_down_us = (down_settled - 4u)*1e6
let tau_ns = (up_10lsb - up_50lsb)*1e9/ln(5)
* share of the step that is already there when the slew begins, from the same line taken
* back to the step's mid-edge at 1.001 us
let lead = (0.2*(out_high - out_before) - slew_vs*(up_20 - 1.001u))/(out_high - out_before)
echo settle_us = $&settle_us
echo slew_vus = $&slew_vus
echo min_isum_v = $&isum_low
echo clamped_isum_v = $&isum_clamped
echo settle_down_us = $&settle_down_us
echo tau_ns = $&tau_ns
echo lead = $&lead
.endc
.end
