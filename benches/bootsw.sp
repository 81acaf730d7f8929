bootsw: both sides through the sense pair into their units, tracking error, on-resistance and every device's terminal voltages
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/sense.sp
.include cells/bootsw.sp
.include cells/dac15.sp

.param tk=61.0352n er=0.2n

* supplies and references, 50 Ohm and 100 nF off chip
* The two bootstraps have VDDA to themselves, so its current is theirs alone. vddu feeds the
* wells of the unit switches.
vdda vdda 0 {vdd}
vddu vddu 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_s 0 {vrefp}
rrefp refp_s refp 50
crefp refp 0 100n
vrefn refn_s 0 {vrefn}
rrefn refn_s refn 50
crefn refn 0 100n
vcmref cmref_s 0 {vcm}
rcm cmref_s cmref 50
ccm cmref 0 100n
* the OTA input common mode that holds the unit top plates while sampling
vvcmi vcmi_s 0 0.2
rvcmi vcmi_s vcmi 50
cvcmi vcmi 0 100n

* replica current into the sense pair, in FS of 0.6 V
* A copy of the sense pair carries 10 uA and scales the current, so each level is the same
* fraction of 0.6 V at every resistor corner. Each level starts in the DAC phase of the sample
* before: +0.5 FS in samples 0 and 1, 0 in 2 and 3, +1 in 4 and 5, -1 in 6 and 7, 0 in 8 and
* power-down from tick 137, +2 from tick 171, power-down released at 173, +2 in samples 11 and 12,
* -2 in 13 and 14.
xsref sref_p sref_n sref_cm 0 sense
vsref sref_cm 0 {vcm}
isref sref_n sref_p dc 10u
vlevel level 0 pwl(0 0.5 {25*tk} 0.5 {25*tk+20n} 0 {57*tk} 0 {57*tk+20n} 1 {89*tk} 1 {89*tk+20n} -1
+ {121*tk} -1 {121*tk+20n} 0 {171*tk} 0 {171*tk+20n} 2 {201*tk} 2 {201*tk+20n} -2)
bin inn inp i = v(level) * 0.6 * 10u / (v(sref_p) - v(sref_n))
rsrc inp inn 1meg
csrc inp inn 0.5p
xsense inp inn cmref 0 sense

* logic stand-ins: sampling phase, unit selects and power-down, 200 ps edges
* SMP tracks from tick 0.5 to 8.0 of every sample and stays low in power-down. In the DAC phase
* (ticks 8.5 to 16.0) B puts the P units on VREFN and the N units on VREFP in even samples, and A
* does the opposite in odd ones, so every level meets both kicks.
vsmp smp_s 0 pwl(0 0 {0.5*tk} 0 {0.5*tk+er} {vddd} {8*tk} {vddd} {8*tk+er} 0 {16.5*tk} 0 {16.5*tk+er} {vddd} {24*tk} {vddd} {24*tk+er} 0 {32.5*tk} 0 {32.5*tk+er} {vddd} {40*tk} {vddd} {40*tk+er} 0 {48.5*tk} 0 {48.5*tk+er} {vddd} {56*tk} {vddd} {56*tk+er} 0 {64.5*tk} 0 {64.5*tk+er} {vddd} {72*tk} {vddd} {72*tk+er} 0 {80.5*tk} 0 {80.5*tk+er} {vddd} {88*tk} {vddd} {88*tk+er} 0 {96.5*tk} 0 {96.5*tk+er} {vddd} {104*tk} {vddd} {104*tk+er} 0 {112.5*tk} 0 {112.5*tk+er} {vddd} {120*tk} {vddd} {120*tk+er} 0 {128.5*tk} 0 {128.5*tk+er} {vddd} {136*tk} {vddd} {136*tk+er} 0 {176.5*tk} 0 {176.5*tk+er} {vddd} {184*tk} {vddd} {184*tk+er} 0 {192.5*tk} 0 {192.5*tk+er} {vddd} {200*tk} {vddd} {200*tk+er} 0 {208.5*tk} 0 {208.5*tk+er} {vddd} {216*tk} {vddd} {216*tk+er} 0 {224.5*tk} 0 {224.5*tk+er} {vddd} {232*tk} {vddd} {232*tk+er} 0)
va a_s 0 pwl(0 0 {24.5*tk} 0 {24.5*tk+er} {vddd} {32*tk} {vddd} {32*tk+er} 0 {56.5*tk} 0 {56.5*tk+er} {vddd} {64*tk} {vddd} {64*tk+er} 0 {88.5*tk} 0 {88.5*tk+er} {vddd} {96*tk} {vddd} {96*tk+er} 0 {120.5*tk} 0 {120.5*tk+er} {vddd} {128*tk} {vddd} {128*tk+er} 0 {184.5*tk} 0 {184.5*tk+er} {vddd} {192*tk} {vddd} {192*tk+er} 0 {216.5*tk} 0 {216.5*tk+er} {vddd} {224*tk} {vddd} {224*tk+er} 0)
vb b_s 0 pwl(0 0 {8.5*tk} 0 {8.5*tk+er} {vddd} {16*tk} {vddd} {16*tk+er} 0 {40.5*tk} 0 {40.5*tk+er} {vddd} {48*tk} {vddd} {48*tk+er} 0 {72.5*tk} 0 {72.5*tk+er} {vddd} {80*tk} {vddd} {80*tk+er} 0 {104.5*tk} 0 {104.5*tk+er} {vddd} {112*tk} {vddd} {112*tk+er} 0 {200.5*tk} 0 {200.5*tk+er} {vddd} {208*tk} {vddd} {208*tk+er} 0 {232.5*tk} 0 {232.5*tk+er} {vddd} {240*tk} {vddd} {240*tk+er} 0)
vpd pd_s 0 pwl(0 0 {137*tk} 0 {137*tk+er} {vddd} {173*tk} {vddd} {173*tk+er} 0)

