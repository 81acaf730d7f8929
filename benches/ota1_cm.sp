ota1_cm: input common-mode range of ota1, tail and input margins and gm at VCMI
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/ota1.sp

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

* both CMFB phases high, which ties CMC to VBP, its working voltage with the outputs on VCM
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv
vhi hi 0 {vddd}
xdcf1 hi cf1 cf1b dvdd drv
xdcf2 hi cf2 cf2b dvdd drv
xdpd 0 pda pdab dvdd drv

* inputs at VCMI plus a swept offset and a small differential step
vcmoff incm vcmi dc 0
vdp inp incm dc 0
vdn incm inn dc 0

* outputs held on VCM; the meters read the output currents
xota inp inn outp outn cmc cmref vbp vbpc vbn cf1 cf1b cf2 cf2b pda pdab vdda 0 ota1
voutp outp cmref 0
voutn outn cmref 0

.control
set num_threads=1
save v(vdda) v(xota.tail) v(xota.foldp) v(vcmi) i(voutp) i(voutn) @n.xota.xtail.nsg13_lv_pmos[vdss]

* margins at VCMI
op
let tail_margin_mv = 1000 * (v(vdda) - v(xota.tail) - @n.xota.xtail.nsg13_lv_pmos[vdss])
let in_margin_mv = 1000 * (v(xota.tail) - v(xota.foldp) - @n.xota.xinn.nsg13_lv_pmos[vdss])
let vcmi_v = v(vcmi)
echo "tail_margin_mv = $&tail_margin_mv"
echo "in_margin_mv = $&in_margin_mv"
echo "vcmi_v = $&vcmi_v"

* gm from a 1 mV differential step
alter vdp dc = 0.25e-3
alter vdn dc = 0.25e-3
op
let iplus = i(voutp) - i(voutn)
alter vdp dc = -0.25e-3
alter vdn dc = -0.25e-3
op
let gm_us = 1e6 * abs(op2.iplus - (i(voutp) - i(voutn))) / 1e-3
echo "gm_us = $&gm_us"
alter vdp dc = 0
alter vdn dc = 0

* common-mode sweep, the highest input level that keeps 100 mV on the tail
dc vcmoff -0.2 0.8 5e-3
let margin = v(vdda) - v(xota.tail) - @n.xota.xtail.nsg13_lv_pmos[vdss]
meas dc cm_top when margin = 0.1 fall = 1
let cm_high_v = op1.vcmi_v + cm_top
echo "cm_high_v = $&cm_high_v"
.endc
.end
