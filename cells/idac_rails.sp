.subckt idac_rails rail0 rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 rail9 rail10 rail11 rail12 rail13 rail14 rail15 vsub vblocks vdrivers vtia vss

* ROW RUNS
* Each row pin sits at the drawn array's right-hand edge. From there a met2 run, 3 um wide,
* goes 20 um out and then 15 um a row to the star beside the array's middle. These runs are
* estimates, because only the array is drawn.
rrow0 rail0 vss sky130_fd_pr__res_generic_m2 w=3 l=132.5
rrow1 rail1 vss sky130_fd_pr__res_generic_m2 w=3 l=117.5
rrow2 rail2 vss sky130_fd_pr__res_generic_m2 w=3 l=102.5
rrow3 rail3 vss sky130_fd_pr__res_generic_m2 w=3 l=87.5
rrow4 rail4 vss sky130_fd_pr__res_generic_m2 w=3 l=72.5
rrow5 rail5 vss sky130_fd_pr__res_generic_m2 w=3 l=57.5
rrow6 rail6 vss sky130_fd_pr__res_generic_m2 w=3 l=42.5
rrow7 rail7 vss sky130_fd_pr__res_generic_m2 w=3 l=27.5
rrow8 rail8 vss sky130_fd_pr__res_generic_m2 w=3 l=27.5
rrow9 rail9 vss sky130_fd_pr__res_generic_m2 w=3 l=42.5
rrow10 rail10 vss sky130_fd_pr__res_generic_m2 w=3 l=57.5
rrow11 rail11 vss sky130_fd_pr__res_generic_m2 w=3 l=72.5
rrow12 rail12 vss sky130_fd_pr__res_generic_m2 w=3 l=87.5
rrow13 rail13 vss sky130_fd_pr__res_generic_m2 w=3 l=102.5
rrow14 rail14 vss sky130_fd_pr__res_generic_m2 w=3 l=117.5
rrow15 rail15 vss sky130_fd_pr__res_generic_m2 w=3 l=132.5

* OTHER BRANCHES
rsub vsub vss sky130_fd_pr__res_generic_m2 w=3 l=100
rblocks vblocks vss sky130_fd_pr__res_generic_m3 w=5 l=200
* The output amplifier and the dump current's copy return on a run of their own, so the
* code-dependent part of their current does not move the ground of R_ref, the bias and the
* converter.
rtia vtia vss sky130_fd_pr__res_generic_m3 w=5 l=200
rdrivers vdrivers vss sky130_fd_pr__res_generic_m3 w=5 l=150
.ends idac_rails
