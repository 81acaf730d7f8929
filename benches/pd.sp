pd: whole modulator in power-down from t = 0 with the clock running, then released at 6 us
.include $ROOT/benches/modulator.sp

* PD low after 6 us, so the bias reference branch shows its 5 uA as a known answer
vpd pd_s 0 pwl(0 {vddd} 6u {vddd} 6.002u 0)
rpd pd_s pd 1k

iin inn inp dc 0

.control
set num_threads=1
save i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
tran 7.62939n 9u 0 30n
wrdata pd.dat i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
.endc
.end
