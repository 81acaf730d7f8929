* comparator on floating inputs, clocked and switched as in the modulator
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/strongarm.sp

* simulator settings
* Tighter than the modulator decks. With theirs (reltol 1e-3, chgtol 1e-14, xtrtol 7) the steps outgrow
* the latch's regeneration time constant on the smallest inputs, and 3, 15 and 7 of the 51 came out wrong
* at tt, ss_cold and ff_hot, all on the 10 uV and 100 uV strobes. With chgtol 1e-13, before the loads
* behind the latch, it was 1, 14 and 21.
.options method=trap reltol=1e-4 rshunt=1e10 xtrtol=1 chgtol=1e-14 itl4=50

* supplies, VCM with 50 Ohm and 100 nF off chip
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
cvcm vcm 0 100n

* clock and input switches from bridges through kit inverters
* A cycle is three ticks. The switches track from tick 0.1 to 2.0 and the strobe is high from
* tick 2.5 to 3.0, where the logic reads CMP.
.model bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=200p t_fall=200p)
vstrobe strobe_s 0 pulse(0 {vddd} 152.588n 1n 1n 29.5176n 183.1056n)
vtrack track_s 0 pulse(0 {vddd} 6.10352n 1n 1n 114.96704n 183.1056n)
ain [strobe_s track_s] [strobe_d track_d] bridge_in
aout [strobe_d track_d] [strobe_r track_r] bridge_out
xckb ckb strobe_r vddd 0 sg13g2_inv_4
xck ck ckb vddd 0 sg13g2_inv_4
xtrackb trackb track_r vddd 0 sg13g2_inv_4
xtrack track trackb vddd 0 sg13g2_inv_4
cw_ck ck 0 20f ; estimated wire load
cw_ckb ckb 0 20f ; estimated wire load
cw_track track 0 10f ; estimated wire load
cw_trackb trackb 0 10f ; estimated wire load

* differential input of alternating sign, 10 uV to 10 mV
* Each of the four sizes follows each of the four, in both signs, over 51 strobes.
vinput input 0 pwl(0 0 3.0518n 0 4.0518n 1e-05 186.1574n 1e-05 187.1574n -1e-05 369.2630n -1e-05 
+ 370.2630n 0.0001 552.3686n 0.0001 553.3686n -1e-05 735.4742n -1e-05 736.4742n 0.001 918.5798n 0.001 
+ 919.5798n -1e-05 1101.6854n -1e-05 1102.6854n 0.01 1284.7910n 0.01 1285.7910n -0.0001 1467.8966n -0.0001 
+ 1468.8966n 0.0001 1651.0022n 0.0001 1652.0022n -0.001 1834.1078n -0.001 1835.1078n 0.0001 2017.2134n 0.0001 
+ 2018.2134n -0.01 2200.3190n -0.01 2201.3190n 0.001 2383.4246n 0.001 2384.4246n -0.001 2566.5302n -0.001 
+ 2567.5302n 0.01 2749.6358n 0.01 2750.6358n -0.01 2932.7414n -0.01 2933.7414n 1e-05 3115.8470n 1e-05 
+ 3116.8470n -1e-05 3298.9526n -1e-05 3299.9526n 1e-05 3482.0582n 1e-05 3483.0582n -0.0001 3665.1638n -0.0001 
+ 3666.1638n 1e-05 3848.2694n 1e-05 3849.2694n -0.001 4031.3750n -0.001 4032.3750n 1e-05 4214.4806n 1e-05 
+ 4215.4806n -0.01 4397.5862n -0.01 4398.5862n 0.0001 4580.6918n 0.0001 4581.6918n -0.0001 4763.7974n -0.0001 
+ 4764.7974n 0.001 4946.9030n 0.001 4947.9030n -0.0001 5130.0086n -0.0001 5131.0086n 0.01 5313.1142n 0.01 
+ 5314.1142n -0.001 5496.2198n -0.001 5497.2198n 0.001 5679.3254n 0.001 5680.3254n -0.01 5862.4310n -0.01 
+ 5863.4310n 0.01 6045.5366n 0.01 6046.5366n -1e-05 6228.6422n -1e-05 6229.6422n 1e-05 6411.7478n 1e-05 
+ 6412.7478n -1e-05 6594.8534n -1e-05 6595.8534n 0.0001 6777.9590n 0.0001 6778.9590n -1e-05 6961.0646n -1e-05 
+ 6962.0646n 0.001 7144.1702n 0.001 7145.1702n -1e-05 7327.2758n -1e-05 7328.2758n 0.01 7510.3814n 0.01 
+ 7511.3814n -0.0001 7693.4870n -0.0001 7694.4870n 0.0001 7876.5926n 0.0001 7877.5926n -0.001 
+ 8059.6982n -0.001 8060.6982n 0.0001 8242.8038n 0.0001 8243.8038n -0.01 8425.9094n -0.01 8426.9094n 0.001 
+ 8609.0150n 0.001 8610.0150n -0.001 8792.1206n -0.001 8793.1206n 0.01 8975.2262n 0.01 8976.2262n -0.01 
+ 9158.3318n -0.01 9159.3318n 1e-05)
bs1p s1p 0 v = v(vcm) + 0.5*v(input)
bs1n s1n 0 v = v(vcm) - 0.5*v(input)

* 1 kOhm and a top-plate reset switch into the 1x pair, the same into the 4x pair from VCM
rs1p s1p a1p 1k
rs1n s1n a1n 1k
rs4p vcm a4p 1k
rs4n vcm a4n 1k
xn1p a1p track in1p 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the top-plate reset switch of nsq
xp1p a1p trackb in1p vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1n a1n track in1n 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1n a1n trackb in1n vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4p a4p track in4p 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4p a4p trackb in4p vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4n a4n track in4n 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4n a4n trackb in4n vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* floating top plates and CRES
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
* benches/cmp_float.py reads these vectors in this order.
save v(ck) v(outp) v(outn) v(input) v(xdut.setb) v(xdut.resetb)
tran 7.62939n 9.34u 0 30n
wrdata cmp_float.txt v(ck) v(outp) v(outn) v(input) v(xdut.setb) v(xdut.resetb)
.endc
.end
