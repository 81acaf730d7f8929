pd: whole modulator in power-down from t = 0 with the clock running, at zero and full-scale input, then released at 12 us
.include $ROOT/benches/modulator.sp

* PD low after 12 us, so the bias reference branch shows its 5 uA as a known answer
vpd pd_s 0 pwl(0 {vddd} 12u {vddd} 12.002u 0)
rpd pd_s pd 1k

* replica current, zero to 6 us, then full scale
* The replica current keeps flowing in power-down, and at full scale it puts 0.6 V rather than 0.3 V
* across the off sampling switches. A copy of the sense pair at this corner sets it, as in mod_dc, and
* iload feeds the source's own 1 MOhm.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n pwl(0 0 6u 0 6.02u 0.6)
fin inn inp vsref -1
iload inn inp pwl(0 0 6u 0 6.02u 0.6u)

.control
set num_threads=1
save i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter) v(inp) v(inn)
tran 7.62939n 15u 0 30n
wrdata pd.dat i(v.xbench.vdda_src) i(v.xbench.vddd_src) i(v.xbench.vrefp_src) i(v.xbench.vrefn_src) i(v.xbench.vcm_src) i(v.xbench.vbias_meter)
wrdata pd_input.dat v(inp) v(inn)
.endc
.end
