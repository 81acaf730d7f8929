* ota1: gain-boosted folded cascode with switched-capacitor CMFB
.subckt ota1 INP INN OUTP OUTN CMC CMREF VBP VBPC VBN CF1 CF1B CF2 CF2B PDA PDAB VDDA VSSA

* tail and input pair
xtail tail VBP VDDA VDDA sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=320.68u pd=320.68u ; 25 uA at the bias diode's 0.16 uA/um and L 4u, vdsat 0.15 V (pmos_tt_27)
* Each device is 200 um2 for flicker noise, and both sit in one n-well tied to the tail node.
xinp foldn INP tail tail sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400.7u pd=400.7u ; gm/ID 20 at L 1u and 0.06 uA/um (pmos_ss_100)
xinn foldp INN tail tail sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400.7u pd=400.7u

* folding sinks
xsinkp foldp VBN VSSA VSSA sg13_lv_nmos w=30u l=4u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 20 uA, gm/ID 13 and vdsat 0.16 V at L 4u (nmos_tt_27)
xsinkn foldn VBN VSSA VSSA sg13_lv_nmos w=30u l=4u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* regulated NMOS cascodes
* The NMOS gm/gds is only 25 to 45 in this kit, so a plain cascode leaves the gain near 60 dB.
* One common-source booster per side lifts it well past 70 dB. The booster runs at the sink's
* current density, so the fold node sits at the sink's own Vgs and the sink stays saturated.
xcasp OUTP gbp foldp VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 7.5 uA, gm/ID 20 and vdsat 0.12 V at L 1u (nmos_tt_27)
xcasn OUTN gbn foldn VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xboostp gbp foldp VSSA VSSA sg13_lv_nmos w=1.9u l=4u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u ; 1.25 uA at the sink's 0.67 uA/um, gm/gds 36 (nmos_tt_27)
xboostn gbn foldn VSSA VSSA sg13_lv_nmos w=1.9u l=4u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xloadp gbp VBP VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1.25 uA at the bias diode's density
xloadn gbn VBP VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS sources under CMFB control, and their cascodes
xtopp topp CMC VDDA VDDA sg13_lv_pmos w=48u l=4u ng=5 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; 7.5 uA at the bias diode's density so that CMC settles near VBP, and 192 um2 for flicker
xtopn topn CMC VDDA VDDA sg13_lv_pmos w=48u l=4u ng=5 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xpcp OUTP VBPC topp VDDA sg13_lv_pmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 0.25 uA/um keeps its Vsg low and 0.2 V on the source below (pmos_tt_27)
xpcn OUTN VBPC topn VDDA sg13_lv_pmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* switched-capacitor CMFB
* CMC is the control node. It is a port only so that the AC testbenches can set its DC level.
* The sense capacitors Cc hold CMREF - VBP, and CF1 refreshes the Cr pair from CMREF and VBP.
* With CF1 and CF2 both high the outputs, CMREF, CMC and VBP are tied through the switches. This
* only brings the outputs near their settled common mode, because at 0.6 V the switches yield to
* the OTA's own imbalance and CMC moves off VBP after release. The first reading after reset at
* ss_cold in the wake bench sat 236 mV off with a 150 fF Cr and 83 mV off with 600 fF.
xccp CMC OUTP cap_cmim w=14.1u l=14.1u ; 300 fF
xccn CMC OUTN cap_cmim w=14.1u l=14.1u

* Each refresh leaves Cc / (Cc + Cr) of the error on Cc, so Cr is twice Cc and the error left
* by the reset window falls by three a sample rather than by 1.5.
xcrp crtp crbp cap_cmim w=19.95u l=19.95u ; 600 fF
xcrn crtn crbn cap_cmim w=19.95u l=19.95u

* The switches see only 0.48 V of gate drive at ss_cold, so they are four times the width a
* 150 fF Cr had. The error still falls by the full factor of three a sample there (83, 29, 9.8,
* 3.4 mV at the readings after reset in the wake bench). With those of ota2 they add 0.064 uA on
* CMREF in power-down at ff_hot (pd bench, 0.774 against 0.707 uA).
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

.ends ota1
