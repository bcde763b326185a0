array element currents, every drain held at the summing node less a closed switch
* The reference units are fed by the converter and bias blocks, and every block returns
* through the rail network, as in the DAC. Only the array comes from the configuration, so
* the other blocks are included here.
.include $ROOT/cells/idac_v2i.sp
.include $ROOT/cells/idac_rpair.sp
.include $ROOT/cells/idac_bias.sp
.include $ROOT/cells/idac_rails.sp

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference_source 0 {vref}
rreference vreference_source vref 100

xv2i vdd vblocks vref iref ibias rtop idac_v2i
xrpair rtop vblocks 0 0 vsub idac_rpair
xbias vdd vblocks iref ibias ref vbn vcn itail idac_bias
vtail vdd itail 1.0

xarray seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ bin0 bin1 bin2 bin3 ref vbn vcn vsub
+ rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ idac_array
xrails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15
+ vsub vblocks vdrivers vtia 0 idac_rails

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

.control
op
echo "seg0 $&i(vseg0)" > currents.txt
echo "seg1 $&i(vseg1)" >> currents.txt
echo "seg2 $&i(vseg2)" >> currents.txt
echo "seg3 $&i(vseg3)" >> currents.txt
echo "seg4 $&i(vseg4)" >> currents.txt
echo "seg5 $&i(vseg5)" >> currents.txt
echo "seg6 $&i(vseg6)" >> currents.txt
echo "seg7 $&i(vseg7)" >> currents.txt
echo "seg8 $&i(vseg8)" >> currents.txt
echo "seg9 $&i(vseg9)" >> currents.txt
echo "seg10 $&i(vseg10)" >> currents.txt
echo "seg11 $&i(vseg11)" >> currents.txt
echo "seg12 $&i(vseg12)" >> currents.txt
echo "seg13 $&i(vseg13)" >> currents.txt
echo "seg14 $&i(vseg14)" >> currents.txt
echo "bin0 $&i(vbin0)" >> currents.txt
echo "bin1 $&i(vbin1)" >> currents.txt
echo "bin2 $&i(vbin2)" >> currents.txt
echo "bin3 $&i(vbin3)" >> currents.txt
.endc
.end
