.subckt idac_v2i vdd vss vref iref ibias rtop

* R_ref is in idac_rpair, from rtop to the block ground.
vloop_conv rtop fb dc 0   $ loop-gain probe

* FOLLOWER
* 400 um wide so it stays in weak inversion, 50 mV of V_DSsat when slow and cold
* and a gate 1.21 V high there, under the OTA ceiling.
xfol1 mirror_in drive rtop vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xfol2 mirror_in drive rtop vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xfol3 mirror_in drive rtop vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xfol4 mirror_in drive rtop vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* MIRROR DIODE
* The unit is two W=100 L=20 devices at 4 uA each, 4000 um^2 and gm/ID near 12 S/A at -40 C,
* so one output against the six-unit diode has sigma near 0.21%. At this density the diode's
* V_SG is 0.89 V at sf, -40 C, where the kit's lvt PMOS is slowest, and the follower keeps
* 87 mV over V_DSsat there. The last quarter device of the twelve feeds the level shift.
xdio1 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio2 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio3 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio4 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio5 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio6 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio7 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio8 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio9 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio10 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio11 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xdio12 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdio13 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdio14 mirror_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
* The cascodes are short and twice the unit width, so they sit in weak inversion.
xdioc1 mirror_in vcp mirror_mid vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58
xdioc2 mirror_in vcp mirror_mid vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58
xdioc3 mirror_in vcp mirror_mid vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58
xdioc4 mirror_in vcp mirror_mid vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58

* LEVEL SHIFT
* The diode loop closes through xshift, so the cascode drain sits below vdd by the unit's V_SG
* or by the V_GS of xshift, whichever is larger. When the PMOS is fast and hot its V_SG is only
* 0.38 V, xshift saturates and gives the cascode 0.1 to 0.2 V more V_SD. When the PMOS is slow
* and cold xshift is in triode and drops 2 to 3 mV, so the follower keeps its headroom. The
* 1 uA it carries is diode current and returns through the follower to R_ref.
xdioshift mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xshift mirror_gate vdd mirror_in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* During start-up the kick leaves the cascode drain far above the mirror gate with xshift off,
* and xclamp lets the excess diode current pull the gate back up. It is reverse biased in
* operation.
xclamp mirror_gate mirror_gate mirror_in vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* MIRROR OUTPUTS
xiref1 iref_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58   $ one unit, 8 uA
xiref2 iref_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xirefc1 iref vcp iref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58   $ cascode, twice the unit width
xirefc2 iref vcp iref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xirefc3 iref vcp iref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xirefc4 iref vcp iref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xibias1 ibias_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58   $ one unit, 8 uA
xibias2 ibias_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xibiasc1 ibias vcp ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58   $ cascode, twice the unit width
xibiasc2 ibias vcp ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xibiasc3 ibias vcp ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xibiasc4 ibias vcp ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* OTA BIAS
* Every bias is a copy of the follower current at the unit's density.
xtail tail mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58   $ half a unit, 4 uA
xnbias vbn mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ 2 uA
xnbiasd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ sink density
xcbias vcn mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ 2 uA
xcbiasd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78             $ folds at 0.26 to 0.41 V
xpbias vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 2 uA
* The lvt diode in strong inversion tracks the mirror unit's V_DSsat, and puts the unit's
* V_SD 84 to 92 mV over it at every corner and crossing. Its V_SG less the cascode's is the
* unit's V_SD, so a wider diode or cascode moves the split between unit and cascode.
xpbiasd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The OTA's PMOS cascodes get their own bias, because its loads need only 0.15 to 0.25 V of
* V_SD. On the mirror's vcp they took 0.3 to 0.4 V, and the output ceiling at fs was 75 to
* 100 mV lower.
xpbiaso vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 2 uA
xpbiasdo vcpo vcpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=6 ad=2.03 as=2.03 pd=14.58 ps=14.58

* INPUT PAIR
* Each device sits in its own n-well tied to the tail.
xinp fold_p vref tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 400 um^2, weak inversion
xinn fold_n fb tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* FOLDING SINKS AND CASCODES
xsinkp fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 4 uA, strong inversion for low offset
xsinkn fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncasp load_gate vcn fold_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2 uA, weak inversion
xncasn drive vcn fold_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ACTIVE LOAD
* Standard-threshold loads, because an lvt load's V_SG when fast and hot would leave
* its own cascode in triode.
xloadp load_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ wide, keeps load_gate over the fold cascode when cold
xloadn load_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcasp load_gate vcpo load_p vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ cascode unit density
xpcasn drive vcpo load_n vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* COMPENSATION
xcomp drive vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, 1.1 to 2.2 MHz crossover

* START-UP
* With no follower current vbn is low, the weak pull-up holds su_node high and the kick
* pulls the mirror gate down. Once the mirror runs, the vbn copy pulls su_node below
* 0.1 V and the kick is off. The pull-up draws under 1 uA for good.
xsupull1 su_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ weak, 40 um long in two
xsupull2 su_node vss su_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsusense su_node vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ several times the pull-up
xsukick mirror_gate su_node vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ moves 300 pF of mirror gate in about 1 us

* WIRE ESTIMATES
cw_mirror_gate mirror_gate vss 50f
cw_mirror_mid mirror_mid vss 20f
cw_vcp vcp vss 30f
cw_vcpo vcpo vss 10f
cw_vbn vbn vss 20f
cw_vcn vcn vss 10f
cw_drive drive vss 10f
cw_rtop rtop vss 20f
cw_fb fb vss 20f
cw_tail tail vss 5f
cw_fold_p fold_p vss 5f
cw_fold_n fold_n vss 5f
cw_load_gate load_gate vss 5f
cw_su_node su_node vss 5f

.ends idac_v2i
