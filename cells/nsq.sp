* passive feedforward sum and noise-shaping 4-bit SAR quantizer
.subckt nsq Y1P Y1N Y2P Y2N UP UN FFS FFSB FFH FFHB TOPRST TOPRSTB
+ BIT3 BIT3B BIT2 BIT2B BIT1 BIT1B BIT0 BIT0B HALF HALFB NSS NSSB NSM NSMB NSR NSRB CMPCK CMPCKB
+ CMP TOPP TOPN RESP RESN VREFP VREFN VCM VDDA VSSA

* P side

* Cf1 = 16C from Y1, Cf2 = 16C from Y2, Cf3 = 8C from U, unit C = 16 fF
xcf1p0 TOPP bf1p cap_cmim w=3.213u l=3.213u ; 1.5 fF/um2 plus 40 aF/um of edge
xcf1p1 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p2 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p3 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p4 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p5 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p6 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p7 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p8 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p9 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p10 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p11 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p12 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p13 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p14 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf1p15 TOPP bf1p cap_cmim w=3.213u l=3.213u
xcf2p0 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p1 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p2 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p3 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p4 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p5 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p6 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p7 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p8 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p9 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p10 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p11 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p12 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p13 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p14 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf2p15 TOPP bf2p cap_cmim w=3.213u l=3.213u
xcf3p0 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p1 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p2 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p3 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p4 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p5 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p6 TOPP bf3p cap_cmim w=3.213u l=3.213u
xcf3p7 TOPP bf3p cap_cmim w=3.213u l=3.213u

* CDAC of 8, 4, 2, 1 units cu = 32C/45 = 11.4 fF, and the half unit
xcd3p0 TOPP bd3p cap_cmim w=2.701u l=2.701u ; k = 32C / (15 cu) = 3
xcd3p1 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p2 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p3 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p4 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p5 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p6 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd3p7 TOPP bd3p cap_cmim w=2.701u l=2.701u
xcd2p0 TOPP bd2p cap_cmim w=2.701u l=2.701u
xcd2p1 TOPP bd2p cap_cmim w=2.701u l=2.701u
xcd2p2 TOPP bd2p cap_cmim w=2.701u l=2.701u
xcd2p3 TOPP bd2p cap_cmim w=2.701u l=2.701u
xcd1p0 TOPP bd1p cap_cmim w=2.701u l=2.701u
xcd1p1 TOPP bd1p cap_cmim w=2.701u l=2.701u
xcd0p0 TOPP bd0p cap_cmim w=2.701u l=2.701u
xchp TOPP bhp cap_cmim w=1.895u l=1.895u ; cu/2

* CINT = 16C and CRES = 48C, bottom plates on VSSA
xcip0 intp VSSA cap_cmim w=3.213u l=3.213u
xcip1 intp VSSA cap_cmim w=3.213u l=3.213u
xcip2 intp VSSA cap_cmim w=3.213u l=3.213u
xcip3 intp VSSA cap_cmim w=3.213u l=3.213u
xcip4 intp VSSA cap_cmim w=3.213u l=3.213u
xcip5 intp VSSA cap_cmim w=3.213u l=3.213u
xcip6 intp VSSA cap_cmim w=3.213u l=3.213u
xcip7 intp VSSA cap_cmim w=3.213u l=3.213u
xcip8 intp VSSA cap_cmim w=3.213u l=3.213u
xcip9 intp VSSA cap_cmim w=3.213u l=3.213u
xcip10 intp VSSA cap_cmim w=3.213u l=3.213u
xcip11 intp VSSA cap_cmim w=3.213u l=3.213u
xcip12 intp VSSA cap_cmim w=3.213u l=3.213u
xcip13 intp VSSA cap_cmim w=3.213u l=3.213u
xcip14 intp VSSA cap_cmim w=3.213u l=3.213u
xcip15 intp VSSA cap_cmim w=3.213u l=3.213u
xcrp0 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp1 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp2 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp3 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp4 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp5 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp6 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp7 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp8 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp9 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp10 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp11 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp12 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp13 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp14 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp15 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp16 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp17 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp18 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp19 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp20 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp21 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp22 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp23 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp24 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp25 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp26 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp27 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp28 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp29 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp30 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp31 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp32 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp33 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp34 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp35 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp36 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp37 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp38 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp39 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp40 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp41 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp42 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp43 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp44 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp45 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp46 RESP VSSA cap_cmim w=3.213u l=3.213u
xcrp47 RESP VSSA cap_cmim w=3.213u l=3.213u

