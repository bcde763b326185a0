dump_dc: dump buffer at codes 0 and 255, offset from vref and the margins of its devices
.include $ROOT/cells/idac.sp
.option method=gear

* SUPPLY AND REFERENCE
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* LATCHES OPEN
vclock clock_source 0 {vdd}
rclock clock_source clk 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
vcode code_source 0 {vdd}
rcode code_source code 50

* DAC
xdut vdd 0 vref clk rst_n code code code code code code code code code code code code code code code
+ code code code code out idac_core
cload out 0 2p

.control
save xdut.dump xdut.isum xdut.xdump.gate @m.xdut.xdump.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdump.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xdump.xload.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdump.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdump.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdump.xsink.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdump.xcs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdump.xcs.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdump.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdump.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xdump.xinm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xdump.xinm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ i(vreference)
let tail_margin = 10
let stage_margin = 10
let pair_margin = 10
let ceiling_margin = 10
let follower_margin = 10
let offset_mv = 0
let vref_na = 0
* code 255 first, from the netlist, then code 0 with every element on the dump side
foreach code 255 0
  if $code = 0
    alter vcode dc = 0
  end
  op
  let m_tail = abs(@m.xdut.xdump.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdump.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_inp = abs(@m.xdut.xdump.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdump.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_inm = abs(@m.xdut.xdump.xinm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdump.xinm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_load = abs(@m.xdut.xdump.xload.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdump.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_cs = @m.xdut.xdump.xcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdump.xcs.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sink = @m.xdut.xdump.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdump.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let m_fol = @m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let offset = 1e3*(v(xdut.dump) - v(xdut.isum))
  let pin_na = 1e9*abs(i(vreference))
  let follower_ua = 1e6*@m.xdut.xdump.xfol.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "code $code: dump $&v(xdut.dump) V, isum $&v(xdut.isum) V, follower gate $&v(xdut.xdump.gate) V, follower $&follower_ua uA"
  * smaller of two is (a + b - |a - b|)/2
  let tail_margin = (tail_margin + m_tail - abs(tail_margin - m_tail))/2
  let pair_margin = (pair_margin + m_inp - abs(pair_margin - m_inp))/2
  let pair_margin = (pair_margin + m_inm - abs(pair_margin - m_inm))/2
  let ceiling_margin = (ceiling_margin + m_load - abs(ceiling_margin - m_load))/2
  let stage_margin = (stage_margin + m_cs - abs(stage_margin - m_cs))/2
  let stage_margin = (stage_margin + m_sink - abs(stage_margin - m_sink))/2
  let follower_margin = (follower_margin + m_fol - abs(follower_margin - m_fol))/2
  if abs(offset) > abs(offset_mv)
    let offset_mv = offset
  end
  let vref_na = (vref_na + pin_na + abs(vref_na - pin_na))/2
end

* FIGURES
let margin = (tail_margin + pair_margin - abs(tail_margin - pair_margin))/2
let margin = (margin + ceiling_margin - abs(margin - ceiling_margin))/2
let margin = (margin + stage_margin - abs(margin - stage_margin))/2
let margin = (margin + follower_margin - abs(margin - follower_margin))/2
echo "dump_min_margin_v = $&margin"
echo "dump_tail_margin_v = $&tail_margin"
echo "dump_pair_margin_v = $&pair_margin"
echo "dump_ceiling_margin_v = $&ceiling_margin"
echo "dump_stage_margin_v = $&stage_margin"
echo "dump_follower_margin_v = $&follower_margin"
echo "dump_offset_mv = $&offset_mv"
echo "vref_pin_na = $&vref_na"
.endc
.end
