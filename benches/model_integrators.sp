model_integrators: sampling and integrating capacitors of int1 and int2, and the output swing of ota1 and ota2
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp

* supplies and references
* Nets keep clear of the parameter names (vrefp, vcm ...), which ngspice rewrites inside int1.
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vdvdd dvdd 0 {vddd}
vrefp refp_s 0 {vrefp}
rrefp refp_s refp 50
crefp refp 0 100n
vrefn refn_s 0 {vrefn}
rrefn refn_s refn 50
crefn refn 0 100n
vcmref cmref_s 0 {vcm}
rcm cmref_s cmref 50
ccm cmref 0 100n

* bias current from a PMOS mirror on VDDA
xbref bref bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbout ibias bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iref bref 0 5u
xbias ibias vbp vbpc vbn vcmi pda pdab vdda 0 bias

* gate drivers
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv
vhi hi 0 {vddd}
xdon hi on onb dvdd drv
xdoff 0 off offb dvdd drv
xdpd 0 pda pdab dvdd drv

* Cs1: one DAC side with every unit on VREFP, driven from its top plate, as the noise bench reads it
xcs cstop cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off refp refn vdda 0 dac15
vcs cstop 0 dc 0.2 ac 1

* Ci1: int1's network with its switches open, driven at SUMP and read at Y1P
* Only Ci1 joins the two nodes, so the current of vci1y is Ci1's alone.
xci1 cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref
+ cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref cmref
+ ci1sp ci1sn ci1yp ci1yn off off
+ on on on on on on on on on on on on on on on off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off on on on on on on on on on on on on on on on
+ off on cmref cmref ci1cm vdda 0 int1_net
vci1sp ci1sp 0 dc 0.2 ac 1
vci1sn ci1sn 0 dc 0.2
vci1yp ci1yp 0 dc {vcm}
vci1yn ci1yn 0 dc {vcm}
vci1cm ci1cm 0 dc 0.2

* Cs2: int2's network sampling, driven from VCMI through its top-plate switch and read at Y1P
* The source at Y1P then carries Cs2's current alone, without the bottom plate's junctions.
xcs2 cs2y cmref cs2sum cs2sum cs2sum cs2sum on onb on off offb off offb cmref cs2cm vdda 0 int2_net
vcs2 cs2y 0 dc {vcm}
vcs2sum cs2sum 0 dc 0.2
vcs2cm cs2cm 0 dc 0.2 ac 1

* Ci2: int2's network with its switches open, driven at SUMP and read at Y2P
xci2 cmref cmref ci2sp ci2sn ci2yp ci2yn off offb off off offb off offb cmref ci2cm vdda 0 int2_net
vci2sp ci2sp 0 dc 0.2 ac 1
vci2sn ci2sn 0 dc 0.2
vci2yp ci2yp 0 dc {vcm}
vci2yn ci2yn 0 dc {vcm}
vci2cm ci2cm 0 dc 0.2

* ota1 and ota2 overdriven at their working input common mode, CMFB refresh phase closed
* The outputs go as far as the output stage allows, which is where an integrator clips. The CMFB
* node has no DC path in a static bench, so a behavioural source behind 1 GOhm sets it as in int1_loop.
vod od 0 dc 0.02
bodp odp 0 v = v(vcmi) + 0.5 * v(od)
bodn odn 0 v = v(vcmi) - 0.5 * v(od)
xota1 odp odn o1p o1n cmc1 cmref vbp vbpc vbn off offb on onb pda pdab vdda 0 ota1
bcmfb1 cmfb1_dc 0 v = v(vbp) + 10 * ((v(o1p) + v(o1n)) / 2 - v(cmref))
rcmfb1 cmfb1_dc cmc1 1e9 noisy=0
xota2 odp odn o2p o2n cmc2 cmref vbp vbpc vbn off offb on onb pda pdab vdda 0 ota2
bcmfb2 cmfb2_dc 0 v = v(vbp) + 10 * ((v(o2p) + v(o2n)) / 2 - v(cmref))
rcmfb2 cmfb2_dc cmc2 1e9 noisy=0

* output loads: each integrator's capacitor and the next stage's sampling capacitors
cl1p o1p 0 2.3p
cl1n o1n 0 2.3p
cl2p o2p 0 0.8p
cl2n o2n 0 0.8p

.options itl1=1000
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(cmc1)=0.7 v(cmc2)=0.7

.control
set num_threads=1
ac lin 1 1meg 1meg
let cs1 = mag(i(vcs)) / (2 * pi * frequency)
let ci1 = mag(i(vci1yp)) / (2 * pi * frequency)
let cs2 = mag(i(vcs2)) / (2 * pi * frequency)
let ci2 = mag(i(vci2yp)) / (2 * pi * frequency)
wrdata model_caps.dat cs1 ci1 cs2 ci2
op
let high1 = v(o1p) - v(o1n)
let high2 = v(o2p) - v(o2n)
set high1 = $&high1
set high2 = $&high2
alter vod dc = -0.02
op
let high1 = $high1
let high2 = $high2
let low1 = v(o1p) - v(o1n)
let low2 = v(o2p) - v(o2n)
wrdata model_swing.dat high1 low1 high2 low2
.endc
.end
