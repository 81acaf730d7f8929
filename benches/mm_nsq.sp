* summing capacitors and CDAC bits by the charge each draws from the held top plates, for mismatch samples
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

* VCM holds both top plates through the top reset switches
* It has no decoupling capacitor, because its source current is the measurement. The bottom
* plate holds (FFH) and the CINT reset are open or idle, so the top plates alone draw on it.
vvcms vcms 0 {vcm}
rvcm vcms vcm 50

* sums through 1 kOhm, each stepping up by 0.2 V once
vy1p y1ps 0 pwl(0 {vcm} 100n {vcm} 100.2n {vcm+0.2})
ry1p y1ps y1p 1k
vy2p y2ps 0 pwl(0 {vcm} 160n {vcm} 160.2n {vcm+0.2})
ry2p y2ps y2p 1k
vup ups 0 pwl(0 {vcm} 220n {vcm} 220.2n {vcm+0.2})
rup ups up 1k
vy1n y1ns 0 pwl(0 {vcm} 520n {vcm} 520.2n {vcm+0.2})
ry1n y1ns y1n 1k
vy2n y2ns 0 pwl(0 {vcm} 580n {vcm} 580.2n {vcm+0.2})
ry2n y2ns y2n 1k
vun uns 0 pwl(0 {vcm} 640n {vcm} 640.2n {vcm+0.2})
run uns un 1k

* CDAC bits, each side's own, each falling once so that its units step from VREFN to VREFP
* The P side takes the complements and the N side the true bits, so here each line has its own driver.
vbit3b bit3bs 0 pwl(0 0 280n 0 280.2n {vddd})
xbit3b bit3b bit3bs vddd 0 sg13g2_inv_2
vbit2b bit2bs 0 pwl(0 0 340n 0 340.2n {vddd})
xbit2b bit2b bit2bs vddd 0 sg13g2_inv_2
vbit1b bit1bs 0 pwl(0 0 400n 0 400.2n {vddd})
xbit1b bit1b bit1bs vddd 0 sg13g2_inv_2
vbit0b bit0bs 0 pwl(0 0 460n 0 460.2n {vddd})
xbit0b bit0b bit0bs vddd 0 sg13g2_inv_2
vbit3 bit3s 0 pwl(0 0 700n 0 700.2n {vddd})
xbit3 bit3 bit3s vddd 0 sg13g2_inv_2
vbit2 bit2s 0 pwl(0 0 760n 0 760.2n {vddd})
xbit2 bit2 bit2s vddd 0 sg13g2_inv_2
vbit1 bit1s 0 pwl(0 0 820n 0 820.2n {vddd})
xbit1 bit1 bit1s vddd 0 sg13g2_inv_2
vbit0 bit0s 0 pwl(0 0 880n 0 880.2n {vddd})
xbit0 bit0 bit0s vddd 0 sg13g2_inv_2

* static phases, FFS and TOPRST closed, FFH, NSS, NSM and CMPCK open, NSR closed
vtie tie 0 0
xhigh high tie vddd 0 sg13g2_inv_4
xlow low high vddd 0 sg13g2_inv_4

* quantizer, CMP into one logic gate
xdut y1p y1n y2p y2n up un high low low high high low bit3 bit3b bit2 bit2b bit1 bit1b
+ bit0 bit0b low high low high low high high low low high cmp topp topn resp resn
+ vrefp vrefn vcm vdda 0 nsq
xload cmpload cmp vddd 0 sg13g2_inv_1
.ic v(resp)={vcm} v(resn)={vcm}

.control
set num_threads=1
option reltol=1e-4
* benches/mm_nsq.py reads these vectors in this order.
save i(vvcms) v(y1p) v(y2p) v(up) v(xdut.bd3p) v(xdut.bd2p) v(xdut.bd1p) v(xdut.bd0p) v(y1n) v(y2n) v(un) v(xdut.bd3n) v(xdut.bd2n) v(xdut.bd1n) v(xdut.bd0n)
tran 0.1n 940n 0 0.2n
wrdata mm_nsq.txt i(vvcms) v(y1p) v(y2p) v(up) v(xdut.bd3p) v(xdut.bd2p) v(xdut.bd1p) v(xdut.bd0p) v(y1n) v(y2n) v(un) v(xdut.bd3n) v(xdut.bd2n) v(xdut.bd1n) v(xdut.bd0n)
.endc
.end
