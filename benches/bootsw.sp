* bootstrapped switch: tracking error, on-resistance and device voltages
.include cells/sense.sp
.include cells/bootsw.sp

* supplies and references, 50 Ohm and 100 nF off chip
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvrefps vrefps 0 {vrefp}
rvrefp vrefps vrefp 50
cvrefp vrefp 0 100n
vvrefns vrefns 0 {vrefn}
rvrefn vrefns vrefn 50
cvrefn vrefn 0 100n
vvcms vcms 0 {vcm}
rvcm vcms vcm 50
cvcm vcm 0 100n
* the OTA input common mode that holds the unit top plates while sampling
vvcmis vcmis 0 0.2
rvcmi vcmis vcmi 50
cvcmi vcmi 0 100n

* sense current: 15 uA puts INP at 0.75 V and INN at 0.45 V, then zero for mid input
isense inn inp pwl(0 15u 2044.84n 15u 2045.84n 0)
xsense inp inn vcm 0 sense

* controls through kit inverters
* SMP tracks from tick 0.5 to 8.0. PRE stands in for the DAC phase, 8.5 to 16.0, and puts the
* P-side units on VREFN and the N-side units on VREFP, so each window starts 0.45 V away.
vsmp smps 0 pwl(0.00n 0 488.32n 0 488.52n {vddd} 946.12n {vddd} 946.32n 0 1464.96n 0 1465.16n {vddd} 1922.76n {vddd} 1922.96n 0 2441.60n 0 2441.80n {vddd} 2899.40n {vddd} 2899.60n 0)
vpre pres 0 pwl(0.00n {vddd} 457.80n {vddd} 458.00n 0 976.64n 0 976.84n {vddd} 1434.44n {vddd} 1434.64n 0 1953.28n 0 1953.48n {vddd} 2411.08n {vddd} 2411.28n 0 2929.92n 0 2930.12n {vddd})
vpd pds 0 pwl(0.00n 0 3387.72n 0 3387.92n {vddd})
xsmp1 smpi smps vddd 0 sg13g2_inv_1
xsmp2 smp smpi vddd 0 sg13g2_inv_4
xsmp3 smpb smp vddd 0 sg13g2_inv_4
xpre1 prei pres vddd 0 sg13g2_inv_1
xpre2 pre prei vddd 0 sg13g2_inv_4
xpre3 preb pre vddd 0 sg13g2_inv_4
xpd1 pdi pds vddd 0 sg13g2_inv_1
xpd2 pd pdi vddd 0 sg13g2_inv_4
xpd3 pdb pd vddd 0 sg13g2_inv_4

* both sides
xp inp outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 smp smpb pd pdb vdda 0 bootsw
xn inn outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 smp smpb pd pdb vdda 0 bootsw

* DAC units: 133 fF each with their top plates on VCMI and bottom-plate wire
xup1 vcmi outp1 cap_cmim w=9.363u l=9.363u
xrp1 outp1 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp1 outp1 0 5f
xup2 vcmi outp2 cap_cmim w=9.363u l=9.363u
xrp2 outp2 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp2 outp2 0 5f
xup3 vcmi outp3 cap_cmim w=9.363u l=9.363u
xrp3 outp3 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp3 outp3 0 5f
xup4 vcmi outp4 cap_cmim w=9.363u l=9.363u
xrp4 outp4 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp4 outp4 0 5f
xup5 vcmi outp5 cap_cmim w=9.363u l=9.363u
xrp5 outp5 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp5 outp5 0 5f
xup6 vcmi outp6 cap_cmim w=9.363u l=9.363u
xrp6 outp6 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp6 outp6 0 5f
xup7 vcmi outp7 cap_cmim w=9.363u l=9.363u
xrp7 outp7 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp7 outp7 0 5f
xup8 vcmi outp8 cap_cmim w=9.363u l=9.363u
xrp8 outp8 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp8 outp8 0 5f
xup9 vcmi outp9 cap_cmim w=9.363u l=9.363u
xrp9 outp9 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp9 outp9 0 5f
xup10 vcmi outp10 cap_cmim w=9.363u l=9.363u
xrp10 outp10 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp10 outp10 0 5f
xup11 vcmi outp11 cap_cmim w=9.363u l=9.363u
xrp11 outp11 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp11 outp11 0 5f
xup12 vcmi outp12 cap_cmim w=9.363u l=9.363u
xrp12 outp12 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp12 outp12 0 5f
xup13 vcmi outp13 cap_cmim w=9.363u l=9.363u
xrp13 outp13 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp13 outp13 0 5f
xup14 vcmi outp14 cap_cmim w=9.363u l=9.363u
xrp14 outp14 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp14 outp14 0 5f
xup15 vcmi outp15 cap_cmim w=9.363u l=9.363u
xrp15 outp15 pre vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp15 outp15 0 5f
xun1 vcmi outn1 cap_cmim w=9.363u l=9.363u
xrn1 outn1 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn1 outn1 0 5f
xun2 vcmi outn2 cap_cmim w=9.363u l=9.363u
xrn2 outn2 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn2 outn2 0 5f
xun3 vcmi outn3 cap_cmim w=9.363u l=9.363u
xrn3 outn3 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn3 outn3 0 5f
xun4 vcmi outn4 cap_cmim w=9.363u l=9.363u
xrn4 outn4 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn4 outn4 0 5f
xun5 vcmi outn5 cap_cmim w=9.363u l=9.363u
xrn5 outn5 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn5 outn5 0 5f
xun6 vcmi outn6 cap_cmim w=9.363u l=9.363u
xrn6 outn6 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn6 outn6 0 5f
xun7 vcmi outn7 cap_cmim w=9.363u l=9.363u
xrn7 outn7 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn7 outn7 0 5f
xun8 vcmi outn8 cap_cmim w=9.363u l=9.363u
xrn8 outn8 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn8 outn8 0 5f
xun9 vcmi outn9 cap_cmim w=9.363u l=9.363u
xrn9 outn9 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn9 outn9 0 5f
xun10 vcmi outn10 cap_cmim w=9.363u l=9.363u
xrn10 outn10 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn10 outn10 0 5f
xun11 vcmi outn11 cap_cmim w=9.363u l=9.363u
xrn11 outn11 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn11 outn11 0 5f
xun12 vcmi outn12 cap_cmim w=9.363u l=9.363u
xrn12 outn12 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn12 outn12 0 5f
xun13 vcmi outn13 cap_cmim w=9.363u l=9.363u
xrn13 outn13 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn13 outn13 0 5f
xun14 vcmi outn14 cap_cmim w=9.363u l=9.363u
xrn14 outn14 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn14 outn14 0 5f
xun15 vcmi outn15 cap_cmim w=9.363u l=9.363u
xrn15 outn15 preb vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn15 outn15 0 5f

