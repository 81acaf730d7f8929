* whole modulator in its test harness, shared by the modulator testbenches
.include $ROOT/benches/harness.sp
.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/hacmon.sp

* simulator settings
* Trap, because gear stopped on 'timestep too small' in the first microseconds at ss_hot and ss_cold
* whatever its truncation tolerance, where trap ran through. rshunt gives the floating top plates and
* summing nodes a DC path for the operating point; at 1e10 it leaks 60 pA a node, about what the
* junctions leak at 100 C. xtrtol keeps the digital bridges from forcing trtol to 1. chgtol stays at
* ngspice's default of 1e-14: at 1e-13 the step control ignored the charge of the comparator's latch
* nodes, the latch regenerated across 2 to 4 ns steps and the records stopped on 'timestep too small'.
.options method=trap reltol=1e-3 rshunt=1e10 xtrtol=7 chgtol=1e-14 itl4=50

xbench vdda vdig ibias refp refn cmref clk16 pd harness
xdut inp inn clk16 pd ibias code3 code2 code1 code0 valid ovl refp refn cmref vdda vdig 0 hacmon

* replica current source impedance
rsrc inp inn 1meg
csrc inp inn 0.5p

* power-up state of the comparator's SR latch
* Its two stable states are symmetric, so the operating point lands on the metastable one and
* stays there while CMPCK is held low; a real latch powers up in one of its states.
.ic v(xdut.cmp)=0

* output pin loads
cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cloadv valid 0 20f
cloado ovl 0 20f
