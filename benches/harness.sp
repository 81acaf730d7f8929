* bench supplies, references, bias mirror and clock

.subckt harness VDDA VDIG IBIAS REFP REFN CMREF CLK16 PD

* supplies through their source resistance
vdda_src vdda_s 0 {vdd}
rdda vdda_s VDDA 0.5
cdda VDDA 0 1n
vddd_src vddd_s 0 {vddd}
rddd vddd_s VDIG 0.5
cddd VDIG 0 1n

* references, 50 ohm and an off-chip 100 nF each
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s REFP 50
crefp REFP 0 100n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s REFN 50
crefn REFN 0 100n
vcm_src vcm_s 0 {vcm}
rcm vcm_s CMREF 50
ccm CMREF 0 100n

* bias mirror on VDDA, reference branch gated by PD
* The 5 uA reference is the bench's own; it is switched off with PD so the branch draws nothing then.
xgate bias_src PD VDDA VDDA sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref bias_gate bias_gate bias_src VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout IBIAS bias_gate VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpull bias_gate pdb_bias VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vbias_meter bias_gate bias_sink 0
bref bias_sink 0 i = 5u * max(0, min(1, 1 - v(PD) / {vddd}))
rref bias_sink 0 100meg
xpdb pdb_bias PD VDIG 0 sg13g2_inv_1

* CLK16 with 1 ns edges
* The XSPICE square source marks its corners as temporary breakpoints, so the step lands on every edge
* (a sine clock let the logic see CLK16 up to 25 ns late) without the cut to a tenth that ngspice applies
* after each permanent breakpoint of a pulse source. A half tick with no logic event then takes 5 time
* points instead of 13.
aclk 0 clk_s clock16
.model clock16 square(cntl_array=[-1 1] freq_array=[16.384e6 16.384e6] out_low=0 out_high={vddd}
+ duty_cycle=0.5 rise_time=1n fall_time=1n)
rclk clk_s CLK16 50

.ends harness
