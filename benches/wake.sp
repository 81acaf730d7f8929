wake: whole modulator from the power-down operating point, PD released at 2 us, 27 us after release
.include $ROOT/benches/modulator.sp

* The record ends 16 samples after the 10 us limit, the samples the settled value is taken from.
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_s pd 1k

iin inn inp dc 0

.control
set num_threads=1
save v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
tran 7.62939n 29u 0 30n
linearize v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
wrdata wake.dat v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
.endc
.end
