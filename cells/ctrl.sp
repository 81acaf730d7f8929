* hacmon control: Icarus logic through d_cosim, kit drivers on VDDD
.subckt ctrl VDDD VSSD CLK16 PD CMP
+ SMP SMPB INT INTB FFS FFSB FFH FFHB TOPRST TOPRSTB CMPCK CMPCKB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB
+ NSS NSSB NSM NSMB NSR NSRB CF1 CF1B CF2 CF2B IRST IRSTB PDA PDAB
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
+ CODE3 CODE2 CODE1 CODE0 VALID

* logic
* The input thresholds have hysteresis and the bridge edges take 200 ps, like the kit cells' own. With
* one threshold and 20 ps edges the modulator runs stopped on 'timestep too small' at ss_hot and ff_hot.
.model ctrl_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hacmon_ctrl.vvp"] delay=1e-12
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)
ain [PD CMP CLK16] [d_pd d_cmp d_clk] ctrl_in
alogic [d_pd d_cmp d_clk]
+ [d_valid d_code3 d_code2 d_code1 d_code0 d_irst d_cf2 d_cf1 d_half d_nsr d_nsm
+ d_nss d_cmpck d_toprst d_ffh d_ffs d_int d_smp d_bit3 d_bit2 d_bit1 d_bit0
+ d_bn15 d_bn14 d_bn13 d_bn12 d_bn11 d_bn10 d_bn9 d_bn8 d_bn7 d_bn6 d_bn5
+ d_bn4 d_bn3 d_bn2 d_bn1 d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9
+ d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1]
+ ctrl_logic

* The code outputs drive pins, not switch gates, so they come straight from the bridge.
aout
+ [d_valid d_code3 d_code2 d_code1 d_code0 d_irst d_cf2 d_cf1 d_half d_nsr d_nsm
+ d_nss d_cmpck d_toprst d_ffh d_ffs d_int d_smp d_bit3 d_bit2 d_bit1 d_bit0
+ d_bn15 d_bn14 d_bn13 d_bn12 d_bn11 d_bn10 d_bn9 d_bn8 d_bn7 d_bn6 d_bn5
+ d_bn4 d_bn3 d_bn2 d_bn1 d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9
+ d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1]
+ [VALID CODE3 CODE2 CODE1 CODE0 r_irst r_cf2 r_cf1 r_half r_nsr r_nsm
+ r_nss r_cmpck r_toprst r_ffh r_ffs r_int r_smp r_bit3 r_bit2 r_bit1 r_bit0
+ r_bn15 r_bn14 r_bn13 r_bn12 r_bn11 r_bn10 r_bn9 r_bn8 r_bn7 r_bn6 r_bn5
+ r_bn4 r_bn3 r_bn2 r_bn1 r_a15 r_a14 r_a13 r_a12 r_a11 r_a10 r_a9
+ r_a8 r_a7 r_a6 r_a5 r_a4 r_a3 r_a2 r_a1]
+ ctrl_out

* Each control is its bridge output inverted twice, so the complement leads the true line by
* one inverter and no bridge drives a switch gate.

* sampling and integration phases, tens of switch gates each
xsmpb SMPB r_smp VDDD VSSD sg13g2_inv_4
xsmp SMP SMPB VDDD VSSD sg13g2_inv_4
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