* 2 uA out of one P-side unit near the end of the mid-input window, for the on-resistance
iron outp1 0 pwl(0 0 2655.24n 0 2656.24n 2u 2887.19n 2u 2888.19n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp) v(inn) v(outp1) v(outp15) v(outn1) v(outn15) v(xp.vb) v(xp.vbb) v(xp.g) v(xp.x) v(xp.nx) v(xp.ng)
+ v(xp.gl) v(xp.dp) v(xp.dis) v(xn.g) v(xn.dis) v(vdda) v(smp) v(smpb) v(pd) i(vdda)
tran 1n 5387.72n

* tracking error at the end of the second window, against the unloaded input before it
* A window of one nanosecond picks the value at a time, so no meas line prints extra names.
let before = (time ge 1457.86n) * (time le 1458.86n)
let last = (time ge 1921.26n) * (time le 1922.26n)
let inp_ref = vecmax(v(inp) * before)
let inn_ref = vecmax(v(inn) * before)
let worst = 0
foreach k 1 15
  let errp = vecmax(abs(v(outp$k) - inp_ref) * last)
  let errn = vecmax(abs(v(outn$k) - inn_ref) * last)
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
let window = (time ge 2880.09n) * (time le 2881.09n)
let drop = vecmax((v(inp) - v(outp1)) * window)
let ron_ohm = drop / 2e-6
echo "ron_ohm = $&ron_ohm"

* largest voltage between two terminals of a bootstrap device, gate to bulk left out
* Gate to bulk of the boosted NMOS devices reaches VDDA plus the input, but their channels
* are on at the input then, so the oxide sees VDDA.
let vmax = 0
let pair = vecmax(abs(v(xp.vb) - v(xp.g)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(vdda)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.vb) - v(vdda)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(xp.x)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.x) - v(xp.vb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.x) - v(smp)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.x) - v(xp.nx)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.nx) - v(xp.vbb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(xp.vbb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.x) - v(xp.vbb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(inp) - v(xp.g)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(xp.ng)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(vdda) - v(xp.ng)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(outp1)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(outp15)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.vb) - v(xp.vbb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.vbb) - v(xp.dis)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.vbb) - v(pd)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.ng) - 0))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(inp) - v(xp.vbb)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(inp) - v(outp1)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.g) - v(xp.gl)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.dis) - v(xp.gl)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.dp) - v(smp)))
if pair > vmax
  let vmax = pair
end
let pair = vecmax(abs(v(xp.dis) - v(smp)))
if pair > vmax
  let vmax = pair
end
let vmax_dev_v = vmax
echo "vmax_dev_v = $&vmax_dev_v"

* boosted gate over the input when vbb starts to fall, the larger of the two sides
* A negative value means the gate is already below the input, so the switches are off.
let half = vecmax(v(vdda)) / 2
meas tran tdisp when v(xp.dis)=$&half rise=1 from=1922.76n
meas tran tdisn when v(xn.dis)=$&half rise=1 from=1922.76n
let t1 = tdisp
let t2 = tdisn
meas tran gdisp find v(xp.g) at=$&t1
meas tran idisp find v(inp) at=$&t1
meas tran gdisn find v(xn.g) at=$&t2
meas tran idisn find v(inn) at=$&t2
let gate_over_in_v = gdisp - idisp
if gdisn - idisn > gate_over_in_v
  let gate_over_in_v = gdisn - idisn
end
echo "gate_over_in_v = $&gate_over_in_v"

* VDDA current of both sides, running and powered down
meas tran irun avg i(vdda) from=1434.44n to=3387.72n
meas tran ioff avg i(vdda) from=4387.72n to=5387.72n
let irun_ua = -irun * 1e6
let ipd_na = -ioff * 1e9
echo "irun_ua = $&irun_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
