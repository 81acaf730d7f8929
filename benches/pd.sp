pd: whole modulator held in power-down from t = 0 with the clock running, analog supply and reference currents
.include $ROOT/benches/harness.sp
.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/hacmon.sp
.param pdlevel={vddd}

xbench vdda vdig ibias refp refn cmref clk16 pd harness

vpd pd_s 0 dc {pdlevel}
rpd pd_s pd 1k

iin inn inp dc 0
rsrc inp inn 1meg
csrc inp inn 0.5p

xdut inp inn clk16 pd ibias code3 code2 code1 code0 valid refp refn cmref vdda vdig 0 hacmon

* output pin loads
cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cloadv valid 0 20f

.control
set num_threads=1
save i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
tran 7.62939n 6u
wrdata pd.dat i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)

* the same bench with PD low: the bias reference branch must show its 5 uA
alterparam pdlevel=0
reset
tran 7.62939n 6u
wrdata pd_on.dat i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
.endc
.end
