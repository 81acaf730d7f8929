overload: whole modulator at -1 dBFS with 12-sample overloads of 1.5, 2 and 3 FS, 36 samples of recovery after each
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current, in samples of 976.5625 ns
* 0 to 24 at -1 dBFS (0.534757 V), 24 to 36 at 1.5 FS, 72 to 84 at 2 FS, 120 to 132 at 3 FS, back to
* -1 dBFS after each, with 20 ns edges. A copy of the sense pair at this corner sets the current, so
* the voltage at the modulator input holds at every resistor corner. iload feeds the source's own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n pwl(0 0.534757 23.4375u 0.534757 23.4575u 0.9 35.15625u 0.9 35.17625u 0.534757
+ 70.3125u 0.534757 70.3325u 1.2 82.03125u 1.2 82.05125u 0.534757
+ 117.1875u 0.534757 117.2075u 1.8 128.90625u 1.8 128.92625u 0.534757)
fin inn inp vsref -1
iload inn inp pwl(0 0.534757u 23.4375u 0.534757u 23.4575u 0.9u 35.15625u 0.9u 35.17625u 0.534757u
+ 70.3125u 0.534757u 70.3325u 1.2u 82.03125u 1.2u 82.05125u 0.534757u
+ 117.1875u 0.534757u 117.2075u 1.8u 128.90625u 1.8u 128.92625u 0.534757u)

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
+ v(vdda) v(xdut.smp) v(xdut.smpb) v(xdut.pda) v(xdut.pdab)
+ v(xdut.xbootp.g) v(xdut.xbootp.vb) v(xdut.xbootp.vbb) v(xdut.xbootp.x) v(xdut.xbootp.nx)
+ v(xdut.xbootp.ng) v(xdut.xbootp.gl) v(xdut.xbootp.dis) v(xdut.xbootp.dp)
+ v(xdut.xbootn.g) v(xdut.xbootn.vb) v(xdut.xbootn.vbb) v(xdut.xbootn.x) v(xdut.xbootn.nx)
+ v(xdut.xbootn.ng) v(xdut.xbootn.gl) v(xdut.xbootn.dis) v(xdut.xbootn.dp)
+ v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.up5) v(xdut.up6) v(xdut.up7) v(xdut.up8)
+ v(xdut.up9) v(xdut.up10) v(xdut.up11) v(xdut.up12) v(xdut.up13) v(xdut.up14) v(xdut.up15)
+ v(xdut.un1) v(xdut.un2) v(xdut.un3) v(xdut.un4) v(xdut.un5) v(xdut.un6) v(xdut.un7) v(xdut.un8)
+ v(xdut.un9) v(xdut.un10) v(xdut.un11) v(xdut.un12) v(xdut.un13) v(xdut.un14) v(xdut.un15)
tran 7.62939n 164.0625u 0 30n
rusage all > rusage.log

* terminal voltages of every bootstrap device, extremes in each window
* benches/overload.py checks this device table against cells/bootsw.sp.
let ground = 0 * time
set windows = ( base x1p5 x2 x3 )
set starts = ( 7.8125e-6 23.4375e-6 70.3125e-6 117.1875e-6 )
set stops = ( 23.4375e-6 70.3125e-6 117.1875e-6 164.0625e-6 )
let w = 1
while w <= 4
  set name = $windows[$&w]
  let inside = (time >= $starts[$&w]) * (time <= $stops[$&w])
  let outside = 1 - inside
  foreach node inp inn
    let lo = vecmin(v($node) * inside + 10 * outside)
    let hi = vecmax(v($node) * inside - 10 * outside)
    echo "input $name $node $&lo $&hi" >> overload_stress.txt
  end

  foreach side p n
    set b = xdut.xboot$side
    set table = ( xchg {$b}.vb {$b}.g vdda xtop {$b}.g {$b}.x {$b}.vb xxh {$b}.x {$b}.g {$b}.vb )
    set table = ( $table xxl {$b}.x xdut.smp {$b}.nx xxpd {$b}.nx xdut.pdab {$b}.vbb )
    set table = ( $table xxg {$b}.x {$b}.g {$b}.vbb xin in$side {$b}.g {$b}.vbb )
    set table = ( $table xprot {$b}.g vdda {$b}.ng xoff {$b}.ng xdut.smpb ground )
    set table = ( $table xoffpd {$b}.ng xdut.pda ground xbot {$b}.vbb {$b}.dis ground )
    set table = ( $table xclamp {$b}.g vdda {$b}.gl xdisp1 {$b}.dp xdut.smp vdda )
    set table = ( $table xdisp2 {$b}.dis {$b}.gl {$b}.dp xdisn1 {$b}.dis xdut.smp ground )
    set table = ( $table xdisn2 {$b}.dis {$b}.gl ground )
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set table = ( $table xs$k in$side {$b}.g xdut.u$side$k )
    end

    let i = 0
    while i < 31
      let j = 4 * i + 1
      set device = $table[$&j]
      let j = j + 1
      set drain = $table[$&j]
      let j = j + 1
      set gate = $table[$&j]
      let j = j + 1
      set source = $table[$&j]
      let gs = (v($gate) - v($source)) * inside
      let gd = (v($gate) - v($drain)) * inside
      let ds = (v($drain) - v($source)) * inside
      let gs_hi = vecmax(gs - 10 * outside)
      let gs_lo = vecmin(gs + 10 * outside)
      let gd_hi = vecmax(gd - 10 * outside)
      let gd_lo = vecmin(gd + 10 * outside)
      let ds_hi = vecmax(ds - 10 * outside)
      let ds_lo = vecmin(ds + 10 * outside)
      echo "stress $name $side $device $drain $gate $source $&gs_hi $&gs_lo $&gd_hi $&gd_lo $&ds_hi $&ds_lo" >> overload_stress.txt
      let i = i + 1
    end
  end
  let w = w + 1
end

linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
wrdata overload.dat v(code3) v(code2) v(code1) v(code0) v(valid) v(inp) v(inn)
.endc
.end
