driver_tran: idac_driver at units 1 and 16 with stand-in elements, summing and dump nodes

.param unit_current=0.61u  $ ff_hot unit current, the worst case for V_DS, at every corner

* Trapezoidal integration leaves a slow false gate current in the switches while reset is held.
.option method=gear

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 2
vdd1 vdd vdd_drv1 0
vdd16 vdd vdd_drv16 0
vreference vref_source 0 {vref}
rreference vref_source vref 100
cvref vref 0 10p

* SUMMING NODE STAND-INS
risum1 vref isum1_r 1k
vmeas1 isum1_r isum1 0
risum16 vref isum16_r 1k
vmeas16 isum16_r isum16 0

* DUMP STAND-IN
* Its own source, as the dump buffer draws nothing from vref.
vdump dump_source 0 {vref}
rdump dump_source dump 1k

* CLOCK, RESET AND DATA
* The clock rises at 1, 2, 3, 4 and 5 us. Reset covers the first rising edge with d high,
* then clears a held element at 4.7 us. d moves at 2.7 and 3.7 us while the latch holds,
* and at 5.2 us while it is open.
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clk_source clk 50
cclk clk 0 40f  $ 17 more drivers and the clock wire
vrst rst_source 0 pwl(0 0 1.7u 0 1.701u {vdd} 4.7u {vdd} 4.701u 0 4.9u 0 4.901u {vdd})
rrst rst_source rst_n 50
crst rst_n 0 40f
vdata d_source 0 pwl(0 {vdd} 2.7u {vdd} 2.7002u 0 3.7u 0 3.7002u {vdd} 5.2u {vdd} 5.2002u 0)
rdata d_source d 50

* ELEMENT BIAS
ibias vdd vbn {unit_current}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
icascode vdd vcn {unit_current}
xcascode_bias vcn vcn vcn_source 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
rcascode_bias vcn_source 0 600k  $ sink V_DS near 0.3 V
cvbn vbn 0 1p
cvcn vcn 0 1p

* ELEMENTS
* The sinks of one element share one device through m, because a single wide device lands
* in another model bin and would carry a different unit current.
xsink1 mid1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xcas1 elem1 vcn mid1 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
celem1 elem1 0 10f  $ element wire
xsink16 mid16 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=16
xcas16 elem16 vcn mid16 0 sky130_fd_pr__nfet_01v8 w=32 l=1.0 ad=9.28 as=9.28 pd=64.58 ps=64.58
celem16 elem16 0 40f  $ segment wire across the array

* DRIVERS
xd1 d clk rst_n elem1 isum1 dump vdd_drv1 0 idac_driver units=1
xd16 d clk rst_n elem16 isum16 dump vdd_drv16 0 idac_driver units=16

.control
save vdd clk elem1 elem16 isum1 isum16 xd16.on xd16.off i(vmeas1) i(vmeas16) i(vdd1) i(vdd16)
tran 0.1n 5.6u 0 1n

* LEVELS
meas tran reset1 max i(vmeas1) from=0.9u to=1.69u
meas tran reset16 max i(vmeas16) from=0.9u to=1.69u
meas tran on1 avg i(vmeas1) from=2.3u to=2.45u
meas tran on16 avg i(vmeas16) from=2.3u to=2.45u
meas tran off1 avg i(vmeas1) from=3.3u to=3.45u
meas tran off16 avg i(vmeas16) from=3.3u to=3.45u
meas tran held1 min i(vmeas1) from=2.6u to=2.99u
meas tran held16 min i(vmeas16) from=2.6u to=2.99u
meas tran cleared1 max i(vmeas1) from=4.75u to=4.85u
meas tran cleared16 max i(vmeas16) from=4.75u to=4.85u
meas tran open1 max i(vmeas1) from=5.35u to=5.45u
meas tran open16 max i(vmeas16) from=5.35u to=5.45u
meas tran von16 avg v(elem16) from=2.3u to=2.45u
meas tran vsum16 avg v(isum16) from=2.3u to=2.45u
meas tran von1 avg v(elem1) from=2.3u to=2.45u
meas tran vsum1 avg v(isum1) from=2.3u to=2.45u
meas tran dump16 avg v(elem16) from=3.3u to=3.45u
let mid1 = (on1 + off1) / 2
let mid16 = (on16 + off16) / 2

