mod_dc: whole modulator, +0.3 V differential DC through the sense pair, 32 + 128 samples
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current for +0.3 V
* A copy of the sense pair at this corner carries the current that 0.3 V drives through it, and the
* input current copies it, so the modulator sees half scale at every resistor corner. The 0.3 uA
* feeds the source's own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc 0.3
fin inn inp vsref -1
iload inn inp dc 0.3u

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
tran 7.62939n 163u 0 30n
rusage all > rusage.log
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata mod_dc.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
