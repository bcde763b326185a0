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
vcode code_source 0 0
rcode code_source code 50

* DAC
xdut vdd 0 vref clk rst_n code code code code code code code code code code code code code code code
+ code code code code out idac_core
cload out 0 2p

* STARTING GUESSES
.include $ROOT/benches/dac/starting_guesses.sp

* PROBE CURRENTS
* Tian's current injection at the driven side of each probe
ioutput 0 out dc 0 ac 0
iconverter 0 xdut.rtop dc 0 ac 0

.control
* STARTING GUESSES
* The first operating point, by gmin stepping, gives the starting guesses of the eight that the
* ac analyses take, so each of them converges in a few iterations. A failed one ends the run.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
foreach net rtop fb isum dump iref ref vbn ibias vcn itail copy
  let start = v(xdut.$net)
  alterparam start_$net = $&start
end
foreach net fb fold_n fold_p load_gate su_node vbn vcn drive mirror_gate mirror_in mirror_mid iref_mid ibias_mid load_n load_p su_mid tail vcp vcpo
  let start = v(xdut.xv2i.$net)
  alterparam start_xv2i_$net = $&start
end
reset
optran 1 1 1 0 1u 0
save out xdut.rtop i(v.xdut.xtia.vloop_out) i(v.xdut.xv2i.vloop_conv)
setplot const
let high = @vsupply[dc]

* code 0 first, from the netlist, then code 255, because the guesses of code 0 lead Newton to
* code 255 and not the reverse
foreach code 0 255
  if $code = 255
    alter @vcode[dc] = high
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
