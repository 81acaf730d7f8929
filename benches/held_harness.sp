* held harness: units, switches, integrators in reset and the sense pair, for the held and held_levels decks
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.options reltol=1e-4

.param tk=61.0352n er=0.2n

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

* replica current into the sense pair
* A copy of the sense pair carries 10 uA, and the input current is scaled by the voltage across it, so
* each level is the same fraction of 0.6 V at every resistor corner.
xsref sref_p sref_n sref_cm 0 sense
vsref sref_cm 0 {vcm}
isref sref_n sref_p dc 10u
bin inn inp i = v(level) * 0.6 * 10u / (v(sref_p) - v(sref_n))
rsrc inp inn 1meg
csrc inp inn 0.5p
xsense inp inn cmref 0 sense

* phase drivers
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv
vhi hi 0 {vddd}

* sampling phases of the loop, one sample every 16 ticks
vsmp smp_s 0 pulse(0 {vddd} {0.5*tk} {er} {er} {7.5*tk-er} {16*tk})
vsmpt smpt_s 0 pulse(0 {vddd} {0.5*tk} {er} {er} {7*tk-er} {16*tk})
vffs ffs_s 0 pulse(0 {vddd} {0.5*tk} {er} {er} {tk-er} {16*tk})
vffh ffh_s 0 pulse(0 {vddd} {2*tk} {er} {er} {6*tk-er} {16*tk})
xdsmp smp_s smp smpb dvdd drv
xdsmpt smpt_s smpt smptb dvdd drv
xdffs ffs_s ffs ffsb dvdd drv
xdffh ffh_s ffh ffhb dvdd drv

* integrators held in reset with both CMFB phases closed, as in the wake-up window
xdint 0 int intb dvdd drv
xdirst hi irst irstb dvdd drv
xdcf1 hi cf1 cf1b dvdd drv
xdcf2 hi cf2 cf2b dvdd drv
xdpd 0 pda pdab dvdd drv

xda1 a1_s a1 ab1 dvdd drv
xdb1 b1_s b1 bb1 dvdd drv
xda2 a2_s a2 ab2 dvdd drv
xdb2 b2_s b2 bb2 dvdd drv
xda4 a4_s a4 ab4 dvdd drv
xdb4 b4_s b4 bb4 dvdd drv
xda8 a8_s a8 ab8 dvdd drv
xdb8 b8_s b8 bb8 dvdd drv

* input switches
xbp inp up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 smp smpb pda pdab vdda 0 bootsw
xbn inn un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15 smp smpb pda pdab vdda 0 bootsw

* first integrator, its 15 units a side and their top-plate switches
xint1 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15
+ y1p y1n smpt smptb int intb
+ a1 a2 a2 a4 a4 a4 a4 a8 a8 a8 a8 a8 a8 a8 a8 ab1 ab2 ab2 ab4 ab4 ab4 ab4 ab8 ab8 ab8 ab8 ab8 ab8 ab8 ab8
+ b1 b2 b2 b4 b4 b4 b4 b8 b8 b8 b8 b8 b8 b8 b8 bb1 bb2 bb2 bb4 bb4 bb4 bb4 bb8 bb8 bb8 bb8 bb8 bb8 bb8 bb8
+ irst irstb cf1 cf1b cf2 cf2b pda pdab refp refn cmref vcmi vbp vbpc vbn vdda 0 int1

* second integrator, whose Cs2 top plates share VCMI
xint2 y1p y1n y2p y2n smp smpb smpt int intb irst irstb cf1 cf1b cf2 cf2b pda pdab cmref vcmi vbp vbpc vbn vdda 0 int2

* quantizer's Cf3 on the input, 8 units of 16 fF with their switches, top plate on CMREF
.subckt cf3load U TOP FFS FFSB FFH FFHB CM VDDA
xc1 TOP BOT cap_cmim w=3.213u l=3.213u
xc2 TOP BOT cap_cmim w=3.213u l=3.213u
xc3 TOP BOT cap_cmim w=3.213u l=3.213u
xc4 TOP BOT cap_cmim w=3.213u l=3.213u
xc5 TOP BOT cap_cmim w=3.213u l=3.213u
xc6 TOP BOT cap_cmim w=3.213u l=3.213u
xc7 TOP BOT cap_cmim w=3.213u l=3.213u
xc8 TOP BOT cap_cmim w=3.213u l=3.213u
xsn BOT FFS U 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp BOT FFSB U VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn BOT FFH CM 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhp BOT FFHB CM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cf3load
xcf3p inp cmref ffs ffsb ffh ffhb cmref vdda cf3load
xcf3n inn cmref ffs ffsb ffh ffhb cmref vdda cf3load
