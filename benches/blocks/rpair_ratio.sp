rpair_ratio R_fb against R_ref at their voltages in the DAC

* R_REF
* vref across, from the follower's source to the block ground
vref_top ref_top 0 {vref}
vref_bot ref_bot 0 0

* R_FB
* Full scale, out 127.5 uA times 5.5 kOhm above isum.
vfb_top fb_top 0 {vref+0.70125}
vfb_bot fb_bot 0 {vref}

xdut ref_top ref_bot fb_top fb_bot 0 idac_rpair

.control
op
let rref_ohm = (v(ref_top) - v(ref_bot))/i(vref_bot)
let rfb_ohm = (v(fb_top) - v(fb_bot))/i(vfb_bot)
let rref_kohm = rref_ohm/1000
let rfb_kohm = rfb_ohm/1000
let ratio_error_pct = 100*(rfb_ohm/rref_ohm/(11/25) - 1)
echo "rref_kohm = $&rref_kohm"
echo "rfb_kohm = $&rfb_kohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
