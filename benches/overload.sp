overload: whole modulator at 0.5 FS, 12 samples at 2 FS, then 0.5 FS for 34 samples
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current
* Sample 0 of the sequencer starts on the third CLK16 rise after the release, at 641.4 ns, and
* samples 0 to 2 are the wake window. The input steps at tick 10 of samples 7 and 19, while the
* units sit on the references, so samples 8 to 19 convert 2 FS (1.2 V) and sample 20 is the first
* back at 0.5 FS (0.3 V). A copy of the sense pair at this corner sets the current, so the voltage
* at the modulator input holds at every resistor corner. iload feeds the source's own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n pwl(0 0.3 8.0877u 0.3 8.1077u 1.2 19.8064u 1.2 19.8264u 0.3)
fin inn inp vsref -1
iload inn inp pwl(0 0.3u 8.0877u 0.3u 8.1077u 1.2u 19.8064u 1.2u 19.8264u 0.3u)

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(ovl) v(inp) v(inn)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ v(vdda) v(xdut.smp) v(xdut.smpb) v(xdut.pda) v(xdut.pdab)
+ v(xdut.xbootp.g) v(xdut.xbootp.vb) v(xdut.xbootp.vbb) v(xdut.xbootp.x) v(xdut.xbootp.xm)
+ v(xdut.xbootp.nx) v(xdut.xbootp.ng) v(xdut.xbootp.np) v(xdut.xbootp.gl) v(xdut.xbootp.dis)
+ v(xdut.xbootp.dp)
+ v(xdut.xbootn.g) v(xdut.xbootn.vb) v(xdut.xbootn.vbb) v(xdut.xbootn.x) v(xdut.xbootn.xm)
+ v(xdut.xbootn.nx) v(xdut.xbootn.ng) v(xdut.xbootn.np) v(xdut.xbootn.gl) v(xdut.xbootn.dis)
+ v(xdut.xbootn.dp)
+ v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.up5) v(xdut.up6) v(xdut.up7) v(xdut.up8)
+ v(xdut.up9) v(xdut.up10) v(xdut.up11) v(xdut.up12) v(xdut.up13) v(xdut.up14) v(xdut.up15)
+ v(xdut.un1) v(xdut.un2) v(xdut.un3) v(xdut.un4) v(xdut.un5) v(xdut.un6) v(xdut.un7) v(xdut.un8)
+ v(xdut.un9) v(xdut.un10) v(xdut.un11) v(xdut.un12) v(xdut.un13) v(xdut.un14) v(xdut.un15)
tran 7.62939n 52.9u 0 30n
rusage all > rusage.log

* terminal voltages of every bootstrap device, extremes over the 2 FS window with its edges
* benches/overload.py checks this device table, bulk included, against cells/bootsw.sp.
let ground = 0 * time
let inside = (time >= 8.0877e-6) * (time <= 19.8264e-6)
let outside = 1 - inside
set name = x2
foreach node inp inn
  let lo = vecmin(v($node) * inside + 10 * outside)
  let hi = vecmax(v($node) * inside - 10 * outside)
  echo "input $name $node $&lo $&hi" >> overload_stress.txt
end

* Each row is a device with its drain, gate, source and bulk.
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
    let gs = v($gate) - v($source)
    let gd = v($gate) - v($drain)
    let ds = v($drain) - v($source)
    let gb = v($gate) - v($bulk)
    let db = v($drain) - v($bulk)
    let sb = v($source) - v($bulk)
    let gs_hi = vecmax(gs * inside - 10 * outside)
    let gs_lo = vecmin(gs * inside + 10 * outside)
    let gd_hi = vecmax(gd * inside - 10 * outside)
    let gd_lo = vecmin(gd * inside + 10 * outside)
    let ds_hi = vecmax(ds * inside - 10 * outside)
    let ds_lo = vecmin(ds * inside + 10 * outside)
    let gb_hi = vecmax(gb * inside - 10 * outside)
    let gb_lo = vecmin(gb * inside + 10 * outside)
    let db_hi = vecmax(db * inside - 10 * outside)
    let db_lo = vecmin(db * inside + 10 * outside)
    let sb_hi = vecmax(sb * inside - 10 * outside)
    let sb_lo = vecmin(sb * inside + 10 * outside)
    echo "stress $name $side $device $drain $gate $source $bulk $&gs_hi $&gs_lo $&gd_hi $&gd_lo $&ds_hi $&ds_lo $&gb_hi $&gb_lo $&db_hi $&db_lo $&sb_hi $&sb_lo" >> overload_stress.txt
    let i = i + 1
  end
end

linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(ovl) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata overload.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(ovl) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
