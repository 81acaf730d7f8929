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
.csparam t_pd_again = {t_pd_again}
.csparam ref_high = {vrefp}
.csparam ref_low = {vrefn}
.csparam samples = {t_stop/(16*tick)}

* The sequencer starts on the third clock rise after release.
.param t_start = {5.25n + 9*tick}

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

* Each CLK16 edge is simulated in steps of at most 20 ps. The grid source puts a breakpoint every
* 20 ps from 40 ps before each edge to 60 ps after it. A 20 ps limit on the whole run did not
* finish within 10 minutes at tt.
vgrid grid 0 pwl(0 0 2.00n 0 2.02n 0 2.04n 0 2.06n 0 2.08n 0 2.10n 0 2.12n 0 2.14n 0 2.16n 0 2.18n
+ 0 2.20n 0 2.22n 0 2.24n 0 2.26n 0 2.28n 0 2.30n 0 2.32n 0 2.34n 0 2.36n 0 2.38n 0 2.40n 0 2.42n 0
+ 2.44n 0 2.46n 0 2.48n 0 2.50n 0 2.52n 0 2.54n 0 2.56n 0 2.58n 0 2.60n 0 {tick/2} 0) r=0 td=2.96n
rgrid grid 0 1k

* comparator stand-in, swinging to VDDA as the comparator's output latch does
* Codes 5, 12, 3 in the wake window, then 9, and 11 in the sample that PD ends. CMP changes at
* the strobe after each decision. In the fifth sample it sits at exactly half VDDD across all
* four SAR edges, where a band between two thresholds would give X.
vcmp cmp_src 0 pwl(0 0 {t_start + 3.5*tick} 0 {t_start + 3.5*tick + 0.5n} {vdd}
+ {t_start + 4.5*tick} {vdd} {t_start + 4.5*tick + 0.5n} 0 {t_start + 5.5*tick} 0
+ {t_start + 5.5*tick + 0.5n} {vdd} {t_start + 6.5*tick} {vdd} {t_start + 6.5*tick + 0.5n} 0
+ {t_start + 18.5*tick} 0 {t_start + 18.5*tick + 0.5n} {vdd} {t_start + 20.5*tick} {vdd}
+ {t_start + 20.5*tick + 0.5n} 0 {t_start + 36.5*tick} 0 {t_start + 36.5*tick + 0.5n} {vdd}
+ {t_start + 38.5*tick} {vdd} {t_start + 38.5*tick + 0.5n} 0 {t_start + 50.5*tick} 0
+ {t_start + 50.5*tick + 0.5n} {vdd} {t_start + 51.5*tick} {vdd}
+ {t_start + 51.5*tick + 0.5n} 0 {t_start + 53.5*tick} 0 {t_start + 53.5*tick + 0.5n} {vdd}
+ {t_start + 54.5*tick} {vdd} {t_start + 54.5*tick + 0.5n} 0 {t_start + 66.5*tick} 0
+ {t_start + 66.5*tick + 0.5n} {vddd/2} {t_start + 70.5*tick} {vddd/2}
+ {t_start + 70.5*tick + 0.5n} 0 {t_start + 82.5*tick} 0 {t_start + 82.5*tick + 0.5n} {vdd}
+ {t_start + 83.5*tick} {vdd} {t_start + 83.5*tick + 0.5n} 0 {t_start + 84.5*tick} 0
+ {t_start + 84.5*tick + 0.5n} {vdd} {t_start + 86.5*tick} {vdd}
+ {t_start + 86.5*tick + 0.5n} 0)
rcmp cmp_src CMP 1k

xctrl VDDD VSSD CLK16 PD CMP SMP SMPB SMPT SMPTB INT INTB FFS FFSB FFH FFHB TOPRST TOPRSTB CMPCK
+ CMPCKB BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB NSS NSSB NSM NSMB NSR NSRB CF1 CF1B
+ CF2 CF2B IRST IRSTB PDA PDAB A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AB1 AB2 AB3 AB4
+ AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ B15 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15 CODE3 CODE2 CODE1 CODE0
+ VALID OVL ctrl

