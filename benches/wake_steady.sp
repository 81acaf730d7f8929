wake_steady: wake_codes' input on a modulator that runs from the start, codes 20 to 35 after the first VALID
.include $ROOT/benches/modulator.sp

* PD is high only until 50 ns, because its rising edge at t = 0 is the logic's only reset. The kept
* codes begin 16 samples after the 7.00 us that wake read at ss_cold in the CI rehearsal.
vpd pd_s 0 pwl(0 {vddd} 50n {vddd} 52n 0)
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
tran 7.62939n 38.4u 0 30n
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
wrdata wake_steady.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
.endc
.end
