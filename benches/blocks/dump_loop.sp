dump_loop: loop gain of the dump buffer at codes 0 and 255, with the array and drivers as its load
.include $ROOT/cells/idac.sp
.option method=gear

* SUPPLY AND REFERENCE
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* LATCHES OPEN
* The clock is held high so every latch passes its input. Code 255 puts no element on the
* dump side and code 0 puts all 255 there, the buffer's lightest and heaviest loads.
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

* PROBE CURRENT
* Tian's current injection at the driven side of the probe
idump 0 xdut.dump dc 0 ac 0

.control
save xdut.dump i(v.xdut.xdump.vloop_dump)
foreach code 255 0
  if $code = 0
    alter vcode dc = 0
  end
  alter @v.xdut.xdump.vloop_dump[acmag] = 1
  alter idump ac = 0
  ac dec 40 100 1g
  set voltage_plot = $curplot
  let vinject = v(xdut.dump)
  let iinject = i(v.xdut.xdump.vloop_dump)
  alter @v.xdut.xdump.vloop_dump[acmag] = 0
  alter idump ac = 1
  ac dec 40 100 1g
  let gain = -1/(1 - 1/(2*({$voltage_plot}.iinject*v(xdut.dump) - {$voltage_plot}.vinject*i(v.xdut.xdump.vloop_dump)) + {$voltage_plot}.vinject + i(v.xdut.xdump.vloop_dump)))
  let dc_gain_db = db(gain[0])
  echo "dump_dc_gain_code{$code}_db = $&dc_gain_db"
  let re = real(gain)
  let im = imag(gain)
  wrdata dump_{$code}.txt re im
  alter idump ac = 0
end
.endc
.end
