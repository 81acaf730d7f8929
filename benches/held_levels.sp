held_levels: held input of the DAC units at nine levels from -FS to +FS, one a sample after a settling sample at 0
.include $ROOT/benches/held_harness.sp

* input levels, from 0 to -FS in the first DAC phase, then one a sample
* The operating point at -FS stopped on 'timestep too small' in the bootstrap at ss_cold, so the bench
* starts at 0.
vlevel level 0 pwl(0 0 {12*tk} 0 {12*tk+1n} -1 {28*tk} -1 {28*tk+1n} -0.75 {44*tk} -0.75 {44*tk+1n} -0.5
+ {60*tk} -0.5 {60*tk+1n} -0.25 {76*tk} -0.25 {76*tk+1n} 0 {92*tk} 0 {92*tk+1n} 0.25 {108*tk} 0.25 {108*tk+1n}
+ 0.5 {124*tk} 0.5 {124*tk+1n} 0.75 {140*tk} 0.75 {140*tk+1n} 1)

* unit selects in four groups of 1, 2, 4 and 8 units
* In the DAC phase k units go to A and the rest to B, k from 1 at -FS to 14 at +FS, so that
* both sides' bottom plates move by 15 to 75 mV under the floating top plates and the top
* plates stay above ground.
va1 a1_s 0 pwl(0 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0 {40.5*tk} 0 {40.5*tk+er} {vddd}
+ {48*tk} {vddd} {48*tk+er} 0 {104.5*tk} 0 {104.5*tk+er} {vddd} {112*tk} {vddd} {112*tk+er} 0 {120.5*tk} 0
+ {120.5*tk+er} {vddd} {128*tk} {vddd} {128*tk+er} 0)
vb1 b1_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {56.5*tk} 0 {56.5*tk+er} {vddd}
+ {64*tk} {vddd} {64*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0 {88.5*tk} 0
+ {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0 {136.5*tk} 0 {136.5*tk+er} {vddd} {144*tk} {vddd}
+ {144*tk+er} 0 {152.5*tk} 0 {152.5*tk+er} {vddd} {160*tk} {vddd} {160*tk+er} 0)
va2 a2_s 0 pwl(0 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd}
+ {80*tk} {vddd} {80*tk+er} 0 {120.5*tk} 0 {120.5*tk+er} {vddd} {128*tk} {vddd} {128*tk+er} 0 {152.5*tk} 0
+ {152.5*tk+er} {vddd} {160*tk} {vddd} {160*tk+er} 0)
vb2 b2_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd}
+ {32*tk} {vddd} {32*tk+er} 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {88.5*tk} 0
+ {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0 {104.5*tk} 0 {104.5*tk+er} {vddd} {112*tk} {vddd}
+ {112*tk+er} 0 {136.5*tk} 0 {136.5*tk+er} {vddd} {144*tk} {vddd} {144*tk+er} 0)
va4 a4_s 0 pwl(0 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd}
+ {80*tk} {vddd} {80*tk+er} 0 {136.5*tk} 0 {136.5*tk+er} {vddd} {144*tk} {vddd} {144*tk+er} 0 {152.5*tk} 0
+ {152.5*tk+er} {vddd} {160*tk} {vddd} {160*tk+er} 0)
vb4 b4_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd}
+ {32*tk} {vddd} {32*tk+er} 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {88.5*tk} 0
+ {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0 {104.5*tk} 0 {104.5*tk+er} {vddd} {112*tk} {vddd}
+ {112*tk+er} 0 {120.5*tk} 0 {120.5*tk+er} {vddd} {128*tk} {vddd} {128*tk+er} 0)
va8 a8_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd}
+ {96*tk} {vddd} {96*tk+er} 0 {104.5*tk} 0 {104.5*tk+er} {vddd} {112*tk} {vddd} {112*tk+er} 0 {120.5*tk} 0
+ {120.5*tk+er} {vddd} {128*tk} {vddd} {128*tk+er} 0 {136.5*tk} 0 {136.5*tk+er} {vddd} {144*tk} {vddd}
+ {144*tk+er} 0 {152.5*tk} 0 {152.5*tk+er} {vddd} {160*tk} {vddd} {160*tk+er} 0)
vb8 b8_s 0 pwl(0 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0 {40.5*tk} 0 {40.5*tk+er} {vddd}
+ {48*tk} {vddd} {48*tk+er} 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {72.5*tk} 0
+ {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0)

.control
set num_threads=1
save v(smp) v(smpt) v(xint1.xnet.topp) v(xint1.xnet.topn) v(xbp.g) v(xbn.g)
+ v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15)
+ v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7) v(un8) v(un9) v(un10) v(un11) v(un12) v(un13) v(un14) v(un15)
* A 2 ns step limit gives the same held inputs to 1e-7 FS as 0.5 ns, at half the cost.
tran 0.1n 9.5u 0 2n
let botp = (v(up1) + v(up2) + v(up3) + v(up4) + v(up5) + v(up6) + v(up7) + v(up8) + v(up9) + v(up10) + v(up11) + v(up12) + v(up13) + v(up14) + v(up15)) / 15
let botn = (v(un1) + v(un2) + v(un3) + v(un4) + v(un5) + v(un6) + v(un7) + v(un8) + v(un9) + v(un10) + v(un11) + v(un12) + v(un13) + v(un14) + v(un15)) / 15
let topp = v(xint1.xnet.topp)
let topn = v(xint1.xnet.topn)
let smp = v(smp)
let smpt = v(smpt)
let gatep = v(xbp.g)
let gaten = v(xbn.g)
wrdata held_levels.dat smp smpt topp topn botp botn gatep gaten
.endc
.end
