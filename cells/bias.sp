* bias for ota1 and ota2 from the 5 uA bench current
.subckt bias IBIAS VBP VBPC VBN VCMI PDA PDAB VDDA VSSA

* NMOS reference and sink gate line
xdn IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u ; 5 uA at the sinks' 0.67 uA/um (nmos_tt_27)
* The series resistor keeps switching kicks on the sink gates off the reference diode.
xrvbn IBIAS VBN VSSA rppd w=1u l=38u b=0 ; 10 kOhm

* PMOS reference and cascode gate
* VBPC sits 220 mV below VBP, which leaves the PMOS sources of both OTAs about 0.2 V of Vsd.
xmn VBPC VBN VSSA VSSA sg13_lv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u ; 5 uA copy of the reference
xdp VBP VBP VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 0.16 uA/um at L 4u, the density of every PMOS source, vdsat 0.15 V (pmos_tt_27)
xrvbpc VBP VBPC VSSA rppd w=0.5u l=84u b=0 ; 44 kOhm

* VCMI
xcmi VCMI VBP VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 5 uA copy
xrcmi VCMI VSSA VSSA rppd w=0.5u l=77u b=0 ; 40 kOhm for 0.2 V
xccmi VCMI VSSA cap_cmim w=25.8u l=25.8u ; 1 pF against top-plate kicks
cw_vcmi VCMI VSSA 100f ; estimated wire load

* power-down clamps
xpdn IBIAS PDA VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch only, long for leakage
xpdp VBP PDAB VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch only, long for leakage

.ends bias
