v2i_startup converter start-up from a supply ramp

.param tramp = 1u
* Trapezoidal steps at the default tolerance drift the mirror current by about 1% through
* the large gate capacitance, so this deck integrates by gear at a tight tolerance.
.options reltol=1e-5 method=gear

* SUPPLIES
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 2
vreference vref_source 0 {vref}
rreference vref_source vref 100

xdut vdd 0 vref iref ibias rtop idac_v2i
xrpair rtop 0 0 0 0 idac_rpair

* STAND-IN LOADS
viref_meas iref iref_load 0
xload_ref iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 w=17.6 l=10 ad=5.1 as=5.1 pd=35.78 ps=35.78
cload_ref iref_load 0 3p
xload_bias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
cload_bias ibias 0 3p

* PIECE REPLICA
vpiece piece 0 1
xpiece piece 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.65

.control
save v(vref_source) i(viref_meas) i(vpiece)
op
let piece_ohm = 1/abs(i(vpiece))
let iref_ideal = v(vref_source)/(5*piece_ohm)/6
set iref_ideal = $&iref_ideal

* The settled current must sit within 3% of vref/(6 R_ref) before its settling time is
* printed, so a block that never starts leaves its figure missing.
foreach ramp 1 2
  if $ramp = 1
    set ramp_end = 1e-6
    tran 10n 20u 0 10n
  else
    alterparam tramp = 1m
    reset
    set ramp_end = 1e-3
    tran 1u 1.02m 0 200n
  end
  let window_start = $ramp_end + 17e-6
  let window_stop = $ramp_end + 19e-6
  let iref_t = i(viref_meas)
  meas tran iref_final avg iref_t from=$&window_start to=$&window_stop
  let final_err_pct = 100*(iref_final/$iref_ideal - 1)
  let settle_err = abs(iref_t/iref_final - 1)
  meas tran t_settle when settle_err=0.005 cross=LAST
  let settle_us = (t_settle - $ramp_end)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  set err_{$ramp} = $&final_err_pct
  set settle_{$ramp} = $&settle_us
  set started_{$ramp} = 0
  if abs(final_err_pct) < 3
    set started_{$ramp} = 1
  end
end

* FIGURES
echo "startup_final_err_pct = $err_1"
echo "startup_slow_final_err_pct = $err_2"
if $started_1 = 1
  echo "startup_us = $settle_1"
end
if $started_2 = 1
  echo "startup_slow_us = $settle_2"
end
.endc

.end
