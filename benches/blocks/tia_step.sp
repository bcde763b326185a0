tia_step zero to full-scale current step into the output amplifier

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

* STAND-INS
* The bias sink and the array current are rescaled below by the corner's own piece resistance,
* because both follow vref/R_ref in the whole circuit.
.param ifs = 127.5u
.param ibias_value = 10u
ibias itail 0 {ibias_value}
isink isum 0 pwl(0 0 1u 0 1.002u {ifs} 4u {ifs} 4.002u 0)
cisum isum 0 1.5p
cload out 0 2p

* PIECE REPLICA
vpiece piece 0 1
xpiece piece 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.65

xdut vdd 0 vref isum out itail fb idac_tia
xrpair 0 0 fb isum 0 idac_rpair

.option reltol=1e-4
.control
save v(out) v(isum) i(vpiece) @m.xdut.xclamp.msky130_fd_pr__pfet_01v8[id]
op
let piece_ohm = 1/abs(i(vpiece))
let scale = 2500/piece_ohm
set scale = $&scale
alterparam ifs = {127.5u*$scale}
alterparam ibias_value = {10u*$scale}
reset
tran 1n 7u 0 2n

* UP STEP
* The final value is taken just before the down step, and the settling time is the last
* crossing of the 0.5 LSB band.
meas tran out_before find v(out) at=0.99u
meas tran out_high find v(out) at=3.99u
let error_up = abs(v(out) - out_high)
meas tran up_settled when error_up=1.375m cross=last from=1u to=3.99u
meas tran up_20 when v(out)={out_before + 0.2*(out_high - out_before)} rise=1 from=1u
meas tran up_80 when v(out)={out_before + 0.8*(out_high - out_before)} rise=1 from=1u
* settling time constant from the exponential tail, between 10 LSB and 1 LSB of error
meas tran up_10lsb when error_up=27.5m cross=last from=1u to=3.99u
meas tran up_1lsb when error_up=2.75m cross=last from=1u to=3.99u
meas tran isum_low min v(isum) from=1u to=3.99u
meas tran isum_clamped min v(isum) from=1.05u to=3.99u

* DOWN STEP
meas tran out_low find v(out) at=6.99u
let error_down = abs(v(out) - out_low)
meas tran down_settled when error_down=1.375m cross=last from=4u to=6.99u

* FIGURES
let settle_us = (up_settled - 1u)*1e6
let slew_vs = 0.6*(out_high - out_before)/(up_80 - up_20)
let slew_vus = slew_vs/1e6
let settle_down_us = (down_settled - 4u)*1e6
let tau_ns = (up_1lsb - up_10lsb)*1e9/ln(10)
* share of the step that is already there when the slew begins, from the line through the
* 20% and 80% points taken back to the step's mid-edge at 1.001 us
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