* next-stage gate loads, NMOS on each true line and PMOS on its complement
.subckt gate_load G GB VDDD VSSD wn=1u wp=1u
xn VSSD G VSSD VSSD sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp VDDD GB VDDD VDDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends gate_load

* tens of switch gates
xload_smp SMP SMPB VDDD VSSD gate_load wn=20u wp=20u
xload_int INT INTB VDDD VSSD gate_load wn=20u wp=20u
xload_ffs FFS FFSB VDDD VSSD gate_load wn=20u wp=20u
xload_ffh FFH FFHB VDDD VSSD gate_load wn=20u wp=20u
xload_toprst TOPRST TOPRSTB VDDD VSSD gate_load wn=20u wp=20u

* top-plate switches of int1 and int2
xload_smpt SMPT SMPTB VDDD VSSD gate_load wn=6u wp=6u

* StrongARM clock devices
xload_cmpck CMPCK CMPCKB VDDD VSSD gate_load wn=6u wp=6u

* a few switch gates
xload_bit3 BIT3 BIT3B VDDD VSSD gate_load wn=4u wp=4u
xload_bit2 BIT2 BIT2B VDDD VSSD gate_load wn=4u wp=4u
xload_bit1 BIT1 BIT1B VDDD VSSD gate_load wn=4u wp=4u
xload_bit0 BIT0 BIT0B VDDD VSSD gate_load wn=4u wp=4u
xload_half HALF HALFB VDDD VSSD gate_load wn=4u wp=4u
xload_nss NSS NSSB VDDD VSSD gate_load wn=4u wp=4u
xload_nsm NSM NSMB VDDD VSSD gate_load wn=4u wp=4u
xload_nsr NSR NSRB VDDD VSSD gate_load wn=4u wp=4u
xload_cf1 CF1 CF1B VDDD VSSD gate_load wn=4u wp=4u
xload_cf2 CF2 CF2B VDDD VSSD gate_load wn=4u wp=4u
xload_irst IRST IRSTB VDDD VSSD gate_load wn=4u wp=4u

* unit switches of dac15, one NMOS and one PMOS on each select pair
xload_a1 A1 AB1 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a2 A2 AB2 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a3 A3 AB3 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a4 A4 AB4 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a5 A5 AB5 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a6 A6 AB6 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a7 A7 AB7 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a8 A8 AB8 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a9 A9 AB9 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a10 A10 AB10 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a11 A11 AB11 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a12 A12 AB12 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a13 A13 AB13 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a14 A14 AB14 VDDD VSSD gate_load wn=0.5u wp=1u
xload_a15 A15 AB15 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b1 B1 BB1 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b2 B2 BB2 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b3 B3 BB3 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b4 B4 BB4 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b5 B5 BB5 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b6 B6 BB6 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b7 B7 BB7 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b8 B8 BB8 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b9 B9 BB9 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b10 B10 BB10 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b11 B11 BB11 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b12 B12 BB12 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b13 B13 BB13 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b14 B14 BB14 VDDD VSSD gate_load wn=0.5u wp=1u
xload_b15 B15 BB15 VDDD VSSD gate_load wn=0.5u wp=1u

* power-down gates of the blocks
xload_pda PDA PDAB VDDD VSSD gate_load wn=10u wp=10u

