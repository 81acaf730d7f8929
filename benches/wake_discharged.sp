wake_discharged: wake with every CMFB capacitor of both OTAs empty at the start of power-down
.include $ROOT/benches/modulator.sp

vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_s pd 1k

iin inn inp dc 0

* empty CMFB capacitors
* Both plates of the sense and refresh capacitors start at ground, the state that leakage leaves
* after a long power-down, and the forcing during power-down has to recharge them before release.
.ic v(xdut.xint1.cmc)=0 v(xdut.y1p)=0 v(xdut.y1n)=0
+ v(xdut.xint1.xota.crtp)=0 v(xdut.xint1.xota.crbp)=0 v(xdut.xint1.xota.crtn)=0 v(xdut.xint1.xota.crbn)=0
.ic v(xdut.xint2.cmc)=0 v(xdut.y2p)=0 v(xdut.y2n)=0
+ v(xdut.xint2.xota.crtp)=0 v(xdut.xint2.xota.crbp)=0 v(xdut.xint2.xota.crtn)=0 v(xdut.xint2.xota.crbn)=0

.control
set num_threads=1
save v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
tran 7.62939n 29u 0 30n
linearize v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
wrdata wake.dat v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
.endc
.end
