* hacmon control: Icarus logic through d_cosim, kit drivers on VDDD
.subckt ctrl VDDD VSSD CLK16 PD CMP
+ SMP SMPB SMPT SMPTB INT INTB FFS FFSB FFH FFHB TOPRST TOPRSTB CMPCK CMPCKB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB
+ NSS NSSB NSM NSMB NSR NSRB CF1 CF1B CF2 CF2B IRST IRSTB PDA PDAB
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
+ CODE3 CODE2 CODE1 CODE0 VALID OVL

* logic
* Every input has one threshold at half supply. Between two thresholds adc_bridge gives X at each
* time point that lands there, and Verilog counts 0 to X and X to 1 as two clock edges.
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
* The outputs follow an input event by 100 ps, about a flop and a buffer. With 1 ps the analog
* solver restarted its step near a picosecond after every output event, 5% more time points.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hacmon_ctrl.vvp"] delay=100e-12
ain [PD CMP CLK16] [d_pd d_cmp d_clk] ctrl_in
alogic [d_pd d_cmp d_clk]
+ [d_ovl d_valid d_code3 d_code2 d_code1 d_code0 d_irst d_cf2 d_cf1 d_half d_nsr d_nsm d_nss
+ d_cmpck d_toprst d_ffh d_ffs d_int d_smpt d_smp d_bit3 d_bit2 d_bit1 d_bit0
+ d_ab15 d_ab14 d_ab13 d_ab12 d_ab11 d_ab10 d_ab9 d_ab8 d_ab7 d_ab6 d_ab5 d_ab4 d_ab3 d_ab2 d_ab1
+ d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1
+ d_bb15 d_bb14 d_bb13 d_bb12 d_bb11 d_bb10 d_bb9 d_bb8 d_bb7 d_bb6 d_bb5 d_bb4 d_bb3 d_bb2 d_bb1
+ d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1]
+ ctrl_logic

* phase lines, code and status outputs
* The phase bridges' edges take 200 ps, like the kit cells' own. The code outputs and OVL drive pins,
* not switch gates, so they come straight from the bridge.
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)
aout
+ [d_ovl d_valid d_code3 d_code2 d_code1 d_code0 d_irst d_cf2 d_cf1 d_half d_nsr d_nsm d_nss
+ d_cmpck d_toprst d_ffh d_ffs d_int d_smpt d_smp d_bit3 d_bit2 d_bit1 d_bit0]
+ [OVL VALID CODE3 CODE2 CODE1 CODE0 r_irst r_cf2 r_cf1 r_half r_nsr r_nsm r_nss r_cmpck r_toprst
+ r_ffh r_ffs r_int r_smpt r_smp r_bit3 r_bit2 r_bit1 r_bit0]
+ ctrl_out

* DWA unit selects
* The unit switches take their gates straight from the bridges, the true lines on NMOS and the
* complements on PMOS. Every turn-off edge takes 100 ps and every turn-on edge 400 ps, so the
* switch that leaves a reference is off before the other switch of its unit conducts, also when
* PD ends an integration.
.model ctrl_sel dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=400p t_fall=100p)
.model ctrl_selb dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=400p)
asel
+ [d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1
+ d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1]
+ [A15 A14 A13 A12 A11 A10 A9 A8 A7 A6 A5 A4 A3 A2 A1
+ B15 B14 B13 B12 B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1]
+ ctrl_sel
aselb
+ [d_ab15 d_ab14 d_ab13 d_ab12 d_ab11 d_ab10 d_ab9 d_ab8 d_ab7 d_ab6 d_ab5 d_ab4 d_ab3 d_ab2 d_ab1
+ d_bb15 d_bb14 d_bb13 d_bb12 d_bb11 d_bb10 d_bb9 d_bb8 d_bb7 d_bb6 d_bb5 d_bb4 d_bb3 d_bb2 d_bb1]
+ [AB15 AB14 AB13 AB12 AB11 AB10 AB9 AB8 AB7 AB6 AB5 AB4 AB3 AB2 AB1
+ BB15 BB14 BB13 BB12 BB11 BB10 BB9 BB8 BB7 BB6 BB5 BB4 BB3 BB2 BB1]
+ ctrl_selb

