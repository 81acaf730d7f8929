* feedback DAC units by the charge each draws from its top plate, for mismatch samples
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/dac15.sp

* supplies and references, 50 Ohm and 100 nF off chip
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvrefps vrefps 0 {vrefp}
rvrefp vrefps vrefp 50
cvrefp vrefp 0 100n
vvrefns vrefns 0 {vrefn}
rvrefn vrefns vrefn 50
cvrefn vrefn 0 100n

* top plates held on the common mode, each side through its own source
* The current of vtopp and vtopn is the measurement, so nothing else may load these sources.
vtopp topps 0 {vcm}
rtopp topps topp 100 ; settles the 2 pF side in 0.2 ns
vtopn topns 0 {vcm}
rtopn topns topn 100

* unit selects, one a unit for both sides
* A select low puts its unit on VREFP and high on VREFN, so each unit steps up once, 40 ns apart.
vsel1 sels1 0 pwl(0 0 60n 0 60.2n {vddd})
xsel1 sel1 sels1 vddd 0 sg13g2_inv_1
vsel2 sels2 0 pwl(0 0 100n 0 100.2n {vddd})
xsel2 sel2 sels2 vddd 0 sg13g2_inv_1
vsel3 sels3 0 pwl(0 0 140n 0 140.2n {vddd})
xsel3 sel3 sels3 vddd 0 sg13g2_inv_1
vsel4 sels4 0 pwl(0 0 180n 0 180.2n {vddd})
xsel4 sel4 sels4 vddd 0 sg13g2_inv_1
vsel5 sels5 0 pwl(0 0 220n 0 220.2n {vddd})
xsel5 sel5 sels5 vddd 0 sg13g2_inv_1
vsel6 sels6 0 pwl(0 0 260n 0 260.2n {vddd})
xsel6 sel6 sels6 vddd 0 sg13g2_inv_1
vsel7 sels7 0 pwl(0 0 300n 0 300.2n {vddd})
xsel7 sel7 sels7 vddd 0 sg13g2_inv_1
vsel8 sels8 0 pwl(0 0 340n 0 340.2n {vddd})
xsel8 sel8 sels8 vddd 0 sg13g2_inv_1
vsel9 sels9 0 pwl(0 0 380n 0 380.2n {vddd})
xsel9 sel9 sels9 vddd 0 sg13g2_inv_1
vsel10 sels10 0 pwl(0 0 420n 0 420.2n {vddd})
xsel10 sel10 sels10 vddd 0 sg13g2_inv_1
vsel11 sels11 0 pwl(0 0 460n 0 460.2n {vddd})
xsel11 sel11 sels11 vddd 0 sg13g2_inv_1
vsel12 sels12 0 pwl(0 0 500n 0 500.2n {vddd})
xsel12 sel12 sels12 vddd 0 sg13g2_inv_1
vsel13 sels13 0 pwl(0 0 540n 0 540.2n {vddd})
xsel13 sel13 sels13 vddd 0 sg13g2_inv_1
vsel14 sels14 0 pwl(0 0 580n 0 580.2n {vddd})
xsel14 sel14 sels14 vddd 0 sg13g2_inv_1
vsel15 sels15 0 pwl(0 0 620n 0 620.2n {vddd})
xsel15 sel15 sels15 vddd 0 sg13g2_inv_1

* both sides of the DAC
xdacp topp up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrefp vrefn vdda 0 dac15
xdacn topn un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vrefp vrefn vdda 0 dac15

.control
set num_threads=1
option reltol=1e-4
* benches/mm_dac.py reads these vectors in this order.
save i(vtopp) i(vtopn) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15) v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7) v(un8) v(un9) v(un10) v(un11) v(un12) v(un13) v(un14) v(un15)
tran 0.1n 680n 0 0.2n
wrdata mm_dac.txt i(vtopp) i(vtopn) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15) v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7) v(un8) v(un9) v(un10) v(un11) v(un12) v(un13) v(un14) v(un15)
.endc
.end
