mod_sine: whole modulator, -1 dBFS 4 kHz sine through the sense pair, 32 + 256 samples
.include $ROOT/benches/harness.sp
.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/hacmon.sp

xbench vdda vdig ibias refp refn cmref clk16 pd harness

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current, 30 uA at full scale, -1 dBFS at 4 kHz
iin inn inp dc 0 sin(0 26.738u 4k 0.5u)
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
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
tran 7.62939n 291u
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
wrdata mod_sine.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
rusage totaltime
.endc
.end