.save v(CLK16) v(PD) v(CMP) v(SMP) v(SMPB) v(SMPT) v(SMPTB) v(INT) v(INTB) v(FFS) v(FFSB) v(FFH)
+ v(FFHB) v(TOPRST) v(TOPRSTB) v(CMPCK) v(CMPCKB) v(BIT3) v(BIT3B) v(BIT2) v(BIT2B) v(BIT1)
+ v(BIT1B) v(BIT0) v(BIT0B) v(HALF) v(HALFB) v(NSS) v(NSSB) v(NSM) v(NSMB) v(NSR) v(NSRB) v(CF1)
+ v(CF1B) v(CF2) v(CF2B) v(IRST) v(IRSTB) v(PDA) v(PDAB) v(A1) v(A2) v(A3) v(A4) v(A5) v(A6) v(A7)
+ v(A8) v(A9) v(A10) v(A11) v(A12) v(A13) v(A14) v(A15) v(AB1) v(AB2) v(AB3) v(AB4) v(AB5) v(AB6)
+ v(AB7) v(AB8) v(AB9) v(AB10) v(AB11) v(AB12) v(AB13) v(AB14) v(AB15) v(B1) v(B2) v(B3) v(B4)
+ v(B5) v(B6) v(B7) v(B8) v(B9) v(B10) v(B11) v(B12) v(B13) v(B14) v(B15) v(BB1) v(BB2) v(BB3)
+ v(BB4) v(BB5) v(BB6) v(BB7) v(BB8) v(BB9) v(BB10) v(BB11) v(BB12) v(BB13) v(BB14) v(BB15)
+ v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VALID) v(OVL)

.control
set num_threads=1
tran 1n 6.6u
rusage trantime tranpoints traniter

* digital nodes for the post script
eprvcd xctrl.d_pd xctrl.d_cmp xctrl.d_clk xctrl.d_ovl xctrl.d_valid xctrl.d_code3 xctrl.d_code2
+ xctrl.d_code1 xctrl.d_code0 xctrl.d_irst xctrl.d_cf2 xctrl.d_cf1 xctrl.d_half xctrl.d_nsr xctrl.d_nsm
+ xctrl.d_nss xctrl.d_cmpck xctrl.d_toprst xctrl.d_ffh xctrl.d_ffs xctrl.d_int xctrl.d_smpt
+ xctrl.d_smp xctrl.d_bit3 xctrl.d_bit2 xctrl.d_bit1 xctrl.d_bit0 xctrl.d_a1 xctrl.d_a2 xctrl.d_a3
+ xctrl.d_a4 xctrl.d_a5 xctrl.d_a6 xctrl.d_a7 xctrl.d_a8 xctrl.d_a9 xctrl.d_a10 xctrl.d_a11
+ xctrl.d_a12 xctrl.d_a13 xctrl.d_a14 xctrl.d_a15 xctrl.d_ab1 xctrl.d_ab2 xctrl.d_ab3 xctrl.d_ab4
+ xctrl.d_ab5 xctrl.d_ab6 xctrl.d_ab7 xctrl.d_ab8 xctrl.d_ab9 xctrl.d_ab10 xctrl.d_ab11
+ xctrl.d_ab12 xctrl.d_ab13 xctrl.d_ab14 xctrl.d_ab15 xctrl.d_b1 xctrl.d_b2 xctrl.d_b3 xctrl.d_b4
+ xctrl.d_b5 xctrl.d_b6 xctrl.d_b7 xctrl.d_b8 xctrl.d_b9 xctrl.d_b10 xctrl.d_b11 xctrl.d_b12
+ xctrl.d_b13 xctrl.d_b14 xctrl.d_b15 xctrl.d_bb1 xctrl.d_bb2 xctrl.d_bb3 xctrl.d_bb4 xctrl.d_bb5
+ xctrl.d_bb6 xctrl.d_bb7 xctrl.d_bb8 xctrl.d_bb9 xctrl.d_bb10 xctrl.d_bb11 xctrl.d_bb12
+ xctrl.d_bb13 xctrl.d_bb14 xctrl.d_bb15 > ctrl_cosim.vcd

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
meas tran edge when v(SMPT)=$&vh rise=1 td=$&t_release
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
meas tran edge when v(SMPTB)=$&vh fall=1 td=$&t_release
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
meas tran edge when v(SMPT)=$&vh fall=1 td=$&t_release
let position = 7.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(SMPTB)=$&vh rise=1 td=$&t_release
let position = 7.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(SMP)=$&vh fall=1 td=$&t_release
let position = 8.0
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
let position = 15.5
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
meas tran edge when v(SMPT)=$&vh fall=4 td=$&t_release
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
meas tran edge when v(SMP)=$&vh fall=4 td=$&t_release
let position = 56.0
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
let position = 63.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end
let edge = -1
meas tran edge when v(VALID)=$&vh rise=3 td=$&t_release
let position = 86.5
if edge < 0
  let missing = missing + 1
