mod_sine: whole modulator, -1.00 dBFS 4 kHz sine through the sense pair, 32 + 256 samples
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current for 0.53476 V peak, -1.00 dBFS of 0.6 V
* A copy of the sense pair at this corner carries the current that the sine drives through it, and
* the input current copies it, so the amplitude at the modulator input holds at every resistor
* corner. The last source feeds the source's own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc 0 sin(0 0.534757 4k)
fin inn inp vsref -1
iload inn inp dc 0 sin(0 0.534757u 4k)

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
tran 7.62939n 291u 0 30n
rusage all > rusage.log
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
wrdata mod_sine.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
.endc
.end
