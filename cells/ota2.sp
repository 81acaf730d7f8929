* ota2: ota1 scaled to 0.4 of its currents
.subckt ota2 INP INN OUTP OUTN CMC CMREF VBP VBPC VBN CF1 CF1B CF2 CF2B PDA PDAB VDDA VSSA

* tail and input pair
xtail tail VBP VDDA VDDA sg13_lv_pmos w=64u l=4u ng=7 as=21.76p ad=21.76p ps=128.68u pd=128.68u ; 10 uA at the bias diode's density
* Noise of int2 is shaped by the first integrator, so the pair is sized for gm/ID alone.
xinp foldn INP tail tail sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; gm/ID 19 at L 1u and 0.12 uA/um (pmos_ss_100)
xinn foldp INN tail tail sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* folding sinks
xsinkp foldp VBN VSSA VSSA sg13_lv_nmos w=12u l=4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 8 uA at 0.67 uA/um (nmos_tt_27)
xsinkn foldn VBN VSSA VSSA sg13_lv_nmos w=12u l=4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* regulated NMOS cascodes
xcasp OUTP gbp foldp VSSA sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3 uA, gm/ID 20 at L 1u (nmos_tt_27)
xcasn OUTN gbn foldn VSSA sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xboostp gbp foldp VSSA VSSA sg13_lv_nmos w=0.76u l=4u ng=1 as=0.258p ad=0.258p ps=2.2u pd=2.2u ; 0.5 uA at the sink's density
xboostn gbn foldn VSSA VSSA sg13_lv_nmos w=0.76u l=4u ng=1 as=0.258p ad=0.258p ps=2.2u pd=2.2u
xloadp gbp VBP VDDA VDDA sg13_lv_pmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; 0.5 uA at the bias diode's density
xloadn gbn VBP VDDA VDDA sg13_lv_pmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* PMOS sources under CMFB control, and their cascodes
xtopp topp CMC VDDA VDDA sg13_lv_pmos w=19.2u l=4u ng=2 as=6.528p ad=6.528p ps=39.08u pd=39.08u ; 3 uA at the bias diode's density, as in ota1
xtopn topn CMC VDDA VDDA sg13_lv_pmos w=19.2u l=4u ng=2 as=6.528p ad=6.528p ps=39.08u pd=39.08u
xpcp OUTP VBPC topp VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 0.25 uA/um, as in ota1
xpcn OUTN VBPC topn VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* switched-capacitor CMFB, as in ota1
xccp CMC OUTP cap_cmim w=11.49u l=11.49u ; 200 fF
xccn CMC OUTN cap_cmim w=11.49u l=11.49u
xcrp crtp crbp cap_cmim w=16.28u l=16.28u ; 400 fF, twice Cc as in ota1
xcrn crtn crbn cap_cmim w=16.28u l=16.28u

* switches four times the width a 100 fF Cr had, as in ota1
xs1n_a crbp CF1 CMREF VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p_a crbp CF1B CMREF VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1n_b crtp CF1 VBP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p_b crtp CF1B VBP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1n_c crbn CF1 CMREF VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p_c crbn CF1B CMREF VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1n_d crtn CF1 VBP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p_d crtn CF1B VBP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xs2n_a crbp CF2 OUTP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p_a crbp CF2B OUTP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2n_b crtp CF2 CMC VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p_b crtp CF2B CMC VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2n_c crbn CF2 OUTN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p_c crbn CF2B OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2n_d crtn CF2 CMC VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p_d crtn CF2B CMC VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down clamp
xpdctl CMC PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch only, long for leakage

.ends ota2