else
  let error = abs(edge - t0 - position * tick)
  if error > edge_err
    let edge_err = error
  end
end

* top plate ahead of the input side in the fourth sample
let smpt_fall = -1
let smp_fall = -1
meas tran smpt_fall when v(SMPT)=$&vh fall=4 td=$&t_release
meas tran smp_fall when v(SMP)=$&vh fall=4 td=$&t_release
if smpt_fall < 0 or smp_fall < 0
  let missing = missing + 1
end

* longest time step on a CLK16 edge
let points = length(time)
let t_now = time[1,points-1]
let t_before = time[0,points-2]
let clk_now = v(CLK16)[1,points-1]
let clk_before = v(CLK16)[0,points-2]
let on_edge = (clk_now gt 0.02*vh) * (clk_now lt 1.98*vh) + (clk_before gt 0.02*vh) * (clk_before lt 1.98*vh)
let clock_step = vecmax((t_now - t_before) * (on_edge gt 0))

* A and B of one unit above half supply at once
let both_high = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let overlap = vecmax((v(A$i) gt vh) * (v(B$i) gt vh))
  let both_high = both_high + overlap
end

* Break before make when PD ends the integration. Each unit's dead time runs from zero gate drive
* on the leaving switch to zero gate drive on the arriving one, with no credit for the threshold.
let bbm_units = 0
let bbm_dead = 1
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a_level = -1
  meas tran a_level find v(A$i) at=$&t_pd_again
  if a_level > vh
    let p_off = -1
    let p_on = -1
    let n_off = -1
    let n_on = -1
    meas tran p_off when v(AB$i)=$&ref_high rise=1 td=$&t_pd_again
    meas tran p_on when v(B$i)=$&ref_low rise=1 td=$&t_pd_again
    meas tran n_off when v(A$i)=$&ref_low fall=1 td=$&t_pd_again
    meas tran n_on when v(BB$i)=$&ref_high fall=1 td=$&t_pd_again
    if p_off < 0 or p_on < 0 or n_off < 0 or n_on < 0
      let missing = missing + 1
    else
      let bbm_units = bbm_units + 1
      let dead = p_on - p_off
      if n_on - n_off < dead
        let dead = n_on - n_off
      end
      if dead < bbm_dead
        let bbm_dead = dead
      end
    end
  end
end
if bbm_units < 1
  let missing = missing + 1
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
  foreach node SMP SMPT INT FFS FFH TOPRST CMPCK NSS NSM NSR IRST HALF BIT2 BIT1 BIT0 CF1B CF2B BIT3B PDAB
    let level = vecmax(v($node) * inside)
    if level > vh
      let safe_errors = safe_errors + 1
    end
  end
  foreach node OVL CODE3 CODE2 CODE1 CODE0 VALID A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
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
  foreach node SMPB SMPTB INTB FFSB FFHB TOPRSTB CMPCKB NSSB NSMB NSRB IRSTB HALFB BIT2B BIT1B BIT0B CF1 CF2 BIT3 PDA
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
  let smpt_lead_ns = (smp_fall - smpt_fall) * 1e9
  let bbm_dead_ps = bbm_dead * 1e12
  let clock_step_ps = clock_step * 1e12
  echo "clock_step_ps = $&clock_step_ps"
  echo "edge_err_ns = $&edge_err_ns"
  echo "smpt_lead_ns = $&smpt_lead_ns"
  echo "both_high = $&both_high"
  echo "bbm_units = $&bbm_units"
  echo "bbm_dead_ps = $&bbm_dead_ps"
  echo "safe_errors = $&safe_errors"
end
echo "cosim_samples = $&samples"
.endc
.end
