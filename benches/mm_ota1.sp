* ota1 input offset in the first integrator, for mismatch samples
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/dac15.sp
.include cells/ota1.sp
.include cells/ota2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.options reltol=1e-4

.param tk=61.0352n er=0.1n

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

* phase drivers
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv

* The integrator stays in its integrating phase with the units' bottom plates on the input,
* so after the reset the summing nodes hold ota1's offset. The CMFB refreshes as in the loop,
* with CF1 and CF2 both closed through the reset to charge its capacitors.
vsmp smp_s 0 {vddd}
vsmpt smpt_s 0 0
vint int_s 0 {vddd}
vcf1 cf1_s 0 pwl(0 {vddd} {16*tk} {vddd} {16*tk+er} 0 {16.5*tk} 0 {16.5*tk+er} {vddd} {24*tk} {vddd} {24*tk+er} 0 {32.5*tk} 0 {32.5*tk+er} {vddd} {40*tk} {vddd} {40*tk+er} 0)
vcf2 cf2_s 0 pwl(0 {vddd} {16*tk} {vddd} {16*tk+er} 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0)
virst irst_s 0 pwl(0 {vddd} {16*tk} {vddd} {16*tk+er} 0)
va a_s 0 0
vb b_s 0 0
vffs ffs_s 0 {vddd}
vffh ffh_s 0 0
vpd pd_s 0 0
vint2 int2_s 0 0
xdsmp smp_s smp smpb dvdd drv
xdsmpt smpt_s smpt smptb dvdd drv
xdint int_s int intb dvdd drv
xdcf1 cf1_s cf1 cf1b dvdd drv
xdcf2 cf2_s cf2 cf2b dvdd drv
xdirst irst_s irst irstb dvdd drv
xda a_s a ab dvdd drv
xdb b_s b bb dvdd drv
xdffs ffs_s ffs ffsb dvdd drv
xdffh ffh_s ffh ffhb dvdd drv
xdpd pd_s pda pdab dvdd drv
xdint2 int2_s int2 int2b dvdd drv

* zero input through 50 ohm and one sampling switch per unit
vup upin_s 0 {vcm}
rup upin_s upin 50
vun unin_s 0 {vcm}
run unin_s unin 50
.subckt sampler U IN CK CKB VDDA
xn U CK IN 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp U CKB IN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sampler
xsup1 UP1 upin smp smpb vdda sampler
xsup2 UP2 upin smp smpb vdda sampler
xsup3 UP3 upin smp smpb vdda sampler
xsup4 UP4 upin smp smpb vdda sampler
xsup5 UP5 upin smp smpb vdda sampler
xsup6 UP6 upin smp smpb vdda sampler
xsup7 UP7 upin smp smpb vdda sampler
xsup8 UP8 upin smp smpb vdda sampler
xsup9 UP9 upin smp smpb vdda sampler
xsup10 UP10 upin smp smpb vdda sampler
xsup11 UP11 upin smp smpb vdda sampler
xsup12 UP12 upin smp smpb vdda sampler
xsup13 UP13 upin smp smpb vdda sampler
xsup14 UP14 upin smp smpb vdda sampler
xsup15 UP15 upin smp smpb vdda sampler
xsun1 UN1 unin smp smpb vdda sampler
xsun2 UN2 unin smp smpb vdda sampler
xsun3 UN3 unin smp smpb vdda sampler
xsun4 UN4 unin smp smpb vdda sampler
xsun5 UN5 unin smp smpb vdda sampler
xsun6 UN6 unin smp smpb vdda sampler
xsun7 UN7 unin smp smpb vdda sampler
xsun8 UN8 unin smp smpb vdda sampler
xsun9 UN9 unin smp smpb vdda sampler
xsun10 UN10 unin smp smpb vdda sampler
xsun11 UN11 unin smp smpb vdda sampler
xsun12 UN12 unin smp smpb vdda sampler
xsun13 UN13 unin smp smpb vdda sampler
xsun14 UN14 unin smp smpb vdda sampler
xsun15 UN15 unin smp smpb vdda sampler

* first integrator
xint1 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 y1p y1n smpt smptb int intb a a a a a a a a a a a a a a a ab ab ab ab ab ab ab ab ab ab ab ab ab ab ab b b b b b b b b b b b b b b b bb bb bb bb bb bb bb bb bb bb bb bb bb bb bb
+ irst irstb cf1 cf1b cf2 cf2b pda pdab refp refn cmref vcmi vbp vbpc vbn vdda 0 int1

* next stage, second integrator, sampling y1 throughout
xint2 y1p y1n y2p y2n smp smpb smp int2 int2b irst irstb cf1 cf1b cf2 cf2b pda pdab cmref vcmi vbp vbpc vbn vdda 0 int2

* quantizer summing capacitors Cf1 and Cf2 with their bottom-plate switches
.subckt cfload Y TOP FFS FFSB FFH FFHB CM VDDA
xcf TOP BOT cap_cmim w=13.02u l=13.02u
xsn BOT FFS Y 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp BOT FFSB Y VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn BOT FFH CM 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhp BOT FFHB CM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cfload
vtop top 0 {vcm}
xcf1p y1p top ffs ffsb ffh ffhb cmref vdda cfload
xcf1n y1n top ffs ffsb ffh ffhb cmref vdda cfload
xcf2p y2p top ffs ffsb ffh ffhb cmref vdda cfload
xcf2n y2n top ffs ffsb ffh ffhb cmref vdda cfload

.control
set num_threads=1
save v(xint1.sump) v(xint1.sumn) v(y1p) v(y1n)
tran 0.1n 1.953u 0 0.5n
if time[length(time) - 1] < 1.95e-6
  echo "mm_ota1: transient ended early"
  quit 1
end

* offset as the input difference of ota1 (INP is SUMN), late in the first sample after the reset
let sum_difference = v(xint1.sumn) - v(xint1.sump)
let y1_difference = v(y1p) - v(y1n)
meas tran offset_v avg sum_difference from=1.5u to=1.953u
meas tran y1_v avg y1_difference from=1.5u to=1.953u
if abs(y1_v) > 0.1
  echo "mm_ota1: y1 is far from balance, so the loop is not closed"
  quit 1
end
let offset_mv = offset_v * 1e3
let y1_mv = y1_v * 1e3
echo "offset_mv = $&offset_mv"
echo "y1_mv = $&y1_mv"
.endc
.end
