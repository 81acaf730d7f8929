* ctrl_cosim: control logic through d_cosim
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/ctrl.sp

.param tick = 61.0352n
.param t_release = 0.4u
.param clock_pulses = 105
.param t_pd_again = 6.45u
.param t_stop = 6.6u
.csparam vh = {vddd/2}
.csparam tick = {tick}
.csparam t_release = {t_release}
.csparam samples = {t_stop/(16*tick)}

* supply
vddd vddd_src 0 {vddd}
rddd vddd_src VDDD 0.2
cddd VDDD 0 10n
vssd VSSD 0 0

* The clock stops at tick 15.5 of the sixth sample, and PD then rises again with the
* clock stopped and units on the references.
vclk clk_src 0 pulse(0 {vddd} 5n 0.5n 0.5n {tick/2 - 0.5n} {tick} {clock_pulses})
rclk clk_src CLK16 50
vpd pd_src 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 0.5n} 0 {t_pd_again} 0 {t_pd_again + 0.5n} {vddd})
rpd pd_src PD 1k

* comparator stand-in, off the clock grid so the codes vary
vcmp cmp_src 0 pulse(0 {vddd} 40n 0.5n 0.5n 80n 170n)
rcmp cmp_src CMP 1k

xctrl VDDD VSSD CLK16 PD CMP
+ SMP SMPB INT INTB FFS FFSB FFH FFHB TOPRST TOPRSTB CMPCK CMPCKB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB NSS NSSB
+ NSM NSMB NSR NSRB CF1 CF1B CF2 CF2B IRST IRSTB PDA PDAB
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12
+ A13 A14 A15 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6
+ B7 B8 B9 B10 B11 B12 B13 B14 B15 BB1 BB2 BB3
+ BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
+ CODE3 CODE2 CODE1 CODE0 VALID ctrl

* next-stage gate loads, NMOS on each true line and PMOS on its complement
.subckt gate_load G GB VDDD VSSD w=1u
xn VSSD G VSSD VSSD sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
xp VDDD GB VDDD VDDD sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
.ends gate_load

* tens of switch gates
xload_smp SMP SMPB VDDD VSSD gate_load w=20u
xload_int INT INTB VDDD VSSD gate_load w=20u
xload_ffs FFS FFSB VDDD VSSD gate_load w=20u
xload_ffh FFH FFHB VDDD VSSD gate_load w=20u
xload_toprst TOPRST TOPRSTB VDDD VSSD gate_load w=20u

* StrongARM clock devices
xload_cmpck CMPCK CMPCKB VDDD VSSD gate_load w=6u

* a few switch gates
xload_bit3 BIT3 BIT3B VDDD VSSD gate_load w=4u
xload_bit2 BIT2 BIT2B VDDD VSSD gate_load w=4u
xload_bit1 BIT1 BIT1B VDDD VSSD gate_load w=4u
xload_bit0 BIT0 BIT0B VDDD VSSD gate_load w=4u
xload_half HALF HALFB VDDD VSSD gate_load w=4u
xload_nss NSS NSSB VDDD VSSD gate_load w=4u
xload_nsm NSM NSMB VDDD VSSD gate_load w=4u
xload_nsr NSR NSRB VDDD VSSD gate_load w=4u
xload_cf1 CF1 CF1B VDDD VSSD gate_load w=4u
xload_cf2 CF2 CF2B VDDD VSSD gate_load w=4u
xload_irst IRST IRSTB VDDD VSSD gate_load w=4u

* two unit switches
xload_a1 A1 AB1 VDDD VSSD gate_load w=2u
xload_a2 A2 AB2 VDDD VSSD gate_load w=2u
xload_a3 A3 AB3 VDDD VSSD gate_load w=2u
xload_a4 A4 AB4 VDDD VSSD gate_load w=2u
xload_a5 A5 AB5 VDDD VSSD gate_load w=2u
xload_a6 A6 AB6 VDDD VSSD gate_load w=2u
xload_a7 A7 AB7 VDDD VSSD gate_load w=2u
xload_a8 A8 AB8 VDDD VSSD gate_load w=2u
xload_a9 A9 AB9 VDDD VSSD gate_load w=2u
xload_a10 A10 AB10 VDDD VSSD gate_load w=2u
xload_a11 A11 AB11 VDDD VSSD gate_load w=2u
xload_a12 A12 AB12 VDDD VSSD gate_load w=2u
xload_a13 A13 AB13 VDDD VSSD gate_load w=2u
xload_a14 A14 AB14 VDDD VSSD gate_load w=2u
xload_a15 A15 AB15 VDDD VSSD gate_load w=2u
xload_b1 B1 BB1 VDDD VSSD gate_load w=2u
xload_b2 B2 BB2 VDDD VSSD gate_load w=2u
xload_b3 B3 BB3 VDDD VSSD gate_load w=2u
xload_b4 B4 BB4 VDDD VSSD gate_load w=2u
xload_b5 B5 BB5 VDDD VSSD gate_load w=2u
xload_b6 B6 BB6 VDDD VSSD gate_load w=2u
xload_b7 B7 BB7 VDDD VSSD gate_load w=2u
xload_b8 B8 BB8 VDDD VSSD gate_load w=2u
xload_b9 B9 BB9 VDDD VSSD gate_load w=2u
xload_b10 B10 BB10 VDDD VSSD gate_load w=2u
xload_b11 B11 BB11 VDDD VSSD gate_load w=2u
xload_b12 B12 BB12 VDDD VSSD gate_load w=2u
xload_b13 B13 BB13 VDDD VSSD gate_load w=2u
xload_b14 B14 BB14 VDDD VSSD gate_load w=2u
xload_b15 B15 BB15 VDDD VSSD gate_load w=2u

