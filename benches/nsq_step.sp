* noise-shaping quantizer: fixed sums through one conversion each
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/strongarm.sp
.include cells/nsq.sp

* supplies and references, 50 Ohm and 100 nF off chip
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvrefps vrefps 0 {vrefp}
rvrefp vrefps vrefp 50
cvrefp vrefp 0 100n
vvrefns vrefns 0 {vrefn}
rvrefn vrefns vrefn 50
cvrefn vrefn 0 100n
vvcms vcms 0 {vcm}
rvcm vcms vcm 50
cvcm vcm 0 100n

* sums in full-scale units (0.6 V differential), through 1 kOhm
vy1 y1 0 pwl(0.00n 0.3 610.40n 0.3 610.60n 0 2563.68n 0 2563.88n 0.1 3540.32n 0.1 3540.52n -0.25)
vy2 y2 0 pwl(0.00n 0 610.40n 0 610.60n -0.2 1587.04n -0.2 1587.24n 0 2563.68n 0 2563.88n 0.1 3540.32n 0.1 3540.52n -0.25)
vu u 0 pwl(0.00n 0 1587.04n 0 1587.24n 0.8 2563.68n 0.8 2563.88n -0.2 3540.32n -0.2 3540.52n -0.4)
by1p y1ps 0 v = vcm + 0.3*v(y1)
by1n y1ns 0 v = vcm - 0.3*v(y1)
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k
by2p y2ps 0 v = vcm + 0.3*v(y2)
by2n y2ns 0 v = vcm - 0.3*v(y2)
ry2p y2ps y2p 1k
ry2n y2ns y2n 1k
bup ups 0 v = vcm + 0.3*v(u)
bun uns 0 v = vcm - 0.3*v(u)
rup ups up 1k
run uns un 1k

