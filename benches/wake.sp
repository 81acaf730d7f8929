wake: whole modulator from the power-down operating point, PD released at 5 us, 40 us after release
.include $ROOT/benches/harness.sp
.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/hacmon.sp

* whole-modulator settings
* rshunt gives the floating top plates and summing nodes a DC path for the operating point, and
* xtrtol keeps the digital bridges from forcing trtol to 1; both cut the time per sample. Gear stopped on
* 'timestep too small' during comparator regeneration at ss_hot and ff_hot, and trap did not.
* rshunt at 1e10 leaks 60 pA a node, about what the junctions leak at 100 C.
.options method=trap reltol=1e-3 rshunt=1e10 xtrtol=7 chgtol=1e-13 itl4=50

xbench vdda vdig ibias refp refn cmref clk16 pd harness

vpd pd_s 0 pwl(0 {vddd} 5u {vddd} 5.002u 0)
rpd pd_s pd 1k

iin inn inp dc 0
rsrc inp inn 1meg
csrc inp inn 0.5p

xdut inp inn clk16 pd ibias code3 code2 code1 code0 valid refp refn cmref vdda vdig 0 hacmon

* power-up state of the comparator's SR latch
* Its two stable states are symmetric, so the operating point lands on the metastable one and
* stays there while CMPCK is held low; a real latch powers up in one of its states.
.ic v(xdut.cmp)=0

cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cloadv valid 0 20f

.control
set num_threads=1
save v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
tran 7.62939n 45u 0 30n
linearize v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
wrdata wake.dat v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint1.xota.tail) v(vdda)
.endc
.end
