.subckt idac_dump vdd vss vref bias dump copy

* BIAS
* bias is the gate line of the output amplifier's bias diode, 0.5 uA per square at tt, so
* every current here follows the converter and no current is drawn from vref.
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA, V_DSsat near 0.1 V when slow and cold
xsource nb bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ 5 uA for the follower's sink
xdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink dump nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ 10 uA keeps the follower on at code 255

* INPUT PAIR
* Each device sits in its own n-well tied to the tail. Offset only sets how far the dump
* side sits from isum, so a small pair is enough.
vloop_dump dump sense 0   $ loop-gain probe
xinp n1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2.4 mV sigma
xinm nd sense tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOAD MIRROR
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo n1 nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
xcs gate n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ twice the mirror at twice its current, no systematic offset
xload gate bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ 10 uA, lifts the gate to vdd - 0.15 V

* COMPENSATION
xrz1 n1 rz vss sky130_fd_pr__res_high_po w=1.41 l=9.65   $ two pieces, 5 kOhm, above 1/gm of the second stage
xrz2 rz zc vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xcc zc gate sky130_fd_pr__cap_mim_m3_1 w=32 l=32          $ 2 pF, 3 to 7 MHz crossover

* FOLLOWER
* Sources every element current on the dump side, 0 to 127.5 uA, so it adds only the
* sink's 10 uA to the supply. lvt and wide, so its gate stays below the load's ceiling
* at ss, -40 C and 1.62 V.
xfol copy gate dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COPY DIODE
* The follower draws its current through this diode, whose gate line copy takes it to the
* output amplifier's copy. lvt and short, so the follower keeps 0.1 V over V_DSsat at code 0
* when slow and cold.
xpd copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE ESTIMATES
cw_tail tail vss 5f
cw_n1 n1 vss 5f
cw_nd nd vss 5f
cw_gate gate vss 5f
.ends idac_dump
