opal-drift fT and fmax bench of four npn13G2, npn13G2l and npn13G2v at VCE = 1.2 V

* Every device is placed twice, once driven at the base with its collector AC-grounded and once
* driven at the collector with its base AC-grounded, so one AC run gives all four Y parameters.
vbe base 0 0.9
vce collector 0 1.2

vin_base_npn13g2 b1_npn13g2 base dc 0 ac 1
vin_collector_npn13g2 c1_npn13g2 collector dc 0 ac 0
xin_npn13g2 c1_npn13g2 b1_npn13g2 0 0 npn13G2 Nx=4
vout_base_npn13g2 b2_npn13g2 base dc 0 ac 0
vout_collector_npn13g2 c2_npn13g2 collector dc 0 ac 1
xout_npn13g2 c2_npn13g2 b2_npn13g2 0 0 npn13G2 Nx=4

vin_base_npn13g2l b1_npn13g2l base dc 0 ac 1
vin_collector_npn13g2l c1_npn13g2l collector dc 0 ac 0
xin_npn13g2l c1_npn13g2l b1_npn13g2l 0 0 npn13G2l Nx=4 le=1u
vout_base_npn13g2l b2_npn13g2l base dc 0 ac 0
vout_collector_npn13g2l c2_npn13g2l collector dc 0 ac 1
xout_npn13g2l c2_npn13g2l b2_npn13g2l 0 0 npn13G2l Nx=4 le=1u

vin_base_npn13g2v b1_npn13g2v base dc 0 ac 1
vin_collector_npn13g2v c1_npn13g2v collector dc 0 ac 0
xin_npn13g2v c1_npn13g2v b1_npn13g2v 0 0 npn13G2v Nx=4 le=1u
vout_base_npn13g2v b2_npn13g2v base dc 0 ac 0
vout_collector_npn13g2v c2_npn13g2v collector dc 0 ac 1
xout_npn13g2v c2_npn13g2v b2_npn13g2v 0 0 npn13G2v Nx=4 le=1u

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* VBE from 0.6 to 1.098 V in 2 mV steps, one operating point and one AC run at 40 GHz each
foreach tenth 0.6 0.7 0.8 0.9 1.0
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
    let point = $tenth + $step * 0.002
    alter vbe dc = $&point
    op
    let vbe = v(base)
    let ic_npn13g2 = -i(vin_collector_npn13g2)
    let ic_npn13g2l = -i(vin_collector_npn13g2l)
    let ic_npn13g2v = -i(vin_collector_npn13g2v)
    wrdata rf_dc.data vbe ic_npn13g2 ic_npn13g2l ic_npn13g2v

    ac lin 1 40e9 40e9
    let vbe = $tenth + $step * 0.002
    let y11_npn13g2 = -i(vin_base_npn13g2)
    let y21_npn13g2 = -i(vin_collector_npn13g2)
    let y12_npn13g2 = -i(vout_base_npn13g2)
    let y22_npn13g2 = -i(vout_collector_npn13g2)
    let y11_npn13g2l = -i(vin_base_npn13g2l)
    let y21_npn13g2l = -i(vin_collector_npn13g2l)
    let y12_npn13g2l = -i(vout_base_npn13g2l)
    let y22_npn13g2l = -i(vout_collector_npn13g2l)
    let y11_npn13g2v = -i(vin_base_npn13g2v)
    let y21_npn13g2v = -i(vin_collector_npn13g2v)
    let y12_npn13g2v = -i(vout_base_npn13g2v)
    let y22_npn13g2v = -i(vout_collector_npn13g2v)
    wrdata rf.data vbe y11_npn13g2 y21_npn13g2 y12_npn13g2 y22_npn13g2 y11_npn13g2l y21_npn13g2l y12_npn13g2l y22_npn13g2l y11_npn13g2v y21_npn13g2v y12_npn13g2v y22_npn13g2v

    * the first point starts both files, every later one is appended; the plots of a point are
    * destroyed, because ngspice slows down as they pile up
    set appendwrite
    destroy all
  end
end

rusage accept traniter
echo "opal deck end"
quit
.endc
.end
