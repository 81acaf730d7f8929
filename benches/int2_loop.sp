int2_loop: loop gain of ota2 in the integrating phase, Tian probe at its outputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/ota2.sp
.include $ROOT/cells/int2.sp

* supplies and references
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vdvdd dvdd 0 {vddd}
vcmref cmref_s 0 {vcm}
rcm cmref_s cmref 50
ccm cmref 0 100n

* bias current from a PMOS mirror on VDDA
xbref bref bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbout ibias bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iref bref 0 5u
xbias ibias vbp vbpc vbn vcmi pda pdab vdda 0 bias

* switch gates held in the integrating phase
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv
vhi hi 0 {vddd}
xdsmp 0 smp smpb dvdd drv
xdsmpt 0 smpt smptb dvdd drv
xdint hi int intb dvdd drv
xdcf1 0 cf1 cf1b dvdd drv
xdcf2 hi cf2 cf2b dvdd drv
xdirst 0 irst irstb dvdd drv
xdpd 0 pda pdab dvdd drv

* first integrator's outputs, idle in this phase
ry1p y1p cmref 1k
ry1n y1n cmref 1k

* int2 with the loop opened between ota2 and its feedback network
xnet y1p y1n sump sumn y2p y2n smp smpb smpt int intb irst irstb cmref vcmi vdda 0 int2_net
xota sumn sump oap oan cmc cmref vbp vbpc vbn cf1 cf1b cf2 cf2b pda pdab vdda 0 ota2

* quantizer's Cf2 with its switches open in this phase
.subckt cfload Y TOP FFS FFSB FFH FFHB CM VDDA
xcf TOP BOT cap_cmim w=13.02u l=13.02u
xsn BOT FFS Y 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp BOT FFSB Y VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn BOT FFH CM 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhp BOT FFHB CM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cfload
xdff 0 ffs ffsb dvdd drv
vtop top 0 {vcm}
xcf2p y2p top ffs ffsb ffs ffsb cmref vdda cfload
xcf2n y2n top ffs ffsb ffs ffsb cmref vdda cfload

* Tian probe, driven in differential mode
vprobep y2p oap dc 0 ac 1
vproben y2n oan dc 0 ac 1 180
iprobep 0 y2p dc 0 ac 0
iproben 0 y2n dc 0 ac 0

* DC operating point helpers, as in int1_loop
bdcp dcp 0 v = v(vcmi) + 0.5 * (v(y2p) - v(y2n))
bdcn dcn 0 v = v(vcmi) - 0.5 * (v(y2p) - v(y2n))
rdcp dcp sump 1e10 noisy=0
rdcn dcn sumn 1e10 noisy=0
bcmfb cmfb_dc 0 v = v(vbp) + 10 * ((v(y2p) + v(y2n)) / 2 - v(cmref))
rcmfb cmfb_dc cmc 1e9 noisy=0

.control
set num_threads=1
save v(oap) v(y2p) v(y2n) v(sump) v(sumn) i(vprobep)
ac dec 40 1 10g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1 10g
let va = ac1.v(oap)
let vb = ac1.v(y2p)
let vsum = ac1.v(sump) - ac1.v(sumn)
let vout = ac1.v(y2p) - ac1.v(y2n)
let idrv = i(vprobep)
wrdata int2_loop.dat va vb vsum vout idrv
.endc
.end
