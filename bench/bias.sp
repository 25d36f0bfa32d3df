dda bias and range switch under four tiles, each on diodes of its own
.include spice/dda_bias.spice
.include spice/dda_range.spice

vsupply vdd 0 {vdd}

* range pin through 1 kohm and 2 pF of pad, high first
vlevel level 0 {vdd}
rrange level range 1k
crange range 0 2p

xbias vdd 0 ia1_bias ia2_bias ia3_bias ia4_bias ib1_bias ib2_bias ib3_bias ib4_bias vg vcas
+ start_source ref_top ref_drain dda_bias
xrange range vdd 0 ib1 ib2 ib3 ib4 vbn_b1 vbn_b2 vbn_b3 vbn_b4 dda_range

* tile currents
vsense_a1 ia1_bias ia1 0
vsense_a2 ia2_bias ia2 0
vsense_a3 ia3_bias ia3 0
vsense_a4 ia4_bias ia4 0
vsense_b1 ib1_bias ib1 0
vsense_b2 ib2_bias ib2 0
vsense_b3 ib3_bias ib3 0
vsense_b4 ib4_bias ib4 0

* tile stand-ins: the diodes, filter and tails of dda_cell and the core's vbn_a bypass
.subckt tile ia vbn_a ib vbn_b tail_a tail_b
xdiode_a ia ia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrfilt ia vbn_a 0 sky130_fd_pr__res_high_po w=0.69 l=21.5
xbyp_vbn_a vbn_a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdiode_b ib vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtail_am tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xtail_ac tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xtail_bm tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xtail_bc tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends tile

xtile1 ia1 vbn_a1 ib1 vbn_b1 tail_a1 tail_b1 tile
xtile2 ia2 vbn_a2 ib2 vbn_b2 tail_a2 tail_b2 tile
xtile3 ia3 vbn_a3 ib3 vbn_b3 tail_a3 tail_b3 tile
xtile4 ia4 vbn_a4 ib4 vbn_b4 tail_a4 tail_b4 tile

* tail drains held at 0.25 V
vtail_a1 tail_a1 0 0.25
vtail_a2 tail_a2 0 0.25
vtail_a3 tail_a3 0 0.25
vtail_a4 tail_a4 0 0.25
vtail_b1 tail_b1 0 0.25
vtail_b2 tail_b2 0 0.25
vtail_b3 tail_b3 0 0.25
vtail_b4 tail_b4 0 0.25

* core bypass
xbyp_vcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vg bypass and the input dc blocks behind the gate terminations
xbyp_vg vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
rterm_p vg block_p 50
cblock_p block_p source_p 1n
rsource_p source_p 0 50
rterm_n vg block_n 50
cblock_n block_n source_n 1n
rsource_n source_n 0 50

.control
op

let iref_ua = 1e6*@m.xbias.xref.msky130_fd_pr__nfet_01v8[id]

* start-up share from the source legs of xstart, four copies of xrmatch
let ref_drop = v(ref_top) - v(ref_drain)
let startup_pct = 100*abs(v(start_source))/(4*ref_drop)

let bias_ma = -1e3*i(vsupply)
let vg_v = v(vg)
let vcas_v = v(vcas)
let tail_vds_v = v(xbias.tail_replica)
let main_vds_v = v(xbias.cas_source) - v(xbias.tail_replica)
let main_gm_ms = 1e3*@m.xbias.xmain_rep.msky130_fd_pr__nfet_01v8[gm]
let rep_ma = 1e3*@m.xbias.xdiode_rep.msky130_fd_pr__nfet_01v8[id]
let tail_gm_per_id = @m.xtile1.xtail_am.msky130_fd_pr__nfet_01v8[gm]/@m.xtile1.xtail_am.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref_ua"
echo "rep_ma = $&rep_ma"
echo "bias_ma = $&bias_ma"
echo "vg_v = $&vg_v"
echo "vcas_v = $&vcas_v"
echo "tail_vds_v = $&tail_vds_v"
echo "main_vds_v = $&main_vds_v"
echo "main_gm_ms = $&main_gm_ms"
echo "startup_pct = $&startup_pct"
echo "tail_gm_per_id = $&tail_gm_per_id"