* phases and SAR bits, codes 11 5 12 9 0
* Each control comes from a source through kit inverters, true and complement.
vffs ffss 0 pwl(0.00n 0 91.56n 0 91.76n {vddd} 152.60n {vddd} 152.80n 0 1068.20n 0 1068.40n {vddd} 1129.24n {vddd} 1129.44n 0 2044.84n 0 2045.04n {vddd} 2105.88n {vddd} 2106.08n 0 3021.48n 0 3021.68n {vddd} 3082.52n {vddd} 3082.72n 0 3998.12n 0 3998.32n {vddd} 4059.16n {vddd} 4059.36n 0)
xffs1 ffsi ffss vddd 0 sg13g2_inv_1
xffs2 ffs ffsi vddd 0 sg13g2_inv_2
xffs3 ffsb ffs vddd 0 sg13g2_inv_2
vffh ffhs 0 pwl(0.00n 0 183.12n 0 183.32n {vddd} 549.36n {vddd} 549.56n 0 1159.76n 0 1159.96n {vddd} 1526.00n {vddd} 1526.20n 0 2136.40n 0 2136.60n {vddd} 2502.64n {vddd} 2502.84n 0 3113.04n 0 3113.24n {vddd} 3479.28n {vddd} 3479.48n 0 4089.68n 0 4089.88n {vddd} 4455.92n {vddd} 4456.12n 0)
xffh1 ffhi ffhs vddd 0 sg13g2_inv_1
xffh2 ffh ffhi vddd 0 sg13g2_inv_2
xffh3 ffhb ffh vddd 0 sg13g2_inv_2
vhalf halfs 0 pwl(0.00n 0 427.28n 0 427.48n {vddd} 579.88n {vddd} 580.08n 0 1403.92n 0 1404.12n {vddd} 1556.52n {vddd} 1556.72n 0 2380.56n 0 2380.76n {vddd} 2533.16n {vddd} 2533.36n 0 3357.20n 0 3357.40n {vddd} 3509.80n {vddd} 3510.00n 0 4333.84n 0 4334.04n {vddd} 4486.44n {vddd} 4486.64n 0)
xhalf1 halfi halfs vddd 0 sg13g2_inv_1
xhalf2 half halfi vddd 0 sg13g2_inv_2
xhalf3 halfb half vddd 0 sg13g2_inv_2
vcmpck cmpcks 0 pwl(0.00n 0 213.64n 0 213.84n {vddd} 244.16n {vddd} 244.36n 0 274.68n 0 274.88n {vddd} 305.20n {vddd} 305.40n 0 335.72n 0 335.92n {vddd} 366.24n {vddd} 366.44n 0 396.76n 0 396.96n {vddd} 427.28n {vddd} 427.48n 0 1190.28n 0 1190.48n {vddd} 1220.80n {vddd} 1221.00n 0 1251.32n 0 1251.52n {vddd} 1281.84n {vddd} 1282.04n 0 1312.36n 0 1312.56n {vddd} 1342.88n {vddd} 1343.08n 0 1373.40n 0 1373.60n {vddd} 1403.92n {vddd} 1404.12n 0 2166.92n 0 2167.12n {vddd} 2197.44n {vddd} 2197.64n 0 2227.96n 0 2228.16n {vddd} 2258.48n {vddd} 2258.68n 0 2289.00n 0 2289.20n {vddd} 2319.52n {vddd} 2319.72n 0 2350.04n 0 2350.24n {vddd} 2380.56n {vddd} 2380.76n 0 3143.56n 0 3143.76n {vddd} 3174.08n {vddd} 3174.28n 0 3204.60n 0 3204.80n {vddd} 3235.12n {vddd} 3235.32n 0 3265.64n 0 3265.84n {vddd} 3296.16n {vddd} 3296.36n 0 3326.68n 0 3326.88n {vddd} 3357.20n {vddd} 3357.40n 0 4120.20n 0 4120.40n {vddd} 4150.72n {vddd} 4150.92n 0 4181.24n 0 4181.44n {vddd} 4211.76n {vddd} 4211.96n 0 4242.28n 0 4242.48n {vddd} 4272.80n {vddd} 4273.00n 0 4303.32n 0 4303.52n {vddd} 4333.84n {vddd} 4334.04n 0)
xcmpck1 cmpcki cmpcks vddd 0 sg13g2_inv_1
xcmpck2 cmpck cmpcki vddd 0 sg13g2_inv_2
xcmpck3 cmpckb cmpck vddd 0 sg13g2_inv_2
vnss nsss 0 pwl(0.00n 0 457.80n 0 458.00n {vddd} 488.32n {vddd} 488.52n 0 1434.44n 0 1434.64n {vddd} 1464.96n {vddd} 1465.16n 0 2411.08n 0 2411.28n {vddd} 2441.60n {vddd} 2441.80n 0 3387.72n 0 3387.92n {vddd} 3418.24n {vddd} 3418.44n 0 4364.36n 0 4364.56n {vddd} 4394.88n {vddd} 4395.08n 0)
xnss1 nssi nsss vddd 0 sg13g2_inv_1
xnss2 nss nssi vddd 0 sg13g2_inv_2
xnss3 nssb nss vddd 0 sg13g2_inv_2
vnsm nsms 0 pwl(0.00n 0 518.84n 0 519.04n {vddd} 549.36n {vddd} 549.56n 0 1495.48n 0 1495.68n {vddd} 1526.00n {vddd} 1526.20n 0 2472.12n 0 2472.32n {vddd} 2502.64n {vddd} 2502.84n 0 3448.76n 0 3448.96n {vddd} 3479.28n {vddd} 3479.48n 0 4425.40n 0 4425.60n {vddd} 4455.92n {vddd} 4456.12n 0)
xnsm1 nsmi nsms vddd 0 sg13g2_inv_1
xnsm2 nsm nsmi vddd 0 sg13g2_inv_2
xnsm3 nsmb nsm vddd 0 sg13g2_inv_2
vtoprst toprsts 0 pwl(0.00n {vddd} 122.08n {vddd} 122.28n 0 579.88n 0 580.08n {vddd} 1098.72n {vddd} 1098.92n 0 1556.52n 0 1556.72n {vddd} 2075.36n {vddd} 2075.56n 0 2533.16n 0 2533.36n {vddd} 3052.00n {vddd} 3052.20n 0 3509.80n 0 3510.00n {vddd} 4028.64n {vddd} 4028.84n 0 4486.44n 0 4486.64n {vddd})
xtoprst1 toprsti toprsts vddd 0 sg13g2_inv_1
xtoprst2 toprst toprsti vddd 0 sg13g2_inv_2
xtoprst3 toprstb toprst vddd 0 sg13g2_inv_2
vnsr nsrs 0 pwl(0.00n {vddd} 61.04n {vddd} 61.24n 0 579.88n 0 580.08n {vddd} 1037.68n {vddd} 1037.88n 0 1556.52n 0 1556.72n {vddd} 2014.32n {vddd} 2014.52n 0 2533.16n 0 2533.36n {vddd} 2990.96n {vddd} 2991.16n 0 3509.80n 0 3510.00n {vddd} 3967.60n {vddd} 3967.80n 0 4486.44n 0 4486.64n {vddd})
xnsr1 nsri nsrs vddd 0 sg13g2_inv_1
xnsr2 nsr nsri vddd 0 sg13g2_inv_2
xnsr3 nsrb nsr vddd 0 sg13g2_inv_2
vbit0 bit0s 0 pwl(0.00n 0 366.24n 0 366.44n {vddd} 579.88n {vddd} 580.08n 0 1342.88n 0 1343.08n {vddd} 1556.52n {vddd} 1556.72n 0 2319.52n 0 2319.72n {vddd} 2380.56n {vddd} 2380.76n 0 3296.16n 0 3296.36n {vddd} 3509.80n {vddd} 3510.00n 0 4272.80n 0 4273.00n {vddd} 4333.84n {vddd} 4334.04n 0)
xbit01 bit0i bit0s vddd 0 sg13g2_inv_1
xbit02 bit0 bit0i vddd 0 sg13g2_inv_2
xbit03 bit0b bit0 vddd 0 sg13g2_inv_2
vbit1 bit1s 0 pwl(0.00n 0 305.20n 0 305.40n {vddd} 579.88n {vddd} 580.08n 0 1281.84n 0 1282.04n {vddd} 1342.88n {vddd} 1343.08n 0 2258.48n 0 2258.68n {vddd} 2319.52n {vddd} 2319.72n 0 3235.12n 0 3235.32n {vddd} 3296.16n {vddd} 3296.36n 0 4211.76n 0 4211.96n {vddd} 4272.80n {vddd} 4273.00n 0)
xbit11 bit1i bit1s vddd 0 sg13g2_inv_1
xbit12 bit1 bit1i vddd 0 sg13g2_inv_2
xbit13 bit1b bit1 vddd 0 sg13g2_inv_2
vbit2 bit2s 0 pwl(0.00n 0 244.16n 0 244.36n {vddd} 305.20n {vddd} 305.40n 0 1220.80n 0 1221.00n {vddd} 1556.52n {vddd} 1556.72n 0 2197.44n 0 2197.64n {vddd} 2533.16n {vddd} 2533.36n 0 3174.08n 0 3174.28n {vddd} 3235.12n {vddd} 3235.32n 0 4150.72n 0 4150.92n {vddd} 4211.76n {vddd} 4211.96n 0)
xbit21 bit2i bit2s vddd 0 sg13g2_inv_1
xbit22 bit2 bit2i vddd 0 sg13g2_inv_2
xbit23 bit2b bit2 vddd 0 sg13g2_inv_2
vbit3 bit3s 0 pwl(0.00n {vddd} 1220.80n {vddd} 1221.00n 0 1556.52n 0 1556.72n {vddd} 4150.72n {vddd} 4150.92n 0 4486.44n 0 4486.64n {vddd})
xbit31 bit3i bit3s vddd 0 sg13g2_inv_1
xbit32 bit3 bit3i vddd 0 sg13g2_inv_2
xbit33 bit3b bit3 vddd 0 sg13g2_inv_2