* DWA unit selects, two switch gates each. B is rebuilt from its inverse by a NOR with A, so
* when PD arrives during integration B rises only after A has fallen.
xa1b AB1 r_a1 VDDD VSSD sg13g2_inv_1
xa1 A1 AB1 VDDD VSSD sg13g2_inv_1
xb1 B1 r_bn1 A1 VDDD VSSD sg13g2_nor2_1
xb1b BB1 B1 VDDD VSSD sg13g2_inv_1
xa2b AB2 r_a2 VDDD VSSD sg13g2_inv_1
xa2 A2 AB2 VDDD VSSD sg13g2_inv_1
xb2 B2 r_bn2 A2 VDDD VSSD sg13g2_nor2_1
xb2b BB2 B2 VDDD VSSD sg13g2_inv_1
xa3b AB3 r_a3 VDDD VSSD sg13g2_inv_1
xa3 A3 AB3 VDDD VSSD sg13g2_inv_1
xb3 B3 r_bn3 A3 VDDD VSSD sg13g2_nor2_1
xb3b BB3 B3 VDDD VSSD sg13g2_inv_1
xa4b AB4 r_a4 VDDD VSSD sg13g2_inv_1
xa4 A4 AB4 VDDD VSSD sg13g2_inv_1
xb4 B4 r_bn4 A4 VDDD VSSD sg13g2_nor2_1
xb4b BB4 B4 VDDD VSSD sg13g2_inv_1
xa5b AB5 r_a5 VDDD VSSD sg13g2_inv_1
xa5 A5 AB5 VDDD VSSD sg13g2_inv_1
xb5 B5 r_bn5 A5 VDDD VSSD sg13g2_nor2_1
xb5b BB5 B5 VDDD VSSD sg13g2_inv_1
xa6b AB6 r_a6 VDDD VSSD sg13g2_inv_1
xa6 A6 AB6 VDDD VSSD sg13g2_inv_1
xb6 B6 r_bn6 A6 VDDD VSSD sg13g2_nor2_1
xb6b BB6 B6 VDDD VSSD sg13g2_inv_1
xa7b AB7 r_a7 VDDD VSSD sg13g2_inv_1
xa7 A7 AB7 VDDD VSSD sg13g2_inv_1
xb7 B7 r_bn7 A7 VDDD VSSD sg13g2_nor2_1
xb7b BB7 B7 VDDD VSSD sg13g2_inv_1
xa8b AB8 r_a8 VDDD VSSD sg13g2_inv_1
xa8 A8 AB8 VDDD VSSD sg13g2_inv_1
xb8 B8 r_bn8 A8 VDDD VSSD sg13g2_nor2_1
xb8b BB8 B8 VDDD VSSD sg13g2_inv_1
xa9b AB9 r_a9 VDDD VSSD sg13g2_inv_1
xa9 A9 AB9 VDDD VSSD sg13g2_inv_1
xb9 B9 r_bn9 A9 VDDD VSSD sg13g2_nor2_1
xb9b BB9 B9 VDDD VSSD sg13g2_inv_1
xa10b AB10 r_a10 VDDD VSSD sg13g2_inv_1
xa10 A10 AB10 VDDD VSSD sg13g2_inv_1
xb10 B10 r_bn10 A10 VDDD VSSD sg13g2_nor2_1
xb10b BB10 B10 VDDD VSSD sg13g2_inv_1
xa11b AB11 r_a11 VDDD VSSD sg13g2_inv_1
xa11 A11 AB11 VDDD VSSD sg13g2_inv_1
xb11 B11 r_bn11 A11 VDDD VSSD sg13g2_nor2_1
xb11b BB11 B11 VDDD VSSD sg13g2_inv_1
xa12b AB12 r_a12 VDDD VSSD sg13g2_inv_1
xa12 A12 AB12 VDDD VSSD sg13g2_inv_1
xb12 B12 r_bn12 A12 VDDD VSSD sg13g2_nor2_1
xb12b BB12 B12 VDDD VSSD sg13g2_inv_1
xa13b AB13 r_a13 VDDD VSSD sg13g2_inv_1
xa13 A13 AB13 VDDD VSSD sg13g2_inv_1
xb13 B13 r_bn13 A13 VDDD VSSD sg13g2_nor2_1
xb13b BB13 B13 VDDD VSSD sg13g2_inv_1
xa14b AB14 r_a14 VDDD VSSD sg13g2_inv_1
xa14 A14 AB14 VDDD VSSD sg13g2_inv_1
xb14 B14 r_bn14 A14 VDDD VSSD sg13g2_nor2_1
xb14b BB14 B14 VDDD VSSD sg13g2_inv_1
xa15b AB15 r_a15 VDDD VSSD sg13g2_inv_1
xa15 A15 AB15 VDDD VSSD sg13g2_inv_1
xb15 B15 r_bn15 A15 VDDD VSSD sg13g2_nor2_1
xb15b BB15 B15 VDDD VSSD sg13g2_inv_1

* Power-down is buffered straight from the pin, so it acts with the clock stopped and before
* the logic has seen an edge. inv_4 for the tails, bias and bootstrap of every block.
xpdab PDAB PD VDDD VSSD sg13g2_inv_4
xpda PDA PDAB VDDD VSSD sg13g2_inv_4
.ends ctrl
