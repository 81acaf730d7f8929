agree: whole modulator, DC of input_v differential through the sense pair, 32 + 128 samples
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current for input_v, as in mod_dc
* benches/agree.py sets input_v for each record. The current of input_v over 1 MOhm feeds the source's
* own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc {input_v}
fin inn inp vsref -1
iload inn inp dc {input_v * 1e-6}

* The record stops 120 ns after the sampling instant that follows the 161st VALID (160.28 us), which
* the window term needs.
.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n)
tran 7.62939n 160.4u 0 30n
rusage all > rusage.log
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n)
wrdata agree.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n)
.endc
.end
