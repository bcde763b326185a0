.subckt idac_driver d clk rst_n elem isum dump vdd vss units=16

* CLOCK GATE
* open_b is low while clk is high, and stays high while rst_n is low
xgate_p1 open_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on clk
xgate_p2 open_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_n1 open_b clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on clk
xgate_n2 gate_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT INVERTER
xin_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ in series with a pass when writing
xin_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH
* The PMOS pass devices write by pulling the rising node up, so the switch that turns on
* leads and the one that turns off follows through the weak keeper NMOS.
xpass_on on open_b d vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins the write at ss, -40 C
xpass_off off open_b d_b vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins the write at ss, -40 C
xkeep_p_on on off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p_off off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n_on on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ loses to the pass at ss, -40 C
xkeep_n_off off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ loses to the pass at ss, -40 C
xreset off rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ beats the long keeper

* SWITCHES
* 0.21 um a unit, and no less than 0.84 um against V_T mismatch, keeps V_DS near 10 mV
* at 0.61 uA a unit, ss, -40 C and 1.62 V
xswitch_on isum on elem vss sky130_fd_pr__nfet_01v8 w={max(0.84, 0.21*units)} l=0.15
+ ad={0.29*max(0.84, 0.21*units)} as={0.29*max(0.84, 0.21*units)}
+ pd={2*(max(0.84, 0.21*units)+0.29)} ps={2*(max(0.84, 0.21*units)+0.29)}
xswitch_dump dump off elem vss sky130_fd_pr__nfet_01v8 w={max(0.84, 0.21*units)} l=0.15
+ ad={0.29*max(0.84, 0.21*units)} as={0.29*max(0.84, 0.21*units)}
+ pd={2*(max(0.84, 0.21*units)+0.29)} ps={2*(max(0.84, 0.21*units)+0.29)}

* WIRE ESTIMATES
cw_on on vss 1f
cw_off off vss 1f
cw_open open_b vss 1f
.ends idac_driver
