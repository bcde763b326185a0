v2i_dc converter operating point and headroom margins

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

xdut vdd 0 vref iref ibias rtop idac_v2i
xrpair rtop rref_bot 0 0 0 idac_rpair
vrref_meas rref_bot 0 0

* STAND-IN LOADS
* The reference diode of the array, and the cascode gate diode of the bias block.
viref_meas iref iref_load 0
xload_ref iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 w=17.6 l=10 ad=5.1 as=5.1 pd=35.78 ps=35.78
cload_ref iref_load 0 3p
vibias_meas ibias ibias_load 0
xload_bias ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
cload_bias ibias_load 0 3p

.control
op

* CURRENTS
* I_ref R_ref is the voltage across R_ref, and I_ref is the current that R_ref returns.
let i_string = i(vrref_meas)
let iref_ua = i(viref_meas)*1e6
let ibias_ua = i(vibias_meas)*1e6
let iref_err_pct = 100*(v(rtop)/v(vref_source) - 1)
let mirror_err_pct = 100*(6*i(viref_meas)/i_string - 1)
let ibias_err_pct = 100*(6*i(vibias_meas)/i_string - 1)
let idd_ua = -i(vsupply)*1e6
let startup_ua = @m.xdut.xsupull1.msky130_fd_pr__pfet_01v8[id]*1e6
let startup_leak_pa = @m.xdut.xsukick.msky130_fd_pr__nfet_01v8[id]*1e12

* MARGINS
* V_DS - V_DSsat from the BSIM4 vdsat of each device. The output cascode reaching its
* V_DSsat sets the OTA ceiling, so its margin is the ceiling less the follower gate.
let m_fol = @m.xdut.xfol1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfol1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_dio = @m.xdut.xdio1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xdio1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_dioc = @m.xdut.xdioc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xdioc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_iref = @m.xdut.xiref1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xiref1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_irefc = @m.xdut.xirefc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xirefc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_ibias = @m.xdut.xibias1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xibias1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_ibiasc = @m.xdut.xibiasc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xibiasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_tail = @m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_inp = @m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_inn = @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_sinkp = @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkn = @m.xdut.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let m_ncasp = @m.xdut.xncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xncasp.msky130_fd_pr__nfet_01v8[vdsat]
let m_ncasn = @m.xdut.xncasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xncasn.msky130_fd_pr__nfet_01v8[vdsat]
let m_loadp = @m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat]
let m_loadn = @m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat]
let m_pcasp = @m.xdut.xpcasp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_pcasn = @m.xdut.xpcasn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpcasn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let follower_margin_v = m_fol
let diode_margin_v = min(m_dio, m_dioc)
let mirror_margin_v = min(min(m_iref, m_irefc), min(m_ibias, m_ibiasc))
let ota_tail_margin_v = m_tail
let ota_ceiling_margin_v = m_pcasn
let ota_min_margin_v = min(min(min(m_inp, m_inn), min(m_sinkp, m_sinkn)), min(min(m_ncasp, m_ncasn), min(m_loadp, m_loadn)))
let ota_min_margin_v = min(ota_min_margin_v, m_pcasp)

* FIGURES
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "iref_err_pct = $&iref_err_pct"
echo "mirror_err_pct = $&mirror_err_pct"
echo "ibias_err_pct = $&ibias_err_pct"
echo "follower_margin_v = $&follower_margin_v"
echo "diode_margin_v = $&diode_margin_v"
echo "diode_unit_margin_v = $&m_dio"
echo "diode_cascode_margin_v = $&m_dioc"
echo "mirror_margin_v = $&mirror_margin_v"
echo "ota_tail_margin_v = $&ota_tail_margin_v"
echo "ota_ceiling_margin_v = $&ota_ceiling_margin_v"
echo "ota_min_margin_v = $&ota_min_margin_v"
echo "idd_ua = $&idd_ua"
echo "startup_ua = $&startup_ua"
echo "startup_leak_pa = $&startup_leak_pa"
.endc

.end
