tia_dc operating point of the output amplifier at zero and full scale

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

* STAND-INS
* The bias sink and the array current are rescaled below by the corner's own piece resistance,
* because both follow vref/R_ref in the whole circuit.
ibias itail 0 10u
isink isink_node 0 0
* The dump follower draws full scale and its 10 uA keep-alive less the summing-node current
* through the copy diode, as in idac_dump; vkeep holds those two, in volts, for bcopy.
vkeep kfs 0 0
vsense isum isink_node 0
bcopy copy 0 i=v(kfs)-i(vsense)
xpd copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cisum isum 0 1.5p
cload out 0 2p

* PIECE REPLICA
vpiece piece 0 1
xpiece piece 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.65

xdut vdd 0 vref isum out itail fb copy idac_tia
xrpair 0 0 fb isum 0 idac_rpair

.control
save v(out) v(vref) v(isum) v(fb) i(vsupply) i(vpiece)
op
let piece_ohm = 1/abs(i(vpiece))
let ibias_value = 10e-6*2500/piece_ohm
let ifs_value = 127.5e-6*2500/piece_ohm
set ibias_value = $&ibias_value
set ifs_value = $&ifs_value
let kfs_value = (127.5e-6 + 10e-6)*2500/piece_ohm
set kfs_value = $&kfs_value
alter vkeep dc = $kfs_value
alter ibias dc = $ibias_value

* ZERO SCALE
* Margins are V_DS less the model's own V_DSsat, taken at both codes.
alter isink dc = 0
op
let offset_mv = 1000*(v(out) - v(vref))
let out_zero_v = v(out)
let idd_ua = -1e6*i(vsupply)
let tail_zero = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stage_zero = abs(@m.xdut.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcs.msky130_fd_pr__nfet_01v8[vdsat])
let clamp_zero = 1e9*abs(@m.xdut.xclamp.msky130_fd_pr__pfet_01v8[id])
set offset_mv = $&offset_mv
set out_zero_v = $&out_zero_v
set idd_ua = $&idd_ua
set tail_zero = $&tail_zero
set stage_zero = $&stage_zero
set clamp_zero = $&clamp_zero

* FULL SCALE
alter isink dc = $ifs_value
op
let out_fs_v = v(out)
let rfb_kohm = (v(fb) - v(isum))/$ifs_value/1000
* transresistance as the DAC sees it, the change of out over the change of array current
let rt_kohm = (out_fs_v - $out_zero_v)/$ifs_value/1000
* Gain error of the amplifier alone, against vref + I*R_fb with the measured R_fb.
let gain_err_pct = 100*((out_fs_v - v(vref))/($ifs_value*rfb_kohm*1000) - 1)
let tail_fs = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_fs = abs(@m.xdut.xload.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let clamp_fs = 1e9*abs(@m.xdut.xclamp.msky130_fd_pr__pfet_01v8[id])
let tail_margin_v = ($tail_zero + tail_fs - abs($tail_zero - tail_fs))/2
let second_stage_margin_v = ($stage_zero + load_fs - abs($stage_zero - load_fs))/2
let clamp_na = ($clamp_zero + clamp_fs + abs($clamp_zero - clamp_fs))/2
set out_fs_v = $&out_fs_v
set rfb_kohm = $&rfb_kohm
set rt_kohm = $&rt_kohm
set gain_err_pct = $&gain_err_pct
set tail_margin_v = $&tail_margin_v
set second_stage_margin_v = $&second_stage_margin_v
set clamp_na = $&clamp_na

* TRANSFER LINEARITY
* Endpoint deviation of out against the array current, in LSB of the ideal 0.7 V span.
let step_value = $ifs_value/32
set step_value = $&step_value
dc isink 0 $ifs_value $step_value
let points = length(v(out))
let index = vector(points)
let line = v(out)[0] + (v(out)[points-1] - v(out)[0])*index/(points-1)
let tia_inl_lsb = vecmax(abs(v(out) - line))/2.75e-3

* FIGURES
echo offset_mv = $offset_mv
echo out_fs_v = $out_fs_v
echo out_zero_v = $out_zero_v
echo rt_kohm = $rt_kohm
echo rfb_kohm = $rfb_kohm
echo gain_err_pct = $gain_err_pct
echo tail_margin_v = $tail_margin_v
echo second_stage_margin_v = $second_stage_margin_v
echo clamp_na = $clamp_na
echo idd_ua = $idd_ua
echo tia_inl_lsb = $&tia_inl_lsb
.endc
.end
