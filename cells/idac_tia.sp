.subckt idac_tia vdd vss vref isum out itail fb copy

* BIAS MIRROR
* One density for diode, tail, load and the bias branches, about 0.5 uA per square at tt,
* so the tail keeps its V_DSsat near 0.1 V when slow and cold.
xbias itail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 10 uA from the bias block
xtail tail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58     $ 30 uA, 3x: below a folding sink's 37 uA, so no cascode cuts off while out slews
xload out itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 ad=104.4 as=104.4 pd=720.58 ps=720.58  $ 18x, 180 uA: full scale, the dump keep-alive and 42 uA for the second stage

* INPUT PAIR
* Each device sits in its own n-well tied to the tail. The drains fold into NMOS sinks, so
* the pair keeps 0.54 V of V_SD when fast and hot, where the tail sits at 0.86 V. Three times
* the width of a 45 uA pair at two thirds of its current: near weak inversion, so gm stays
* near that pair's (gm/ID 19 slow and cold, 13 fast and hot) and the folding branch's devices
* add little offset.
xinp fold_a vref tail tail sky130_fd_pr__pfet_01v8_lvt w=225 l=2 ad=65.25 as=65.25 pd=450.58 ps=450.58   $ 450 um^2
xinm fold_b isum tail tail sky130_fd_pr__pfet_01v8_lvt w=225 l=2 ad=65.25 as=65.25 pd=450.58 ps=450.58   $ V_SG 0.70 V when slow and cold

* BIAS LINES
* vbf sets the folding sinks, vcasn their cascodes. vcasp is two diodes below vdd, replicas of
* the mirror and of its cascode, so the mirror's output device sits at the diode's own V_SD
* at every corner and the mirror adds no systematic offset.
xbfs vbf itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 5 uA
xbfd vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcns vcasn itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 5 uA
xcnd vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ strong inversion, folding nodes 0.1 V over V_DSsat at both extremes
xcps vcasp vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ 5 uA
xcpd1 cpm cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ replica of xpb at three quarters of its density: zero-scale offset -0.5 to +1.4 mV, xcps 0.13 V of V_DS when slow and cold
xcpd2 vcasp vcasp cpm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ replica of xpac, well on vdd as xpac's

* FOLDED CASCODE
* Each sink carries its side of the pair and about 22 uA more, which the cascodes pass on.
* A sink carries more than the whole tail, so while out slews neither cascode cuts off: the
* mirror still feeds n1 and the cascode still draws from it, and n1 stays near its settled
* level. With a tail above the sinks both cascodes cut off, n1 was held by nothing, and the
* end of a full-scale slew fell back by up to 95 LSB (doc/failures.rst, Dump side).
* Cascodes on both sides of n1 raise the loop's DC gain to 76 to 84 dB, so the summing node
* moves by some 20 uV from code 0 to 255 where the first circuit's moved by 2.2 mV when fast
* and hot; that movement's bend was the superposition residual when hot.
xfa fold_a vbf vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ 6.5x vbf, 37 uA
xfb fold_b vbf vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xca n1 vcasn fold_a vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ the 20 um cascode's density at 22 uA, so the folding nodes sit where they did
xcb pg vcasn fold_b vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpa ua pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58    $ wide, so its cascode keeps 0.18 V over V_DSsat when slow and cold
xpb pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpac n1 vcasp ua vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* SECOND STAGE
* With the dump current's copy below, the stage carries a near-constant 21 to 66 uA at
* every code. Standard V_T keeps n1 0.1 V over the folding cascode's floor when fast and hot.
xcs out n1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* N1 DAMPING
* The second stage and the compensation branch form a local loop, n1 to out and back through
* the capacitor into fold_a, with two integrators above the branch's own corner: n1's few
* hundred femtofarads and out's load. It rings near 100 MHz, and the dump copy's step excites
* it, so out gave back the copy's fast lead by up to 35 LSB within 10 ns. A resistor and
* capacitor from n1 to vss make n1 resistive at the ring's frequency and damp it. The resistor
* sets the damping (5 and 10 kOhm with 3 pF left 3.1 and 0.9 LSB at ff_hot, 125 C; 20 kOhm
* 12 LSB); the capacitor only has to pass it there, and it sits well below n1's Miller
* capacitance at the loop's 3 to 4 MHz crossover. The branch carries no DC current.
xsn1 n1 sn1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65    $ three 2.5 kOhm pieces, 7.5 kOhm
xsn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xsn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xcsn sn3 vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7      $ 3 pF, corner 7 MHz

* COMPENSATION AND SUMMING NODE
* The compensation capacitor returns from out into the folding node fold_a, the cascode's
* low-impedance source, and reaches n1 through the cascode. Its current then cannot pass
* from n1 to out ahead of the second stage, so there is no right-half-plane zero, and the
* output pole moves further out than with a Miller capacitor on n1: 74 to 83 degrees with
* the summing-node capacitor's pole and the n1 damping branch, where a 14.4 pF Miller
* capacitor left 57.
xrz fold_a zc vss sky130_fd_pr__res_high_po w=1.41 l=9.65   $ 2.5 kOhm in series with the capacitor
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=70 l=70             $ 9.8 pF, 2.3 to 4.3 MHz crossover
xcin isum vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7      $ 3 pF: isum rises at 40 mV/ns on a full-scale step down, slow enough for the copy to follow

* DUMP CURRENT COPY
* The dump follower's drain current (full scale less the summing-node current, plus the dump
* keep-alive) is mirrored and sunk from out, so out carries a constant load at every code and
* on a step moves the right way within nanoseconds. copy is the gate line of the PMOS diode
* in the follower's drain. Half the current crosses to the NMOS side to save supply current.
* Both NMOS devices sit under cascodes at one V_DS, so they can be short and fast, and the
* copy sinks through a cascode: its output resistance no longer loads out with the code.
xpc cg copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ half of the 40 um diode
xnd cmd cg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndc cg cb cmd vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc cm cg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 2x, V_DS 0.1 V over V_DSsat at code 0 at every corner
xncc out cb cm vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcbs cb itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ 5 uA
xcbd cb cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ cascode gates near 1.0 V

* SUMMING NODE CLAMP
* A copy of the isum-side branch current is compared with about 2 uA from vbf. When isum falls far
* enough that the pair steers most of the tail to that side, the branch drops towards its
* floor (sink less tail, 7 uA at tt), the deficit flows in the diode and the clamp sources
* 30 times it into isum, so it is off at every settled code.
xsense cmp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 2/15 of the isum-side branch: 2.9 uA settled, 0.9 uA at the floor
xcref cmp vbf vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78        $ threshold, two fifths of vbf's diode
xcdiode cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ standard V_T, so no leakage when hot
xclamp isum cmp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 30x the excess

* FEEDBACK
* R_fb is in idac_rpair, from fb to isum.
vloop_out out fb 0   $ loop-gain probe

* WIRE ESTIMATES
cw_tail tail vss 10f
cw_n1 n1 vss 5f
cw_itail itail vss 20f
cw_fb fb vss 20f
cw_cmp cmp vss 5f
cw_copy cg vss 5f

.ends idac_tia