* phase drivers
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv

* input switches and their units as in the modulator
* SMP, SMPB, PDA and PDAB come from the same kit inverters as in ctrl, with SMPB one inverter
* ahead of SMP and PDAB ahead of PDA.
.subckt front INP INN SMPIN PDIN A AB B BB REFP REFN VCMI VDDA VDDU VDDD
xsmpb smpb SMPIN VDDD 0 sg13g2_inv_4
xsmp smp smpb VDDD 0 sg13g2_inv_4
xpdab pdab PDIN VDDD 0 sg13g2_inv_4
xpda pda pdab VDDD 0 sg13g2_inv_4
cw_smp smp 0 30f ; int2's sampling switches and wire
cw_smpb smpb 0 30f ; int2's sampling switches and wire
cw_pda pda 0 50f ; the other blocks' power-down gates and wire
cw_pdab pdab 0 50f ; the other blocks' power-down gates and wire
xbootp INP up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 smp smpb pda pdab VDDA 0 bootsw
xbootn INN un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15 smp smpb pda pdab VDDA 0 bootsw
xdacp VCMI up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ AB AB AB AB AB AB AB AB AB AB AB AB AB AB AB B B B B B B B B B B B B B B B REFP REFN VDDU 0 dac15
xdacn VCMI un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15
+ BB BB BB BB BB BB BB BB BB BB BB BB BB BB BB A A A A A A A A A A A A A A A REFP REFN VDDU 0 dac15
iron up1 0 pwl(0 0 {51*tk} 0 {51*tk+1n} 2u {55.8*tk} 2u {55.8*tk+1n} 0) ; 2 uA out of one unit at mid input, for the on-resistance
.ends front
xda a_s a ab vddd drv
xdb b_s b bb vddd drv
xdut inp inn smp_s pd_s a ab b bb refp refn vcmi vdda vddu vddd front

