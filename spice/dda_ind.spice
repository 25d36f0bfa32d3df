* spiral inductor of the artificial lines
* the kit's fixed spirals (sky130_fd_pr__ind_03_90, _05_125, _05_220) don't come in the values the
* lines need, so this follows their model: series loss for Q = 10 at 2 GHz, and about 50 fF to
* substrate through about 20 ohm at each end, as sky130_fd_pr__ind_03_90 shows (53.8 fF, 21.6 ohm)
.subckt dda_ind a b vss l=1.1n
.param rloss = {2*3.14159265*2e9*l/10}
lcoil a mid {l}
rloss mid b {rloss}

* substrate at each end
csub_a a sub_a 50f
rsub_a sub_a vss 20
csub_b b sub_b 50f
rsub_b sub_b vss 20
.ends dda_ind