* power-down gates of the blocks
xload_pda PDA PDAB VDDD VSSD gate_load w=10u

.save v(CLK16) v(PD) v(SMP) v(SMPB) v(INT) v(INTB) v(FFS) v(FFSB) v(FFH) v(FFHB)
+ v(TOPRST) v(TOPRSTB) v(CMPCK) v(CMPCKB) v(BIT3) v(BIT3B) v(BIT2) v(BIT2B) v(BIT1) v(BIT1B)
+ v(BIT0) v(BIT0B) v(HALF) v(HALFB) v(NSS) v(NSSB) v(NSM) v(NSMB) v(NSR) v(NSRB)
+ v(CF1) v(CF1B) v(CF2) v(CF2B) v(IRST) v(IRSTB) v(PDA) v(PDAB) v(A1) v(A2)
+ v(A3) v(A4) v(A5) v(A6) v(A7) v(A8) v(A9) v(A10) v(A11) v(A12)
+ v(A13) v(A14) v(A15) v(AB1) v(AB2) v(AB3) v(AB4) v(AB5) v(AB6) v(AB7)
+ v(AB8) v(AB9) v(AB10) v(AB11) v(AB12) v(AB13) v(AB14) v(AB15) v(B1) v(B2)
+ v(B3) v(B4) v(B5) v(B6) v(B7) v(B8) v(B9) v(B10) v(B11) v(B12)
+ v(B13) v(B14) v(B15) v(BB1) v(BB2) v(BB3) v(BB4) v(BB5) v(BB6) v(BB7)
+ v(BB8) v(BB9) v(BB10) v(BB11) v(BB12) v(BB13) v(BB14) v(BB15) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0) v(VALID)

.control
set num_threads=1
tran 1n 6.6u
rusage trantime

* Every measure starts from -1, because a failed one keeps its old value.
let missing = 0
let edge_err = 0
let t0 = -1
meas tran t0 when v(CLK16)=$&vh rise=3 td=$&t_release
if t0 < 0
  let missing = missing + 1
end

* table edges, each against its position in ticks after the start edge t0
let edge = -1
meas tran edge when v(B1)=$&vh fall=1 td=$&t_release
let position = 0.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(SMP)=$&vh rise=1 td=$&t_release
let position = 0.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(SMPB)=$&vh fall=1 td=$&t_release
let position = 0.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(TOPRST)=$&vh fall=1 td=$&t_release
let position = 1.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(FFS)=$&vh fall=1 td=$&t_release
let position = 1.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(FFH)=$&vh rise=1 td=$&t_release
let position = 2.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(CMPCK)=$&vh rise=1 td=$&t_release
let position = 2.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(CMPCK)=$&vh fall=1 td=$&t_release
let position = 3.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(INT)=$&vh rise=1 td=$&t_release
let position = 8.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(INT)=$&vh fall=1 td=$&t_release
let position = 16.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(IRST)=$&vh fall=1 td=$&t_release
let position = 48.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(CMPCK)=$&vh rise=16 td=$&t_release
let position = 53.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(CMPCK)=$&vh fall=16 td=$&t_release
let position = 54.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(NSS)=$&vh rise=1 td=$&t_release
let position = 54.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(VALID)=$&vh rise=1 td=$&t_release
let position = 54.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(NSM)=$&vh rise=2 td=$&t_release
let position = 55.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(INT)=$&vh fall=4 td=$&t_release
let position = 64.0
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end

* A and B of one unit above half supply at once
let both_high = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let overlap = vecmax((v(A$i) gt vh) * (v(B$i) gt vh))
  let both_high = both_high + overlap
end

* Safe state in three windows: PD high from t = 0 before the first clock edge, PD high with the
* clock running, and PD high again with the clock stopped.
let safe_errors = 0
foreach window 1 2 3
  if $window = 1
    let inside = (time ge 1n) * (time le 4n)
  end
  if $window = 2
    let inside = (time ge 0.2u) * (time le 0.39u)
  end
  if $window = 3
    let inside = (time ge 6.5u) * (time le 6.6u)
  end
  if vecmax(inside) < 1
    let missing = missing + 1
  end
  foreach node SMP INT FFS FFH TOPRST CMPCK NSS NSM NSR IRST HALF BIT2 BIT1 BIT0 CF1B CF2B BIT3B PDAB
    let level = vecmax(v($node) * inside)
    if level > vh
      let safe_errors = safe_errors + 1
    end
  end
  foreach node CODE3 CODE2 CODE1 CODE0 VALID A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
    let level = vecmax(v($node) * inside)
    if level > vh
      let safe_errors = safe_errors + 1
    end
  end
  foreach node BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
    let level = vecmax(v($node) * inside)
    if level > vh
      let safe_errors = safe_errors + 1
    end
  end
  foreach node SMPB INTB FFSB FFHB TOPRSTB CMPCKB NSSB NSMB NSRB IRSTB HALFB BIT2B BIT1B BIT0B CF1 CF2 BIT3 PDA
    let level = vecmin(v($node) * inside + 10 * (1 - inside))
    if level < vh
      let safe_errors = safe_errors + 1
    end
  end
  foreach node AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
    let level = vecmin(v($node) * inside + 10 * (1 - inside))
    if level < vh
      let safe_errors = safe_errors + 1
    end
  end
end

* A figure that could not be measured is left out, so the row fails rather than passes.
if missing > 0
  echo "error: $&missing measures failed"
else
  let edge_err_ns = edge_err * 1e9
  echo "edge_err_ns = $&edge_err_ns"
  echo "both_high = $&both_high"
  echo "safe_errors = $&safe_errors"
end
echo "cosim_samples = $&samples"
.endc
.end
