tia_loop loop gain of the output amplifier at zero and full scale by Tian's probe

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

* PROBE CURRENT
iprobe 0 out dc 0 ac 0

xdut vdd 0 vref isum out itail fb copy idac_tia
xrpair 0 0 fb isum 0 idac_rpair

.control
save v(out) i(v.xdut.vloop_out) i(vpiece)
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

* Run 1 injects 1 V through vloop_out, run 2 injects 1 A into out, and the return
* ratio follows from v(out) and the probe current of both.
foreach code 0 255
  if $code = 0
    alter isink dc = 0
  else
    alter isink dc = $ifs_value
  end
  alter @v.xdut.vloop_out[acmag] = 1
  alter iprobe ac = 0
  ac dec 40 100 1g
  let vinject = v(out)
  let iinject = i(v.xdut.vloop_out)
  set voltage_plot = $curplot
  alter @v.xdut.vloop_out[acmag] = 0
  alter iprobe ac = 1
  ac dec 40 100 1g
  let vcurrent = v(out)
  let icurrent = i(v.xdut.vloop_out)
  let gain = -1/(1 - 1/(2*({$voltage_plot}.iinject*vcurrent - {$voltage_plot}.vinject*icurrent) + {$voltage_plot}.vinject + icurrent))
  let gain_db = db(gain)
  let phase_deg = cph(gain)*180/pi
  let dc_gain_db = gain_db[0]
  * A meas that finds no crossing leaves ugf undefined, so the run fails.
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_at_ugf find phase_deg at=ugf
  let pm = 180 + phase_at_ugf
  set pm_{$code} = $&pm
  set ugf_{$code} = $&ugf
  set dc_gain_{$code} = $&dc_gain_db
end

* FIGURES
echo pm_code0_deg = $pm_0
echo pm_code255_deg = $pm_255
let pm_output = ($pm_0 + $pm_255 - abs($pm_0 - $pm_255))/2
echo pm_output_deg = $&pm_output
let ugf_mhz = ($ugf_0 + $ugf_255 - abs($ugf_0 - $ugf_255))/2e6
echo ugf_mhz = $&ugf_mhz
echo dc_gain_code0_db = $dc_gain_0
echo dc_gain_code255_db = $dc_gain_255
.endc
.end
