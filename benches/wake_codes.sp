wake_codes: +0.3 V DC through the sense pair, PD released at 2 us, 16 codes after the first VALID
.include $ROOT/benches/modulator.sp

vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_s pd 1k

* replica current for +0.3 V, as in mod_dc
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc 0.3
fin inn inp vsref -1
iload inn inp dc 0.3u

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
tran 7.62939n 20.8u 1.9u 30n
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
wrdata wake_codes.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
.endc
.end
