* comparator trip points of the 1x and the 4x pair, for mismatch samples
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

* differential inputs on the common mode, half the difference each side
vcm1 cm1 0 {vcm}
vd1p s1p cm1 dc 0
vd1n s1n cm1 dc 0
vcm4 cm4 0 {vcm}
vd4p s4p cm4 dc 0
vd4n s4n cm4 dc 0

* 1 kOhm into the top plate and CRES loads
rs1p s1p in1p 1k
rs1n s1n in1n 1k
rs4p s4p in4p 1k
rs4n s4n in4n 1k
xcl1p in1p 0 cap_cmim w=23.5u l=23.5u ; 832 fF from 1.5 fF/um2 and 40 aF/um of edge, as the top plate's Cf, CDAC and wire
xcl1n in1n 0 cap_cmim w=23.5u l=23.5u
xcl4p in4p 0 cap_cmim w=22.7u l=22.7u ; 777 fF, as CRES and its wire
xcl4n in4n 0 cap_cmim w=22.7u l=22.7u

* comparator, loaded by one logic gate an output
xdut in1p in1n in4p in4n ck ckb outp outn vdda 0 strongarm
xlp lp outp vddd 0 sg13g2_inv_1
xln ln outn vddd 0 sg13g2_inv_1

* power-up state of the SR latch
.ic v(outp)=0

.control
set num_threads=1
option method=gear reltol=1e-4 numdgt=8
save v(outp) v(vddd)

* One strobe a run, read from the latched output as CK falls.
set stop = 61.04e-9

* Each pair is bisected with the other pair's input at zero. A search that never moved one end
* of its range has its trip point at or beyond that end, which fails the run.
foreach pair 1 4
  if $pair = 1
    set low = -30e-3
    set high = 30e-3
  else
    set low = -8e-3
    set high = 8e-3
  end
  set first_low = $low
  set first_high = $high

  repeat 11
    let middle = 0.5 * ($low + $high)
    set middle = $&middle
    let half = 0.5 * $middle
    let minus = -half
    alter vd{$pair}p dc = $&half
    alter vd{$pair}n dc = $&minus
    tran 0.05n $stop 0 0.1n
    let out = v(outp)[length(v(outp)) - 1]
    let supply = v(vddd)[0]
    if out gt 0.4 * supply and out lt 0.6 * supply
      echo "mm_cmp: no decision"
      quit 1
    end
    if out > 0.5 * supply
      set high = $middle
    else
      set low = $middle
    end
  end
  if $low = $first_low or $high = $first_high
    echo "mm_cmp: pair $pair trip point at the end of its range"
    quit 1
  end
  let trip_mv = 0.5e3 * ($low + $high)
  echo "offset_{$pair}x_mv = $&trip_mv"

  alter vd{$pair}p dc = 0
  alter vd{$pair}n dc = 0
end
.endc
.end