* bottom plates of Cf1, Cf2, Cf3 on Y1, Y2, U during FFS
xnsf1p bf1p FFS Y1P VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 9 kOhm at 0.6 V and ss_cold, L 0.5u for its lower vth
xpsf1p bf1p FFSB Y1P VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsf2p bf2p FFS Y2P VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsf2p bf2p FFSB Y2P VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsf3p bf3p FFS UP VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsf3p bf3p FFSB UP VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the same bottom plates to VCM during FFH
xnhf1p bf1p FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; settles Cf1 in a few ns before the first strobe
xphf1p bf1p FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhf2p bf2p FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphf2p bf2p FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhf3p bf3p FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphf3p bf3p FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plate reset
* The top plate samples when TOPRST opens, half a tick after FFS moved the bottoms, so this
* switch must pull the kicked top plate back to VCM in well under 30 ns.
xnrstp TOPP TOPRST VCM VSSA sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4.6 kOhm at ss_cold, 4 ns with the top plate
xprstp TOPP TOPRSTB VCM VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CDAC bottom plates between VREFP and VREFN
* A bit high puts the P-side capacitor on VREFP, so the P side is driven from the complement.
xpd3p bd3p BIT3B VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.8 V of drive from VREFN, well under 1 ns with 8 cu
xnd3p bd3p BIT3B VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2p bd2p BIT2B VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2p bd2p BIT2B VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd1p bd1p BIT1B VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd1p bd1p BIT1B VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd0p bd0p BIT0B VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd0p bd0p BIT0B VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphp bhp HALFB VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnhp bhp HALFB VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* passive integrator: CINT reset, share with the top plate, merge into CRES
xnnsrp intp NSR VCM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 458 ns to reset 256 fF
xpnsrp intp NSRB VCM VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnssp intp NSS TOPP VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 9 kOhm with 200 fF in series, 16 time constants in 30 ns
xpnssp intp NSSB TOPP VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnnsmp intp NSM RESP VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnsmp intp NSMB RESP VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* N side

* Cf1 = 16C from Y1, Cf2 = 16C from Y2, Cf3 = 8C from U, unit C = 16 fF
xcf1n0 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n1 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n2 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n3 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n4 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n5 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n6 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n7 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n8 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n9 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n10 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n11 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n12 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n13 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n14 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf1n15 TOPN bf1n cap_cmim w=3.213u l=3.213u
xcf2n0 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n1 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n2 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n3 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n4 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n5 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n6 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n7 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n8 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n9 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n10 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n11 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n12 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n13 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n14 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf2n15 TOPN bf2n cap_cmim w=3.213u l=3.213u
xcf3n0 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n1 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n2 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n3 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n4 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n5 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n6 TOPN bf3n cap_cmim w=3.213u l=3.213u
xcf3n7 TOPN bf3n cap_cmim w=3.213u l=3.213u

* CDAC of 8, 4, 2, 1 units cu = 32C/45 = 11.4 fF, and the half unit
xcd3n0 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n1 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n2 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n3 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n4 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n5 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n6 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd3n7 TOPN bd3n cap_cmim w=2.701u l=2.701u
xcd2n0 TOPN bd2n cap_cmim w=2.701u l=2.701u
xcd2n1 TOPN bd2n cap_cmim w=2.701u l=2.701u
xcd2n2 TOPN bd2n cap_cmim w=2.701u l=2.701u
xcd2n3 TOPN bd2n cap_cmim w=2.701u l=2.701u
xcd1n0 TOPN bd1n cap_cmim w=2.701u l=2.701u
xcd1n1 TOPN bd1n cap_cmim w=2.701u l=2.701u
xcd0n0 TOPN bd0n cap_cmim w=2.701u l=2.701u
xchn TOPN bhn cap_cmim w=1.895u l=1.895u

