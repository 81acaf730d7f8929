* comparator decision time, offset and pair ratio
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/strongarm.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, high in the second half of each tick
vclk clksrc 0 pulse(0 {vddd} 30.52n 0.2n 0.2n 30.32n 61.04n)
xclk1 clkb1 clksrc vddd 0 sg13g2_inv_1
xclk2 ck clkb1 vddd 0 sg13g2_inv_4
xclk3 ckb ck vddd 0 sg13g2_inv_4

* differential inputs
* Each run makes two decisions. The first, on base + kick, leaves the latch in a known state,
* and the second is on base alone.
vbase base 0 dc 0
vkick kick 0 dc 0
vshape shape 0 pulse(1 0 65.04n 1n 1n 1 2)
vsecond second 0 dc 0
bs1p s1p 0 v = vcm + 0.5*(v(base) + v(kick)*v(shape))
bs1n s1n 0 v = vcm - 0.5*(v(base) + v(kick)*v(shape))
bs4p s4p 0 v = vcm + 0.5*v(second)
bs4n s4n 0 v = vcm - 0.5*v(second)

* 1 kOhm into the top plate and CRES loads
rs1p s1p in1p 1k
rs1n s1n in1n 1k
rs4p s4p in4p 1k
rs4n s4n in4n 1k
cl1p in1p 0 850f
cl1n in1n 0 850f
cl4p in4p 0 800f
cl4n in4n 0 800f

* comparator, loaded by one logic gate an output
xdut in1p in1n in4p in4n ck ckb outp outn vdda 0 strongarm
xlp lp outp vddd 0 sg13g2_inv_1
xln ln outn vddd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4 numdgt=8
save v(ck) v(outp) v(outn) v(vddd)
* Vectors belong to the plot of the last analysis, so the state between runs is kept in variables.
set stop = 122.08e-9
set sample = 121e-9

* decision time for +0.1 and -0.1 mV after a 10 mV decision the other way
set slowest = 0
foreach direction 1 -1
  let base = 0.1e-3 * $direction
  let kick = -10.1e-3 * $direction
  alter vbase dc = $&base
  alter vkick dc = $&kick
  tran 0.02n $stop
  let half = 0.5 * v(vddd)[0]
  let tclock = -1
  let tout = -1
  meas tran tclock when v(ck)=$&half rise=2
  if $direction > 0
    meas tran tout when v(outp)=$&half rise=1 from=70e-9
  else
    meas tran tout when v(outn)=$&half rise=1 from=70e-9
  end
  if tclock < 0 or tout < tclock
    echo "cmp: no decision within the evaluation phase"
    quit 1
  end
  let delay = max(tout - tclock, $slowest)
  set slowest = $&delay
end
let t_decide_ns = $slowest * 1e9
echo "t_decide_ns = $&t_decide_ns"

* trip points by bisection with the 4x pair at 0, +4 and -4 mV
alter vkick dc = 0
foreach second 0 4e-3 -4e-3
  alter vsecond dc = $second
  set low = -40e-3
  set high = 40e-3
  foreach end $low $high
    alter vbase dc = $end
    tran 0.05n $stop
    let out = -1
    meas tran out find v(outp) at=$sample
    let above = out gt 0.5 * v(vddd)[0]
    let expected = $end gt 0
    if out < 0 or above ne expected
      echo "cmp: trip point outside -40 to +40 mV"
      quit 1
    end
  end
  repeat 12
    let middle = 0.5 * ($low + $high)
    set middle = $&middle
    alter vbase dc = $middle
    tran 0.05n $stop
    let out = -1
    meas tran out find v(outp) at=$sample
    if out < 0
      echo "cmp: output not found"
      quit 1
    end
    if out > 0.5 * v(vddd)[0]
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = 0.5 * ($low + $high)
  if $second = 0
    set trip_zero = $&trip
  end
  if $second > 0
    set trip_plus = $&trip
  end
  if $second < 0
    set trip_minus = $&trip
  end
end
let offset_mv = $trip_zero * 1e3
let pair_ratio = ($trip_minus - $trip_plus) / 8e-3
echo "offset_mv = $&offset_mv"
echo "pair_ratio = $&pair_ratio"
.endc
.end
