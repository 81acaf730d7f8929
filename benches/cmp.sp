* comparator decision time, output overlaps, metastable point, offset and pair ratio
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
* Each run makes two decisions. The first, on base + kick, leaves the latch in the other state,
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

* power-up state of the SR latch
.ic v(outp)=0

.control
set num_threads=1
option method=gear reltol=1e-4 numdgt=8
save v(ck) v(outp) v(outn) v(vddd) i(vdda) v(xdut.setb) v(xdut.resetb) v(xdut.ol) v(xdut.or) v(xdut.olb) v(xdut.orb)
* Vectors belong to the plot of the last analysis, so the state between runs is kept in variables.
set stop = 152.6e-9

* decision time at 10 uV to 10 mV, each after a 10 mV decision the other way
set slowest = 0
set both_low = 0
set set_reset = 0
set charge = 0
foreach uv 10 100 1000 10000
  set worst = 0
  foreach direction 1 -1
    let base = $uv * 1e-6 * $direction
    let kick = -(10e-3 + $uv * 1e-6) * $direction
    alter vbase dc = $&base
    alter vkick dc = $&kick
    tran 0.01n $stop
    let half = 0.5 * v(vddd)[0]
    let tclock = -1
    let tup = -1
    let tdown = -1
    meas tran tclock when v(ck)=$&half rise=2
    if $direction > 0
      meas tran tup when v(outp)=$&half rise=1 from=70e-9
      meas tran tdown when v(outn)=$&half fall=1 from=70e-9
    else
      meas tran tup when v(outn)=$&half rise=1 from=70e-9
      meas tran tdown when v(outp)=$&half fall=1 from=70e-9
    end
    if tclock < 0 or tup < tclock or tdown < tclock
      echo "cmp: no decision within the evaluation phase"
      quit 1
    end
    let delay = max(max(tup, tdown) - tclock, $worst)
    set worst = $&delay

    * time with both outputs low, and with set and reset asserted together
    let both = (v(outp) lt half) * (v(outn) lt half)
    let asserted = (v(xdut.setb) lt half) * (v(xdut.resetb) lt half)
    let low_time = $both_low + integ(both)[length(both) - 1]
    let asserted_time = $set_reset + integ(asserted)[length(asserted) - 1]
    set both_low = $&low_time
    set set_reset = $&asserted_time

    * supply charge of the strobe on base and its reset
    let strobe_charge = 1
    let start = tclock - 1e-9
    meas tran strobe_charge integ i(vdda) from=$&start to=$stop
    if strobe_charge > 0
      echo "cmp: no supply charge measured"
      quit 1
    end
    let worst_charge = max(-strobe_charge, $charge)
    set charge = $&worst_charge
  end
  let worst_ns = $worst * 1e9
  echo "t_decide_{$uv}uv_ns = $&worst_ns"
  let slowest_time = max($worst, $slowest)
  set slowest = $&slowest_time
end
let t_decide_ns = $slowest * 1e9
let slack_ns = 30.52 - t_decide_ns
let both_low_ns = $both_low * 1e9
let set_reset_ns = $set_reset * 1e9
let strobe_charge_fc = $charge * 1e15
echo "t_decide_ns = $&t_decide_ns"
echo "slack_ns = $&slack_ns"
echo "both_low_ns = $&both_low_ns"
echo "set_reset_ns = $&set_reset_ns"
echo "strobe_charge_fc = $&strobe_charge_fc"

* trip points by bisection with the 4x pair at 0, +4 and -4 mV
set stop = 122.08e-9
set sample = 121e-9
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

* metastable point with the clock held high and equal inputs
* The buffers must read both latch outputs high there, so that no set or reset follows.
let supply = v(vddd)[0]
alter vbase dc = 0
alter vkick dc = 0
alter vsecond dc = 0
alter @vclk[pulse] = [ $&supply $&supply 30.52n 0.2n 0.2n 30.32n 61.04n ]
op
let meta_cm_v = 0.5 * (v(xdut.ol) + v(xdut.or))
let meta_buffer_v = max(v(xdut.olb), v(xdut.orb))
echo "meta_cm_v = $&meta_cm_v"
echo "meta_buffer_v = $&meta_buffer_v"
.endc
.end
