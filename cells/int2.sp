* int2: second integrator, Cs2 = Ci2 / 2 around ota2
.subckt int2_net Y1P Y1N SUMP SUMN Y2P Y2N SMP SMPB SMPT INT INTB IRST IRSTB CMREF VCMI VDDA VSSA

* sampling capacitors
* 250 fF keeps their kT/C far below the first integrator's once shaped by it.
xcsp CTP CBP cap_cmim w=12.86u l=12.86u ; 250 fF
xcsn CTN CBN cap_cmim w=12.86u l=12.86u

* bottom plates on y1 while sampling, on CMREF while integrating
xsbpn CBP SMP Y1P VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission gates at 0.45 to 0.75 V
xsbpp CBP SMPB Y1P VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbnn CBN SMP Y1N VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbnp CBN SMPB Y1N VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibpn CBP INT CMREF VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibpp CBP INTB CMREF VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibnn CBN INT CMREF VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibnp CBN INTB CMREF VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plates on VCMI while sampling, on the summing nodes while integrating
* As in int1, the top plates open on SMPT, half a tick before the y1 side opens on SMP.
xstp CTP SMPT VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.8 kOhm at 0.2 V, 0.2 ns on 250 fF
xstn CTN SMPT VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitp CTP INT SUMP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitn CTN INT SUMN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors
xcip SUMP Y2P cap_cmim w=18.21u l=18.21u ; 500 fF
xcin SUMN Y2N cap_cmim w=18.21u l=18.21u

* reset, as in int1
xrstn Y2P IRST Y2N VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstp Y2P IRSTB Y2N VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsip SUMP IRST VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsin SUMN IRST VCMI VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wires
cw_ctp CTP VSSA 20f ; estimated wire load
cw_ctn CTN VSSA 20f ; estimated wire load
cw_sump SUMP VSSA 20f ; estimated wire load
cw_sumn SUMN VSSA 20f ; estimated wire load
cw_y2p Y2P VSSA 30f ; estimated wire load
cw_y2n Y2N VSSA 30f ; estimated wire load

.ends int2_net

* The loop-gain testbench breaks the loop between int2_net and ota2.
.subckt int2 Y1P Y1N Y2P Y2N SMP SMPB SMPT INT INTB IRST IRSTB CF1 CF1B CF2 CF2B PDA PDAB CMREF VCMI VBP VBPC VBN VDDA VSSA
xnet Y1P Y1N SUMP SUMN Y2P Y2N SMP SMPB SMPT INT INTB IRST IRSTB CMREF VCMI VDDA VSSA int2_net
xota SUMN SUMP Y2P Y2N CMC CMREF VBP VBPC VBN CF1 CF1B CF2 CF2B PDA PDAB VDDA VSSA ota2
.ends int2
