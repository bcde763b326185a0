settling: whole DAC, 0 to 255 and back to 0, each on one clock edge, into 2 pF
.include $ROOT/cells/idac.sp
.option method=gear reltol=1e-4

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
* 0 through the edge at 1.01 us, 255 from 1.5 us, clocked in at 2.01 us, and 0 again from
* 4.5 us, clocked in at 5.01 us. Each step is held 3 us, a microsecond past its row's limit.
vcode code_source 0 pwl(0 0 1.5u 0 1.502u {vdd} 4.5u {vdd} 4.502u 0)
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

.control
save v(out) v(xdut.xcore.isum) v(xdut.xcore.vbn) v(xdut.xcore.dump)
tran 1n 8.01u 0 2n
meas tran vbn_before avg v(xdut.xcore.vbn) from=1.5u to=2u
meas tran vbn_low min v(xdut.xcore.vbn) from=2.01u to=5u
meas tran vbn_high max v(xdut.xcore.vbn) from=2.01u to=5u
meas tran isum_low min v(xdut.xcore.isum) from=2.01u to=5u
meas tran isum_high max v(xdut.xcore.isum) from=5.01u to=8.01u
meas tran dump_before avg v(xdut.xcore.dump) from=1.5u to=2u
meas tran dump_low min v(xdut.xcore.dump) from=2.01u to=8.01u
meas tran dump_high max v(xdut.xcore.dump) from=2.01u to=8.01u
meas tran out_start avg v(out) from=1.5u to=2u
meas tran out_end avg v(out) from=4.5u to=5u
let out_10 = out_start + 0.1*(out_end - out_start)
let out_90 = out_start + 0.9*(out_end - out_start)
meas tran t10 when v(out)=out_10 rise=1 from=2.01u
meas tran t90 when v(out)=out_90 rise=1 from=2.01u
let slew_vus = 0.8*(out_end - out_start)/(t90 - t10)/1e6
let vbn_excursion_mv = 1e3*max(vbn_before - vbn_low, vbn_high - vbn_before)
let dump_excursion_mv = 1e3*max(dump_before - dump_low, dump_high - dump_before)
echo "min_isum_v = $&isum_low"
echo "max_isum_v = $&isum_high"
echo "dump_excursion_mv = $&dump_excursion_mv"
echo "vbn_excursion_mv = $&vbn_excursion_mv"
echo "slew_vus = $&slew_vus"
* the simulator's own steps, because a linearized copy hides part of a 2 ns excursion
wrdata settling.txt v(out)
.endc
.end
