opal-drift Gummel bench of npn13G2, npn13G2l and npn13G2v at VCB = 0

* one device of each, its collector held at the base's voltage through an ammeter
vbe base 0 0.7

vbase_npn13g2 base b_npn13g2 0
vcollector_npn13g2 base c_npn13g2 0
xnpn13g2 c_npn13g2 b_npn13g2 0 0 npn13G2 Nx=1

vbase_npn13g2l base b_npn13g2l 0
vcollector_npn13g2l base c_npn13g2l 0
xnpn13g2l c_npn13g2l b_npn13g2l 0 0 npn13G2l Nx=1 le=1u

vbase_npn13g2v base b_npn13g2v 0
vcollector_npn13g2v base c_npn13g2v 0
xnpn13g2v c_npn13g2v b_npn13g2v 0 0 npn13G2v Nx=1 le=1u

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale
dc vbe 0.3 1.0 0.01
let vbe = v(base)
let ic_npn13g2 = i(vcollector_npn13g2)
let ib_npn13g2 = i(vbase_npn13g2)
let ic_npn13g2l = i(vcollector_npn13g2l)
let ib_npn13g2l = i(vbase_npn13g2l)
let ic_npn13g2v = i(vcollector_npn13g2v)
let ib_npn13g2v = i(vbase_npn13g2v)
wrdata gummel.data vbe ic_npn13g2 ib_npn13g2 ic_npn13g2l ib_npn13g2l ic_npn13g2v ib_npn13g2v
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