* every tile, high range
let ia_ma = 0
let ib_hi_ma = 0
let tail_a_hi_ma = 0
let tail_b_hi_ma = 0
let tail_a_most = 0
let tail_a_least = 1e3
let tail_b_most = 0
let tail_b_least = 1e3
let tile = 1
repeat 4
  let ia_tile = 1e3*i(vsense_a$&tile)
  let ib_tile = 1e3*i(vsense_b$&tile)
  let vbn_a_tile = v(vbn_a$&tile)
  let vbn_b_tile = v(vbn_b$&tile)
  let tail_a_tile = -1e3*i(vtail_a$&tile)
  let tail_b_tile = -1e3*i(vtail_b$&tile)
  echo "ia{$&tile}_ma = $&ia_tile"
  echo "ib{$&tile}_hi_ma = $&ib_tile"
  echo "vbn_a{$&tile}_v = $&vbn_a_tile"
  echo "vbn_b{$&tile}_hi_v = $&vbn_b_tile"
  echo "tail_a{$&tile}_hi_ma = $&tail_a_tile"
  echo "tail_b{$&tile}_hi_ma = $&tail_b_tile"
  let ia_ma = ia_ma + ia_tile
  let ib_hi_ma = ib_hi_ma + ib_tile
  let tail_a_hi_ma = tail_a_hi_ma + tail_a_tile
  let tail_b_hi_ma = tail_b_hi_ma + tail_b_tile
  if tail_a_tile > tail_a_most
    let tail_a_most = tail_a_tile
  end
  if tail_a_tile < tail_a_least
    let tail_a_least = tail_a_tile
  end
  if tail_b_tile > tail_b_most
    let tail_b_most = tail_b_tile
  end
  if tail_b_tile < tail_b_least
    let tail_b_least = tail_b_tile
  end
  let tile = tile + 1
end
let tail_a_spread_pct = 100*(tail_a_most - tail_a_least)/(tail_a_hi_ma/4)
let tail_b_spread_pct = 100*(tail_b_most - tail_b_least)/(tail_b_hi_ma/4)
let ib_hi_v = v(ib1)
let vbn_b_hi_v = v(vbn_b1)
let vbn_a_v = v(vbn_a1)
echo "ia_ma = $&ia_ma"
echo "ib_hi_ma = $&ib_hi_ma"
echo "ib_hi_v = $&ib_hi_v"
echo "vbn_a_v = $&vbn_a_v"
echo "vbn_b_hi_v = $&vbn_b_hi_v"
echo "tail_a_hi_ma = $&tail_a_hi_ma"
echo "tail_b_hi_ma = $&tail_b_hi_ma"
echo "tail_a_spread_pct = $&tail_a_spread_pct"
echo "tail_b_spread_pct = $&tail_b_spread_pct"

* low range, a new plot, so the high-range sum goes along as a variable
set tail_a_hi_value = "$&tail_a_hi_ma"
alter vlevel dc 0
op
let ib_lo_ma = 1e3*(i(vsense_b1) + i(vsense_b2) + i(vsense_b3) + i(vsense_b4))
let ib_lo_v = v(ib1)
let vbn_b_lo_v = max(max(v(vbn_b1), v(vbn_b2)), max(v(vbn_b3), v(vbn_b4)))
let tail_a_lo_ma = -1e3*(i(vtail_a1) + i(vtail_a2) + i(vtail_a3) + i(vtail_a4))
let tail_b_lo_ma = -1e3*(i(vtail_b1) + i(vtail_b2) + i(vtail_b3) + i(vtail_b4))
let tail_a_range_pct = 100*(tail_a_lo_ma - $tail_a_hi_value)/$tail_a_hi_value
echo "vbn_b_lo_v = $&vbn_b_lo_v"
echo "ib_lo_ma = $&ib_lo_ma"
echo "ib_lo_v = $&ib_lo_v"
echo "tail_a_lo_ma = $&tail_a_lo_ma"
echo "tail_b_lo_ma = $&tail_b_lo_ma"
echo "tail_a_range_pct = $&tail_a_range_pct"
.endc
.end
