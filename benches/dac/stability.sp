stability: loop gain of the converter and output loops at codes 0 and 255
.include $ROOT/cells/idac.sp
.option method=gear

* SUPPLY AND REFERENCE
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* LATCHES OPEN
* The clock is held high so every latch passes its input, and the element
* inputs come from the bench in place of the decoder.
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

* PROBE CURRENTS
* Tian's current injection at the driven side of each probe
ioutput 0 out dc 0 ac 0
iconverter 0 xdut.rtop dc 0 ac 0

.control
save out xdut.rtop i(v.xdut.xtia.vloop_out) i(v.xdut.xv2i.vloop_conv)
* code 255 first, from the netlist, then code 0
foreach code 255 0
  if $code = 0
    alter vcode dc = 0
  end

  * OUTPUT LOOP
  alter @v.xdut.xtia.vloop_out[acmag] = 1
  alter ioutput ac = 0
  ac dec 40 100 1g
  set voltage_plot = $curplot
  let vinject = v(out)
  let iinject = i(v.xdut.xtia.vloop_out)
  alter @v.xdut.xtia.vloop_out[acmag] = 0
  alter ioutput ac = 1
  ac dec 40 100 1g
  let gain = -1/(1 - 1/(2*({$voltage_plot}.iinject*v(out) - {$voltage_plot}.vinject*i(v.xdut.xtia.vloop_out)) + {$voltage_plot}.vinject + i(v.xdut.xtia.vloop_out)))
  let re = real(gain)
  let im = imag(gain)
  wrdata output_{$code}.txt re im
  alter ioutput ac = 0

  * CONVERTER LOOP
  alter @v.xdut.xv2i.vloop_conv[acmag] = 1
  alter iconverter ac = 0
  ac dec 40 100 1g
  set voltage_plot = $curplot
  let vinject = v(xdut.rtop)
  let iinject = i(v.xdut.xv2i.vloop_conv)
  alter @v.xdut.xv2i.vloop_conv[acmag] = 0
  alter iconverter ac = 1
  ac dec 40 100 1g
  let gain = -1/(1 - 1/(2*({$voltage_plot}.iinject*v(xdut.rtop) - {$voltage_plot}.vinject*i(v.xdut.xv2i.vloop_conv)) + {$voltage_plot}.vinject + i(v.xdut.xv2i.vloop_conv)))
  let dc_gain_db = db(gain[0])
  echo "converter_dc_gain_code{$code}_db = $&dc_gain_db"
  let re = real(gain)
  let im = imag(gain)
  wrdata converter_{$code}.txt re im
  alter iconverter ac = 0
end
.endc
.end
