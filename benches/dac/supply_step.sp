supply_step: whole DAC at code 128, 100 mV supply step
.include $ROOT/cells/idac.sp
.option method=gear reltol=1e-5 vntol=1e-7

* SUPPLY AND REFERENCE
* the supply steps up by 100 mV in 100 ns at 8 us
vsupply vsupply 0 pwl(0 {vdd} 8u {vdd} 8.1u {vdd+0.1})
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 1.01u 1n 1n 0.499u 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.25u 0 0.252u {vdd})
rreset reset_source rst_n 50

* CODE
* 128 from the start, clocked in at 1.01 us
vcode code_source 0 {vdd}
rcode7 code_source code7 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 0 1k

* DAC
xdut vdd 0 vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 out idac
cload out 0 2p

.control
save v(out)
tran 2n 13.15u 0 5n
* sampled 10 ns before clock edges, one before the step and one 5 us after it
meas tran out_before find v(out) at=8u
meas tran out_after find v(out) at=13.1u
let shift_lsb = abs(out_after - out_before)/(11*0.6/2400)
echo "shift_lsb = $&shift_lsb"
.endc
.end