* quantizer, CMP into one logic gate
xdut y1p y1n y2p y2n up un ffs ffsb ffh ffhb toprst toprstb bit3 bit3b bit2 bit2b bit1 bit1b
+ bit0 bit0b half halfb nss nssb nsm nsmb nsr nsrb cmpck cmpckb cmp topp topn resp resn
+ vrefp vrefn vcm vdda 0 nsq
xload cmpload cmp vddd 0 sg13g2_inv_1
.ic v(resp)={vcm} v(resn)={vcm}

.control
set num_threads=1
option method=gear reltol=1e-4
* benches/nsq_step.py reads these vectors in this order.
save v(ffs) v(cmpck) v(nss) v(nsm) v(bit3) v(bit2) v(bit1) v(bit0) v(half) v(cmp) v(topp) v(topn) v(xdut.intp) v(xdut.intn) v(resp) v(resn) v(y1p) v(y1n) v(y2p) v(y2n) v(up) v(un) v(vrefp) v(vrefn)
tran 1n 4944.24n
wrdata nsq_step.txt v(ffs) v(cmpck) v(nss) v(nsm) v(bit3) v(bit2) v(bit1) v(bit0) v(half) v(cmp) v(topp) v(topn) v(xdut.intp) v(xdut.intn) v(resp) v(resn) v(y1p) v(y1n) v(y2p) v(y2n) v(up) v(un) v(vrefp) v(vrefn)
.endc
.end
