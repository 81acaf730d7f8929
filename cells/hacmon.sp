* hacmon modulator
* Nets named like a corner parameter (vdd, vddd, vrefp, vrefn, vcm) are avoided here, because ngspice
* renames such a net into a floating one where it meets a subcircuit of more than 101 ports.
.subckt hacmon INP INN CLK16 PD IBIAS CODE3 CODE2 CODE1 CODE0 VALID OVL REFP REFN CMREF VDDA VDIG VSSA

* sense pair
xsense INP INN CMREF VSSA sense

* control and switch drivers
xctrl VDIG VSSA CLK16 PD CMP
+ SMP SMPB SMPT SMPTB INT INTB FFS FFSB FFH FFHB TOPRST TOPRSTB CMPCK CMPCKB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB
+ NSS NSSB NSM NSMB NSR NSRB CF1 CF1B CF2 CF2B IRST IRSTB PDA PDAB
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
+ CODE3 CODE2 CODE1 CODE0 VALID OVL ctrl

* bias
xbias IBIAS VBP VBPC VBN VCMI PDA PDAB VDDA VSSA bias

* bootstrapped input switches into the DAC units
xbootp INP UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 SMP SMPB PDA PDAB VDDA VSSA bootsw
xbootn INN UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 SMP SMPB PDA PDAB VDDA VSSA bootsw

* integrators
xint1 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15
+ UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15
+ Y1P Y1N SMPT SMPTB INT INTB
+ A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15
+ IRST IRSTB CF1 CF1B CF2 CF2B PDA PDAB REFP REFN CMREF VCMI VBP VBPC VBN VDDA VSSA int1
xint2 Y1P Y1N Y2P Y2N SMP SMPB SMPT INT INTB IRST IRSTB CF1 CF1B CF2 CF2B PDA PDAB CMREF VCMI VBP VBPC VBN VDDA VSSA int2

* feedforward sum and noise-shaping SAR quantizer
xnsq Y1P Y1N Y2P Y2N INP INN FFS FFSB FFH FFHB TOPRST TOPRSTB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB NSS NSSB NSM NSMB NSR NSRB CMPCK CMPCKB
+ CMP TOPP TOPN RESP RESN REFP REFN CMREF VDDA VSSA nsq
.ends hacmon