* CINT = 16C and CRES = 48C, bottom plates on VSSA
xcin0 intn VSSA cap_cmim w=3.213u l=3.213u
xcin1 intn VSSA cap_cmim w=3.213u l=3.213u
xcin2 intn VSSA cap_cmim w=3.213u l=3.213u
xcin3 intn VSSA cap_cmim w=3.213u l=3.213u
xcin4 intn VSSA cap_cmim w=3.213u l=3.213u
xcin5 intn VSSA cap_cmim w=3.213u l=3.213u
xcin6 intn VSSA cap_cmim w=3.213u l=3.213u
xcin7 intn VSSA cap_cmim w=3.213u l=3.213u
xcin8 intn VSSA cap_cmim w=3.213u l=3.213u
xcin9 intn VSSA cap_cmim w=3.213u l=3.213u
xcin10 intn VSSA cap_cmim w=3.213u l=3.213u
xcin11 intn VSSA cap_cmim w=3.213u l=3.213u
xcin12 intn VSSA cap_cmim w=3.213u l=3.213u
xcin13 intn VSSA cap_cmim w=3.213u l=3.213u
xcin14 intn VSSA cap_cmim w=3.213u l=3.213u
xcin15 intn VSSA cap_cmim w=3.213u l=3.213u
xcrn0 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn1 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn2 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn3 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn4 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn5 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn6 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn7 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn8 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn9 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn10 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn11 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn12 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn13 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn14 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn15 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn16 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn17 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn18 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn19 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn20 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn21 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn22 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn23 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn24 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn25 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn26 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn27 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn28 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn29 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn30 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn31 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn32 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn33 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn34 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn35 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn36 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn37 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn38 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn39 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn40 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn41 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn42 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn43 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn44 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn45 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn46 RESN VSSA cap_cmim w=3.213u l=3.213u
xcrn47 RESN VSSA cap_cmim w=3.213u l=3.213u

* bottom plates of Cf1, Cf2, Cf3 on Y1, Y2, U during FFS
xnsf1n bf1n FFS Y1N VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsf1n bf1n FFSB Y1N VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsf2n bf2n FFS Y2N VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsf2n bf2n FFSB Y2N VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsf3n bf3n FFS UN VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsf3n bf3n FFSB UN VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the same bottom plates to VCM during FFH
xnhf1n bf1n FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphf1n bf1n FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhf2n bf2n FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphf2n bf2n FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhf3n bf3n FFH VCM VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphf3n bf3n FFHB VCM VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plate reset
xnrstn TOPN TOPRST VCM VSSA sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprstn TOPN TOPRSTB VCM VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CDAC bottom plates between VREFP and VREFN
* driven from the true bit
xpd3n bd3n BIT3 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd3n bd3n BIT3 VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2n bd2n BIT2 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2n bd2n BIT2 VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd1n bd1n BIT1 VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd1n bd1n BIT1 VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd0n bd0n BIT0 VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd0n bd0n BIT0 VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphn bhn HALF VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnhn bhn HALF VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* passive integrator: CINT reset, share with the top plate, merge into CRES
xnnsrn intn NSR VCM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnsrn intn NSRB VCM VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnssn intn NSS TOPN VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnssn intn NSSB TOPN VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnnsmn intn NSM RESN VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnsmn intn NSMB RESN VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator
* The top plates carry minus the sum and CRES minus the shaped error, so both pairs are crossed
* and CMP is high when the sum is above the trial threshold.
xcmp TOPN TOPP RESN RESP CMPCK CMPCKB CMP cmpn VDDA VSSA strongarm

.ends nsq