.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp) v(inn) v(vdda) v(xdut.smp) v(xdut.smpb) v(xdut.pda) v(xdut.pdab) i(vdda)
+ v(xdut.xbootp.vb) v(xdut.xbootp.g) v(xdut.xbootp.x) v(xdut.xbootp.xm) v(xdut.xbootp.vbb) v(xdut.xbootp.nx) v(xdut.xbootp.ng) v(xdut.xbootp.np) v(xdut.xbootp.dis) v(xdut.xbootp.gl) v(xdut.xbootp.dp)
+ v(xdut.xbootn.vb) v(xdut.xbootn.g) v(xdut.xbootn.x) v(xdut.xbootn.xm) v(xdut.xbootn.vbb) v(xdut.xbootn.nx) v(xdut.xbootn.ng) v(xdut.xbootn.np) v(xdut.xbootn.dis) v(xdut.xbootn.gl) v(xdut.xbootn.dp)
+ v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.up5) v(xdut.up6) v(xdut.up7) v(xdut.up8) v(xdut.up9) v(xdut.up10) v(xdut.up11) v(xdut.up12) v(xdut.up13) v(xdut.up14) v(xdut.up15)
+ v(xdut.un1) v(xdut.un2) v(xdut.un3) v(xdut.un4) v(xdut.un5) v(xdut.un6) v(xdut.un7) v(xdut.un8) v(xdut.un9) v(xdut.un10) v(xdut.un11) v(xdut.un12) v(xdut.un13) v(xdut.un14) v(xdut.un15)
tran 1n 14648.44n
rusage all > rusage.log

* tracking error at the end of sample 1, against the unloaded input just before it
* A window of one nanosecond picks the value at a time, so no meas line prints extra names.
let before = (time ge 1000.08n) * (time le 1001.08n)
let last = (time ge 1463.34n) * (time le 1464.34n)
let inp_ref = vecmax(v(inp) * before)
let inn_ref = vecmax(v(inn) * before)
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let errp = vecmax(abs(v(xdut.up$k) - inp_ref) * last)
  let errn = vecmax(abs(v(xdut.un$k) - inn_ref) * last)
  if errp > worst
    let worst = errp
  end
  if errn > worst
    let worst = errn
  end
end
let track_err_uv = worst * 1e6
echo "track_err_uv = $&track_err_uv"

* on-resistance at mid input, 2 uA through one switch
let window = (time ge 3398.66n) * (time le 3399.66n)
let drop = vecmax((v(inp) - v(xdut.up1)) * window)
let ron_ohm = drop / 2e-6
echo "ron_ohm = $&ron_ohm"

* boosted gate over the input when vbb starts to fall after sample 1, the larger of the two sides
* A negative value means the gate is already below the input, so the switches are off.
let half = vecmax(v(vdda)) / 2
let from = 1464.84n
meas tran tdisp when v(xdut.xbootp.dis)=$&half rise=1 from=$&from
meas tran tdisn when v(xdut.xbootn.dis)=$&half rise=1 from=$&from
let t1 = tdisp
let t2 = tdisn
meas tran gdisp find v(xdut.xbootp.g) at=$&t1
meas tran idisp find v(inp) at=$&t1
meas tran gdisn find v(xdut.xbootn.g) at=$&t2
meas tran idisn find v(inn) at=$&t2
let gate_over_in_v = gdisp - idisp
if gdisn - idisn > gate_over_in_v
  let gate_over_in_v = gdisn - idisn
end
echo "gate_over_in_v = $&gate_over_in_v"

* VDDA current of both bootstraps, running over samples 1 and 2 and in power-down
let t1 = 976.56n
let t2 = 2929.69n
let t3 = 9399.41n
let t4 = 10375.98n
meas tran irun avg i(vdda) from=$&t1 to=$&t2
meas tran ioff avg i(vdda) from=$&t3 to=$&t4
let irun_ua = -irun * 1e6
let ipd_na = -ioff * 1e9
echo "irun_ua = $&irun_ua"
echo "ipd_na = $&ipd_na"

