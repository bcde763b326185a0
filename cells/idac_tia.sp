.subckt idac_tia vdd vss vref isum out itail fb

* BIAS MIRROR
* One density for diode, tail, load and clamp reference, about 0.5 uA per square at tt,
* so the tail keeps its V_DSsat near 0.1 V when slow and cold.
xbias itail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 10 uA from the bias block
xtail tail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58     $ 45 uA, 4.5x
xload out itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 ad=104.4 as=104.4 pd=720.58 ps=720.58  $ 18x, about 180 uA, sources full scale
xcref cmp itail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58      $ 17 uA clamp threshold

* INPUT PAIR
* Each device sits in its own n-well tied to the tail.
xinp n1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 150 um^2, 3.8 mV offset at 3 sigma
xinm nd isum tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ V_SG 0.80 V when slow and cold

* LOAD MIRROR
* Moderate inversion keeps both pair drains near 0.58 V when fast and hot, where the tail
* sits at 1.0 V and the pair needs 0.2 V of V_SD.
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 144 um^2, 1.7 mV input offset at 3 sigma
xmo n1 nd vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* SECOND STAGE
xcs out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ V_GS at 180 uA within 20 mV of the mirror

* COMPENSATION
xrz n1 zc vss sky130_fd_pr__res_high_po w=1.41 l=9.65   $ 2.5 kOhm, above 1/gm of the second stage at full scale
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=70 l=70         $ 9.8 pF, 4 MHz crossover

* SUMMING NODE CLAMP
* Half the isum-side pair current is compared with 17 uA. Only the excess flows in the
* diode, and the clamp sources 30 times that into isum, so it is off at every settled code.
xccopy cmp nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ half the isum-side current
xcdiode cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ standard Vth, so no leakage when hot
xclamp isum cmp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 30x the excess

* FEEDBACK
* R_fb is in idac_rpair, from fb to isum.
vloop_out out fb 0   $ loop-gain probe

* WIRE ESTIMATES
cw_tail tail vss 10f
cw_n1 n1 vss 5f
cw_nd nd vss 5f
cw_itail itail vss 20f
cw_fb fb vss 20f
cw_cmp cmp vss 5f

.ends idac_tia
