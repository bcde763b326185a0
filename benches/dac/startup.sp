startup: whole DAC, supply ramp from zero, then code 128 clocked in
.include $ROOT/cells/idac.sp
.option method=gear reltol=1e-4
.param ramp_end = {vdd_ramp_us*1u}

* SUPPLY AND REFERENCE
vsupply vsupply 0 pwl(0 0 {ramp_end} {vdd})
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* RESET AND CLOCK
* reset held until 1 us after the ramp, and the first edge 0.5 us later clocks in code 128
vreset reset_source 0 pwl(0 0 {ramp_end+1u} 0 {ramp_end+1.002u} {vdd})
rreset reset_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} {ramp_end+1.51u} 1n 1n 0.499u 1u)
rclock clock_source clk 50

* CODE
* bit 7 follows the supply, the others are low
rcode7 vdd code7 1k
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

* the ramp's end and the run's length, for the control section
.csparam ramp_end_s = {ramp_end}
.csparam stop_s = {ramp_end+12u}
.csparam step_s = {max(0.01u, ramp_end/2000)}

.control
save v(out)
tran 0.1u $&stop_s 0 $&step_s
echo "$&ramp_end_s" > ramp_end.txt
wrdata startup.txt v(out)
.endc
.end
