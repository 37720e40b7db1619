opal-drift Early voltage bench of npn13G2, npn13G2l and npn13G2v

* bias copies at VBE = 0.7 V and VCB = 0, which give the base current
vbe base 0 0.7

vbias_npn13g2 base bb_npn13g2 0
vbias_collector_npn13g2 base bc_npn13g2 0
xbias_npn13g2 bc_npn13g2 bb_npn13g2 0 0 npn13G2 Nx=1

vbias_npn13g2l base bb_npn13g2l 0
vbias_collector_npn13g2l base bc_npn13g2l 0
xbias_npn13g2l bc_npn13g2l bb_npn13g2l 0 0 npn13G2l Nx=1 le=1u

vbias_npn13g2v base bb_npn13g2v 0
vbias_collector_npn13g2v base bc_npn13g2v 0
xbias_npn13g2v bc_npn13g2v bb_npn13g2v 0 0 npn13G2v Nx=1 le=1u

* output copies, their base fed that current while VCE is swept
vce collector 0 0.9

ibase_npn13g2 0 ob_npn13g2 dc 0
vcollector_npn13g2 collector oc_npn13g2 0
xout_npn13g2 oc_npn13g2 ob_npn13g2 0 0 npn13G2 Nx=1

ibase_npn13g2l 0 ob_npn13g2l dc 0
vcollector_npn13g2l collector oc_npn13g2l 0
xout_npn13g2l oc_npn13g2l ob_npn13g2l 0 0 npn13G2l Nx=1 le=1u

ibase_npn13g2v 0 ob_npn13g2v dc 0
vcollector_npn13g2v collector oc_npn13g2v 0
xout_npn13g2v oc_npn13g2v ob_npn13g2v 0 0 npn13G2v Nx=1 le=1u

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale
op
let held_npn13g2 = i(vbias_npn13g2)
let held_npn13g2l = i(vbias_npn13g2l)
let held_npn13g2v = i(vbias_npn13g2v)
alter ibase_npn13g2 dc = $&held_npn13g2
alter ibase_npn13g2l dc = $&held_npn13g2l
alter ibase_npn13g2v dc = $&held_npn13g2v

* the sweep runs past the window of the fit on both sides
dc vce 0.6 1.2 0.01
let vce = v(collector)
let ic_npn13g2 = i(vcollector_npn13g2)
let ic_npn13g2l = i(vcollector_npn13g2l)
let ic_npn13g2v = i(vcollector_npn13g2v)
wrdata early.data vce ic_npn13g2 ic_npn13g2l ic_npn13g2v
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
