.subckt idac_bias vdd vss iref ibias ref vbn vcn itail

* REFERENCE PATH
* met1 runs from the converter to the reference units, and the diode tie of the units
rwire_iref iref ref sky130_fd_pr__res_generic_m1 w=0.5 l=60
rwire_ref ref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20

* CASCODE BIAS
* vcn - V_GS(cascode) puts the sink drains near 0.3 V at 27 C and 0.4 V at 125 C, 130 mV over V_DSsat
xgate ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
rwire_vcn ibias vcn sky130_fd_pr__res_generic_m1 w=0.5 l=20
cw_vcn ibias vss 20f

* OUTPUT AMPLIFIER TAIL
* 20 unit currents from the reference, so the tail tracks the converter
xtail_sink tm vbn vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=10 ad=5.02 as=5.02 pd=35.18 ps=35.18
xtail_cascode itail vcn tm vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_itail itail vss 30f
.ends idac_bias