* CLOCK TO SWITCH
meas tran vdd_level avg v(vdd) from=0.5u to=0.9u
let half = vdd_level / 2
meas tran clk_up when v(clk)=$&half rise=1 td=1.9u
meas tran clk_down when v(clk)=$&half rise=1 td=2.9u
meas tran up1 when i(vmeas1)=$&mid1 rise=1 td=1.9u
meas tran up16 when i(vmeas16)=$&mid16 rise=1 td=1.9u
meas tran down1 when i(vmeas1)=$&mid1 fall=1 td=2.9u
meas tran down16 when i(vmeas16)=$&mid16 fall=1 td=2.9u
let delays = vector(4)
let delays[0] = up1 - clk_up
let delays[1] = up16 - clk_up
let delays[2] = down1 - clk_down
let delays[3] = down16 - clk_down
let clk_to_switch_ns = 1e9 * vecmax(delays)

* GATE CROSSING
meas tran cross_up when v(xd16.on)=v(xd16.off) td=1.9u
meas tran cross_down when v(xd16.on)=v(xd16.off) td=2.9u
meas tran cross_up_v find v(xd16.on) at=$&cross_up
meas tran cross_down_v find v(xd16.on) at=$&cross_down

* ELEMENT DURING TRANSITIONS
meas tran elem16_min min v(elem16) from=1.9u to=5.6u
meas tran elem1_min min v(elem1) from=1.9u to=5.6u
meas tran elem16_max max v(elem16) from=1.9u to=5.6u
meas tran elem1_max max v(elem1) from=1.9u to=5.6u
meas tran glitch16 min i(vmeas16) from=1.9u to=5.6u
let elem_low = vector(2)
let elem_low[0] = elem1_min
let elem_low[1] = elem16_min
let elem_min_v = vecmin(elem_low)
let elem_high = vector(2)
let elem_high[0] = elem1_max
let elem_high[1] = elem16_max
let elem_max_v = vecmax(elem_high)

* SUPPLY
meas tran idd1 avg i(vdd1) from=2u to=3u
meas tran idd16 avg i(vdd16) from=2u to=3u

* FIGURES
let step1 = on1 - off1
let step16 = on16 - off16
let unit_ratio = step16 / step1
let ron = vector(2)
let ron[0] = vsum1 - von1
let ron[1] = vsum16 - von16
let ron_mv = 1e3 * vecmax(ron)
let reset_ok = (reset1 lt 0.1 * step1) and (reset16 lt 0.1 * step16) and (cleared1 lt off1 + 0.1 * step1) and (cleared16 lt off16 + 0.1 * step16)
let latch_ok = (held1 gt mid1) and (held16 gt mid16) and (open1 lt mid1) and (open16 lt mid16)
let idd_ua = 1e6 * (idd1 + idd16)
let step16_ua = 1e6 * step16
let step1_ua = 1e6 * step1
let elem_dump_v = dump16
let glitch16_ua = 1e6 * glitch16
echo "clk_to_switch_ns = $&clk_to_switch_ns"
echo "elem_min_v = $&elem_min_v"
echo "elem_max_v = $&elem_max_v"
echo "elem_dump_v = $&elem_dump_v"
echo "ron_mv = $&ron_mv"
echo "reset_ok = $&reset_ok"
echo "latch_ok = $&latch_ok"
echo "idd_ua = $&idd_ua"
echo "step1_ua = $&step1_ua"
echo "step16_ua = $&step16_ua"
echo "unit_ratio = $&unit_ratio"
echo "cross_up_v = $&cross_up_v"
echo "cross_down_v = $&cross_down_v"
echo "glitch16_ua = $&glitch16_ua"
.endc

.end
