dda bias and range switch under the tails of four cells
.include spice/dda_bias.spice
.include spice/dda_range.spice

vsupply vdd 0 {vdd}

* range pin through 1 kohm and 2 pF of pad, high first
vlevel level 0 {vdd}
rrange level range 1k
crange range 0 2p

xbias vdd 0 vbn_a ib_b_bias vg vcas start_source ref_top ref_drain dda_bias
vsense_b ib_b_bias ib_b 0
xrange range vdd 0 ib_b vbn_b dda_range

* core bypasses
xbyp_vbn_a vbn_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp_vcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vg bypass and the input dc blocks behind the gate terminations
xbyp_vg vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
rterm_p vg block_p 50
cblock_p block_p source_p 1n
rsource_p source_p 0 50
rterm_n vg block_n 50
cblock_n block_n source_n 1n
rsource_n source_n 0 50

* segment a tails of four cells, drains held at 0.25 V
vtail_a tail_a 0 0.25
xtail_am1 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_am2 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_am3 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_am4 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_ac1 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_ac2 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_ac3 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_ac4 tail_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* segment b tails
vtail_b tail_b 0 0.25
xtail_bm1 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_bm2 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_bm3 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_bm4 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=265 l=0.3 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
xtail_bc1 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_bc2 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_bc3 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xtail_bc4 tail_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.3 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

.control
op

let iref_ua = 1e6*@m.xbias.xref.msky130_fd_pr__nfet_01v8[id]

* start-up share from the source legs of xstart, four copies of xrmatch
let ref_drop = v(ref_top) - v(ref_drain)
let startup_pct = 100*abs(v(start_source))/(4*ref_drop)

let ia_ma = 1e3*@m.xbias.xdiode_a.msky130_fd_pr__nfet_01v8[id]
let bias_ma = -1e3*i(vsupply)
let vg_v = v(vg)
let vcas_v = v(vcas)
let tail_vds_v = v(xbias.tail_replica)
let main_vds_v = v(xbias.cas_source) - v(xbias.tail_replica)
let main_gm_ms = 1e3*@m.xbias.xmain_rep.msky130_fd_pr__nfet_01v8[gm]
let vbn_a_v = v(vbn_a)
let ib_b_hi_ma = 1e3*i(vsense_b)
let ib_b_hi_v = v(ib_b)
let vbn_b_hi_v = v(vbn_b)
let tail_a_hi_ma = -1e3*i(vtail_a)
let tail_b_hi_ma = -1e3*i(vtail_b)
let tail_gm_per_id = @m.xtail_am1.msky130_fd_pr__nfet_01v8[gm]/@m.xtail_am1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref_ua"
echo "ia_ma = $&ia_ma"
echo "ib_b_ma = $&ib_b_hi_ma"
echo "bias_ma = $&bias_ma"
echo "vg_v = $&vg_v"
echo "vcas_v = $&vcas_v"
echo "tail_vds_v = $&tail_vds_v"
echo "main_vds_v = $&main_vds_v"
echo "main_gm_ms = $&main_gm_ms"
echo "startup_pct = $&startup_pct"
echo "vbn_a_v = $&vbn_a_v"
echo "vbn_b_hi_v = $&vbn_b_hi_v"
echo "ib_b_hi_ma = $&ib_b_hi_ma"
echo "ib_b_hi_v = $&ib_b_hi_v"
echo "tail_a_hi_ma = $&tail_a_hi_ma"
echo "tail_b_hi_ma = $&tail_b_hi_ma"
echo "tail_gm_per_id = $&tail_gm_per_id"

* low range
alter vlevel dc 0
op
let ib_b_lo_ma = 1e3*i(vsense_b)
let ib_b_lo_v = v(ib_b)
let vbn_b_lo_v = v(vbn_b)
let tail_a_lo_ma = -1e3*i(vtail_a)
let tail_b_lo_ma = -1e3*i(vtail_b)
echo "vbn_b_lo_v = $&vbn_b_lo_v"
echo "ib_b_lo_ma = $&ib_b_lo_ma"
echo "ib_b_lo_v = $&ib_b_lo_v"
echo "tail_a_lo_ma = $&tail_a_lo_ma"
echo "tail_b_lo_ma = $&tail_b_lo_ma"
.endc
.end
