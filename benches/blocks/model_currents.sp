model_currents: element currents for the model, with the output amplifier and dump buffer carrying them as in the DAC
* Every block returns through the rail network as in idac_core. Each element drain is held
* at vref less a closed switch's drop, and a copy of the held currents is drawn from isum or
* from dump, so the output amplifier and the dump buffer carry what they carry at code 0
* (full at 0 V) and at code 255 (full at 1 V), and their own current moves the shared return.
* The share is swept rather than set twice, because an operating point found afresh with
* these loads fell into the converter's zero-current state.

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

* BLOCKS
xv2i vdd vblocks vref iref ibias rtop idac_v2i
xbias vdd vblocks iref ibias ref vbn vcn itail idac_bias
xarray seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ bin0 bin1 bin2 bin3 ref vbn vcn vsub
+ rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ idac_array
xrails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ vsub vblocks vdrivers vtia 0 idac_rails
xdump vdd vblocks vref itail dump copy idac_dump
xtia vdd vtia vref isum out itail fb copy idac_tia
xrpair rtop vblocks fb isum vsub idac_rpair
cload out 0 2p

* STARTING GUESSES
.include $ROOT/benches/blocks/starting_guesses.sp

* ELEMENT DRAINS
* 10 mV is the V_DS of a closed switch at its element's full current
vseg0 seg0 0 {vref-0.01}
vseg1 seg1 0 {vref-0.01}
vseg2 seg2 0 {vref-0.01}
vseg3 seg3 0 {vref-0.01}
vseg4 seg4 0 {vref-0.01}
vseg5 seg5 0 {vref-0.01}
vseg6 seg6 0 {vref-0.01}
vseg7 seg7 0 {vref-0.01}
vseg8 seg8 0 {vref-0.01}
vseg9 seg9 0 {vref-0.01}
vseg10 seg10 0 {vref-0.01}
vseg11 seg11 0 {vref-0.01}
vseg12 seg12 0 {vref-0.01}
vseg13 seg13 0 {vref-0.01}
vseg14 seg14 0 {vref-0.01}
vbin0 bin0 0 {vref-0.01}
vbin1 bin1 0 {vref-0.01}
vbin2 bin2 0 {vref-0.01}
vbin3 bin3 0 {vref-0.01}

* LOADS
vfull full 0 0
* The held currents read negative, so their negated sum is what the elements sink.
bisum isum 0 i=-v(full)*(i(vseg0)+i(vseg1)+i(vseg2)+i(vseg3)+i(vseg4)+i(vseg5)+i(vseg6)+i(vseg7)
+ +i(vseg8)+i(vseg9)+i(vseg10)+i(vseg11)+i(vseg12)+i(vseg13)+i(vseg14)+i(vbin0)+i(vbin1)+i(vbin2)+i(vbin3))
bdump dump 0 i=(v(full)-1)*(i(vseg0)+i(vseg1)+i(vseg2)+i(vseg3)+i(vseg4)+i(vseg5)+i(vseg6)+i(vseg7)
+ +i(vseg8)+i(vseg9)+i(vseg10)+i(vseg11)+i(vseg12)+i(vseg13)+i(vseg14)+i(vbin0)+i(vbin1)+i(vbin2)+i(vbin3))

.control
* STARTING GUESSES
* The first operating point, by gmin stepping, gives the starting guesses from which every
* point of the sweep converges in a few iterations. A failed one ends the run.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
foreach net rtop fb isum dump iref ref vbn ibias vcn itail copy
  let start = v($net)
  alterparam start_$net = $&start
end
foreach net fb fold_n fold_p load_gate su_node vbn vcn drive mirror_gate mirror_in mirror_mid iref_mid ibias_mid load_n load_p su_mid tail vcp vcpo
  let start = v(xv2i.$net)
  alterparam start_xv2i_$net = $&start
end
reset
optran 1 1 1 0 1u 0

* one row for each share of full scale, v(out) first and then the 19 held currents
set wr_singlescale
set wr_vecnames
dc vfull 0 1 0.25
wrdata currents.txt v(out) i(vseg0) i(vseg1) i(vseg2) i(vseg3) i(vseg4) i(vseg5) i(vseg6) i(vseg7) i(vseg8) i(vseg9) i(vseg10) i(vseg11) i(vseg12) i(vseg13) i(vseg14) i(vbin0) i(vbin1) i(vbin2) i(vbin3)
.endc
.end
