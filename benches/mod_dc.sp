mod_dc: whole modulator, +0.3 V differential DC through the sense pair, 32 + 128 samples
.include $ROOT/benches/harness.sp
.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/hacmon.sp

xbench vdda vdig ibias refp refn cmref clk16 pd harness

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current, 15 uA for +0.3 V across the two 10 kOhm halves
iin inn inp dc 15u
rsrc inp inn 1meg
csrc inp inn 0.5p

xdut inp inn clk16 pd ibias code3 code2 code1 code0 valid refp refn cmref vdda vdig 0 hacmon

* output pin loads
cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cloadv valid 0 20f

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
tran 7.62939n 163u
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata mod_dc.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
rusage totaltime
.endc
.end