* Each phase is its bridge output inverted twice, so the complement leads the true line by
* one inverter and no bridge drives a shared phase line.

* sampling and integration phases, tens of switch gates each
xsmpb SMPB r_smp VDDD VSSD sg13g2_inv_4
xsmp SMP SMPB VDDD VSSD sg13g2_inv_4
xsmptb SMPTB r_smpt VDDD VSSD sg13g2_inv_4
xsmpt SMPT SMPTB VDDD VSSD sg13g2_inv_4
xintb INTB r_int VDDD VSSD sg13g2_inv_4
xint INT INTB VDDD VSSD sg13g2_inv_4
xffsb FFSB r_ffs VDDD VSSD sg13g2_inv_4
xffs FFS FFSB VDDD VSSD sg13g2_inv_4
xffhb FFHB r_ffh VDDD VSSD sg13g2_inv_4
xffh FFH FFHB VDDD VSSD sg13g2_inv_4
xtoprstb TOPRSTB r_toprst VDDD VSSD sg13g2_inv_4
xtoprst TOPRST TOPRSTB VDDD VSSD sg13g2_inv_4

* comparator clock, inv_4 for a sharp StrongARM edge
xcmpckb CMPCKB r_cmpck VDDD VSSD sg13g2_inv_4
xcmpck CMPCK CMPCKB VDDD VSSD sg13g2_inv_4

* CDAC bits, a few switch gates each
xbit3b BIT3B r_bit3 VDDD VSSD sg13g2_inv_2
xbit3 BIT3 BIT3B VDDD VSSD sg13g2_inv_2
xbit2b BIT2B r_bit2 VDDD VSSD sg13g2_inv_2
xbit2 BIT2 BIT2B VDDD VSSD sg13g2_inv_2
xbit1b BIT1B r_bit1 VDDD VSSD sg13g2_inv_2
xbit1 BIT1 BIT1B VDDD VSSD sg13g2_inv_2
xbit0b BIT0B r_bit0 VDDD VSSD sg13g2_inv_2
xbit0 BIT0 BIT0B VDDD VSSD sg13g2_inv_2

* half step and noise shaping, a few switch gates each
xhalfb HALFB r_half VDDD VSSD sg13g2_inv_2
xhalf HALF HALFB VDDD VSSD sg13g2_inv_2
xnssb NSSB r_nss VDDD VSSD sg13g2_inv_2
xnss NSS NSSB VDDD VSSD sg13g2_inv_2
xnsmb NSMB r_nsm VDDD VSSD sg13g2_inv_2
xnsm NSM NSMB VDDD VSSD sg13g2_inv_2
xnsrb NSRB r_nsr VDDD VSSD sg13g2_inv_2
xnsr NSR NSRB VDDD VSSD sg13g2_inv_2

* CMFB phases and integrator reset, switches of both OTAs
xcf1b CF1B r_cf1 VDDD VSSD sg13g2_inv_2
xcf1 CF1 CF1B VDDD VSSD sg13g2_inv_2
xcf2b CF2B r_cf2 VDDD VSSD sg13g2_inv_2
xcf2 CF2 CF2B VDDD VSSD sg13g2_inv_2
xirstb IRSTB r_irst VDDD VSSD sg13g2_inv_2
xirst IRST IRSTB VDDD VSSD sg13g2_inv_2

* Power-down is buffered straight from the pin, so it acts with the clock stopped and before
* the logic has seen an edge. inv_4 for the tails, bias and bootstrap of every block.
xpdab PDAB PD VDDD VSSD sg13g2_inv_4
xpda PDA PDAB VDDD VSSD sg13g2_inv_4
.ends ctrl
