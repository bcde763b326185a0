supply: whole DAC, supply current at codes 0 and 255 with the clock running
.include $ROOT/cells/idac.sp
.option method=gear

* SUPPLY AND REFERENCE
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 1.01u 1n 1n 0.499u 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.25u 0 0.252u {vdd})
rreset reset_source rst_n 50

* CODE
* 0 until 4.5 us, then 255, clocked in at 5.01 us
vcode code_source 0 pwl(0 0 4.5u 0 4.502u {vdd})
rcode0 code_source code0 1k
rcode1 code_source code1 1k
rcode2 code_source code2 1k
rcode3 code_source code3 1k
rcode4 code_source code4 1k
rcode5 code_source code5 1k
rcode6 code_source code6 1k
rcode7 code_source code7 1k

* DAC
xdut vdd 0 vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 out idac
cload out 0 2p

* The decoder and the bridges are not powered from vdd, so their share is not in this figure.
.control
save i(vsupply)
tran 2n 8.02u 0 5n
meas tran idd_zero avg i(vsupply) from=3.01u to=4.01u
meas tran idd_full avg i(vsupply) from=7.01u to=8.01u
let idd_code0_ma = -idd_zero*1e3
let idd_code255_ma = -idd_full*1e3
let idd_ma = max(idd_code0_ma, idd_code255_ma)
echo "idd_code0_ma = $&idd_code0_ma"
echo "idd_code255_ma = $&idd_code255_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
