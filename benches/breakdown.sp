opal-drift breakdown bench of npn13G2, npn13G2l and npn13G2v

* BVCEO: base open, collector current forced
iceo_npn13g2 0 ceo_f_npn13g2 dc 0
vceo_npn13g2 ceo_f_npn13g2 ceo_c_npn13g2 0
xceo_npn13g2 ceo_c_npn13g2 ceo_b_npn13g2 0 0 npn13G2 Nx=1
iceo_npn13g2l 0 ceo_f_npn13g2l dc 0
vceo_npn13g2l ceo_f_npn13g2l ceo_c_npn13g2l 0
xceo_npn13g2l ceo_c_npn13g2l ceo_b_npn13g2l 0 0 npn13G2l Nx=1 le=1u
iceo_npn13g2v 0 ceo_f_npn13g2v dc 0
vceo_npn13g2v ceo_f_npn13g2v ceo_c_npn13g2v 0
xceo_npn13g2v ceo_c_npn13g2v ceo_b_npn13g2v 0 0 npn13G2v Nx=1 le=1u

* BVCBO: base grounded, collector swept, emitter open but for 1 Tohm, which the matrix needs
vcbo cbo_collector 0 0
vcbo_npn13g2 cbo_collector cbo_c_npn13g2 0
xcbo_npn13g2 cbo_c_npn13g2 0 cbo_e_npn13g2 0 npn13G2 Nx=1
rcbo_npn13g2 cbo_e_npn13g2 0 1e12
vcbo_npn13g2l cbo_collector cbo_c_npn13g2l 0
xcbo_npn13g2l cbo_c_npn13g2l 0 cbo_e_npn13g2l 0 npn13G2l Nx=1 le=1u
rcbo_npn13g2l cbo_e_npn13g2l 0 1e12
vcbo_npn13g2v cbo_collector cbo_c_npn13g2v 0
xcbo_npn13g2v cbo_c_npn13g2v 0 cbo_e_npn13g2v 0 npn13G2v Nx=1 le=1u
rcbo_npn13g2v cbo_e_npn13g2v 0 1e12

* BVEBO: base grounded, emitter swept, collector open but for 1 Tohm
vebo ebo_emitter 0 0
vebo_npn13g2 ebo_emitter ebo_e_npn13g2 0
xebo_npn13g2 ebo_c_npn13g2 0 ebo_e_npn13g2 0 npn13G2 Nx=1
rebo_npn13g2 ebo_c_npn13g2 0 1e12
vebo_npn13g2l ebo_emitter ebo_e_npn13g2l 0
xebo_npn13g2l ebo_c_npn13g2l 0 ebo_e_npn13g2l 0 npn13G2l Nx=1 le=1u
rebo_npn13g2l ebo_c_npn13g2l 0 1e12
vebo_npn13g2v ebo_emitter ebo_e_npn13g2v 0
xebo_npn13g2v ebo_c_npn13g2v 0 ebo_e_npn13g2v 0 npn13G2v Nx=1 le=1u
rebo_npn13g2v ebo_c_npn13g2v 0 1e12

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* JC of 0.27 to 0.78 mA/um2 in steps of 0.03 over emitter areas of 0.063, 0.07 and 0.12 um2, which puts
* 16 points on the 0.3 to 0.75 mA/um2 of the BVCEO line and one past each end. The forced current also keeps
* clear of the base-open self-heating runaway that a swept VCE meets near 3 V.
dc iceo_npn13g2 17.01u 49.14u 1.89u
let ic = i(vceo_npn13g2)
let vce = v(ceo_c_npn13g2)
wrdata bvceo_npn13g2.data ic vce
dc iceo_npn13g2l 18.9u 54.6u 2.1u
let ic = i(vceo_npn13g2l)
let vce = v(ceo_c_npn13g2l)
wrdata bvceo_npn13g2l.data ic vce
dc iceo_npn13g2v 32.4u 93.6u 3.6u
let ic = i(vceo_npn13g2v)
let vce = v(ceo_c_npn13g2v)
wrdata bvceo_npn13g2v.data ic vce

dc vcbo 0.1 10 0.1
let vcb = v(cbo_collector)
let ic_npn13g2 = i(vcbo_npn13g2)
let ic_npn13g2l = i(vcbo_npn13g2l)
let ic_npn13g2v = i(vcbo_npn13g2v)
wrdata bvcbo.data vcb ic_npn13g2 ic_npn13g2l ic_npn13g2v

dc vebo 0.1 5 0.1
let veb = v(ebo_emitter)
let ie_npn13g2 = i(vebo_npn13g2)
let ie_npn13g2l = i(vebo_npn13g2l)
let ie_npn13g2v = i(vebo_npn13g2v)
wrdata bvebo.data veb ie_npn13g2 ie_npn13g2l ie_npn13g2v

rusage accept traniter
echo "opal deck end"
quit
.endc
.end