* extremes of every device's terminal pairs, within +-FS and up to 2 FS
* benches/bootsw.py checks this device table against cells/bootsw.sp.
let ground = 0 * time
set windows = ( fs x2 )
set starts = ( 0 10437.01n )
set stops = ( 10437.01n 14648.44n )
let w = 1
while w <= 2
  set name = $windows[$&w]
  let inside = (time ge $starts[$&w]) * (time lt $stops[$&w])
  let outside = 1 - inside
  foreach node inp inn
    unlet lo hi
    let lo = vecmin(v($node) * inside + 10 * outside)
    let hi = vecmax(v($node) * inside - 10 * outside)
    echo "input $name $node $&lo $&hi" >> bootsw_stress.txt
  end
  foreach side p n
    set b = xdut.xboot$side
    unlet lo hi
    let lo = vecmin(v({$b}.vbb) * inside + 10 * outside)
    let hi = vecmax(v({$b}.vbb) * inside - 10 * outside)
    echo "input $name vbb$side $&lo $&hi" >> bootsw_stress.txt
  end

  foreach side p n
    set b = xdut.xboot$side
    set table = ( xchg {$b}.vb {$b}.g vdda {$b}.vb xtop {$b}.g {$b}.x {$b}.vb {$b}.vb )
    set table = ( $table xxh {$b}.x {$b}.g {$b}.vb {$b}.vb xxc {$b}.x vdda {$b}.xm {$b}.vbb )
    set table = ( $table xxpd {$b}.xm xdut.pdab {$b}.nx ground xxl {$b}.nx xdut.smp {$b}.vbb ground )
    set table = ( $table xxg {$b}.x {$b}.g {$b}.vbb {$b}.vbb xin in$side {$b}.g {$b}.vbb {$b}.vbb )
    set table = ( $table xprot {$b}.g vdda {$b}.ng {$b}.vbb xngp2 {$b}.np xdut.smpb vdda vdda )
    set table = ( $table xngp1 {$b}.ng xdut.pda {$b}.np vdda xoff {$b}.ng xdut.smpb ground ground )
    set table = ( $table xoffpd {$b}.ng xdut.pda ground ground xbot {$b}.vbb {$b}.dis ground ground )
    set table = ( $table xclamp {$b}.g vdda {$b}.gl {$b}.vbb xdisp1 {$b}.dp xdut.smp vdda vdda )
    set table = ( $table xdisp2 {$b}.dis {$b}.gl {$b}.dp vdda xdisn1 {$b}.dis xdut.smp ground ground )
    set table = ( $table xdisn2 {$b}.dis {$b}.gl ground ground )
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set table = ( $table xs$k in$side {$b}.g xdut.u$side$k {$b}.vbb )
    end

    let i = 0
    while i < 34
      let j = 5 * i + 1
      set device = $table[$&j]
      let j = j + 1
      set drain = $table[$&j]
      let j = j + 1
      set gate = $table[$&j]
      let j = j + 1
      set source = $table[$&j]
      let j = j + 1
      set bulk = $table[$&j]
      unlet gs_hi gs_lo gd_hi gd_lo ds_hi ds_lo gb_hi gb_lo db_hi db_lo sb_hi sb_lo
      let gs = (v($gate) - v($source)) * inside
      let gd = (v($gate) - v($drain)) * inside
      let ds = (v($drain) - v($source)) * inside
      let gb = (v($gate) - v($bulk)) * inside
      let db = (v($drain) - v($bulk)) * inside
      let sb = (v($source) - v($bulk)) * inside
      let gs_hi = vecmax(gs - 10 * outside)
      let gs_lo = vecmin(gs + 10 * outside)
      let gd_hi = vecmax(gd - 10 * outside)
      let gd_lo = vecmin(gd + 10 * outside)
      let ds_hi = vecmax(ds - 10 * outside)
      let ds_lo = vecmin(ds + 10 * outside)
      let gb_hi = vecmax(gb - 10 * outside)
      let gb_lo = vecmin(gb + 10 * outside)
      let db_hi = vecmax(db - 10 * outside)
      let db_lo = vecmin(db + 10 * outside)
      let sb_hi = vecmax(sb - 10 * outside)
      let sb_lo = vecmin(sb + 10 * outside)
      echo "stress $name $side $device $drain $gate $source $bulk $&gs_hi $&gs_lo $&gd_hi $&gd_lo $&ds_hi $&ds_lo $&gb_hi $&gb_lo $&db_hi $&db_lo $&sb_hi $&sb_lo" >> bootsw_stress.txt
      let i = i + 1
    end
  end
  let w = w + 1
end
.endc
.end
