idd: whole modulator converting a zero input at the typical corner, analog supply and reference currents
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

iin inn inp dc 0

.control
set num_threads=1
save i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
tran 7.62939n 16u 0 30n
wrdata idd.dat i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
.endc
.end
