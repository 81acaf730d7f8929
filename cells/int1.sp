* int1: first integrator, 15 sampling DAC units a side into Ci1 around ota1
.subckt int1_net UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 SUMP SUMN Y1P Y1N SMPT INT A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15 IRST IRSTB REFP REFN VCMI VDDA VSSA

* DAC units, the two sides switched by A and B in opposite senses
xdacp TOPP UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 REFP REFN VDDA VSSA dac15
xdacn TOPN UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 REFP REFN VDDA VSSA dac15

* top plates on VCMI while sampling, on the summing nodes while integrating
* The top plates leave VCMI on SMPT, half a tick before the input switches open on SMP, so the
* held charge is fixed before the input switches' charge and the bootstrap's turn-off arrive.
xsmpp TOPP SMPT VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.4 kOhm at 0.2 V, 1 ns on 2 pF
xsmpn TOPN SMPT VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xintp TOPP INT SUMP VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.2 kOhm in the loop, zero far above 100 MHz
xintn TOPN INT SUMN VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integrating capacitors
xcip SUMP Y1P cap_cmim w=36.46u l=36.46u ; 2 pF, equal to the 15 units
xcin SUMN Y1N cap_cmim w=36.46u l=36.46u

* reset
* The outputs are shorted and the inputs held on VCMI. Shorting Ci1 itself would pull the
* inputs up to the output common mode and cut off the PMOS pair.
xrstn Y1P IRST Y1N VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gate at 0.6 V
xrstp Y1P IRSTB Y1N VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsip SUMP IRST VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsin SUMN IRST VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wires
cw_topp TOPP VSSA 80f ; estimated wire load
cw_topn TOPN VSSA 80f ; estimated wire load
cw_sump SUMP VSSA 40f ; estimated wire load
cw_sumn SUMN VSSA 40f ; estimated wire load
cw_y1p Y1P VSSA 30f ; estimated wire load
cw_y1n Y1N VSSA 30f ; estimated wire load

.ends int1_net

* The loop-gain and noise testbenches break the loop between int1_net and ota1.
* Inside subcircuits of more than 101 ports ngspice renames nodes that share a name with a
* deck parameter, so the references are REFP, REFN and CMREF here and never vrefp or vcm.
.subckt int1 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 Y1P Y1N SMPT SMPTB INT INTB A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15 IRST IRSTB CF1 CF1B CF2 CF2B PDA PDAB REFP REFN CMREF VCMI VBP VBPC VBN VDDA VSSA
xnet UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 SUMP SUMN Y1P Y1N SMPT INT A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 AB10 AB11 AB12 AB13 AB14 AB15 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 BB11 BB12 BB13 BB14 BB15 IRST IRSTB REFP REFN VCMI VDDA VSSA int1_net
xota SUMN SUMP Y1P Y1N CMC CMREF VBP VBPC VBN CF1 CF1B CF2 CF2B PDA PDAB VDDA VSSA ota1
.ends int1
