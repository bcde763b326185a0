v2i_loop converter loop gain by Tian's probe

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

xdut vdd 0 vref iref ibias rtop idac_v2i
xrpair rtop 0 0 0 0 idac_rpair

* STAND-IN LOADS
xload_ref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=17.6 l=10 ad=5.1 as=5.1 pd=35.78 ps=35.78
cload_ref iref 0 3p
xload_bias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
cload_bias ibias 0 3p

* PROBE CURRENT
iprobe 0 rtop dc 0 ac 0

.control
save rtop i(v.xdut.vloop_conv)
op

* Run 1 injects 1 V through vloop_conv, run 2 injects 1 A into the follower source,
* and the return ratio follows from the node voltage and probe current of both.
alter @v.xdut.vloop_conv[acmag] = 1
alter iprobe ac = 0
ac dec 40 1 1g
let vinject = v(rtop)
let iinject = i(v.xdut.vloop_conv)
set voltage_plot = $curplot
alter @v.xdut.vloop_conv[acmag] = 0
alter iprobe ac = 1
ac dec 40 1 1g
let vcurrent = v(rtop)
let icurrent = i(v.xdut.vloop_conv)
let gain = -1/(1 - 1/(2*({$voltage_plot}.iinject*vcurrent - {$voltage_plot}.vinject*icurrent) + {$voltage_plot}.vinject + icurrent))
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi

* FIGURES
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let pm_converter_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
let dc_loop_gain_db = gain_db[0]
echo "pm_converter_deg = $&pm_converter_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc

.end
