held: charge held on the DAC units against the tracked input, at 0, +-0.5 and +-0.9 FS
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/sense.sp
.include cells/bootsw.sp
.include cells/bias.sp
.include cells/dac15.sp
.include cells/ota1.sp
.include cells/ota2.sp
.include $ROOT/benches/held_harness.sp

* input level, each set in the DAC phase of the sample before
vlevel level 0 pwl(0 0 {28*tk} 0 {28*tk+1n} 0.5 {44*tk} 0.5 {44*tk+1n} -0.5 {60*tk} -0.5 {60*tk+1n} 0.9 {76*tk} 0.9 {76*tk+1n} -0.9)

* unit selects in four groups of 1, 2, 4 and 8 units
* In the DAC phase k units go to A and the rest to B, with k = 8, 8, 11, 4, 14, 1 in the six
* samples. This raises both sides' bottom plates by 50 to 150 mV under the floating top plates,
* which gives each island's attenuation, and keeps the top plates above ground, where the off
* top-plate switches would start to conduct.
va1 a1_s 0 pwl(0 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0)
vb1 b1_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0
+ {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0)
va2 a2_s 0 pwl(0 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0)
vb2 b2_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0
+ {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0)
va4 a4_s 0 pwl(0 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0)
vb4 b4_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0
+ {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0)
va8 a8_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0
+ {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0)
vb8 b8_s 0 pwl(0 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0)

.control
set num_threads=1
save v(smp) v(smpt) v(xint1.xnet.topp) v(xint1.xnet.topn) v(xbp.g) v(xbn.g)
+ v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15)
+ v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7) v(un8) v(un9) v(un10) v(un11) v(un12) v(un13) v(un14) v(un15)
tran 0.1n 5.86u 0 0.5n
let botp = (v(up1) + v(up2) + v(up3) + v(up4) + v(up5) + v(up6) + v(up7) + v(up8) + v(up9) + v(up10) + v(up11) + v(up12) + v(up13) + v(up14) + v(up15)) / 15
let botn = (v(un1) + v(un2) + v(un3) + v(un4) + v(un5) + v(un6) + v(un7) + v(un8) + v(un9) + v(un10) + v(un11) + v(un12) + v(un13) + v(un14) + v(un15)) / 15
let topp = v(xint1.xnet.topp)
let topn = v(xint1.xnet.topn)
let smp = v(smp)
let smpt = v(smpt)
let gatep = v(xbp.g)
let gaten = v(xbn.g)
wrdata held.dat smp smpt topp topn botp botn gatep gaten
.endc
.end
