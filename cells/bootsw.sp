* bootstrapped sampling switch, one side, 15 outputs
.subckt bootsw IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 CK CKB PDA PDAB VDDA VSSA

* boost capacitor, charged to VDDA while CK is low
* Every leak from the boosted nodes is drawn from IN through the boost capacitor while tracking,
* and IN sits behind 10 kOhm. NMOS devices here use minimum length, because in this kit it leaks
* least (nmos_ff_100 at vgs 0: 2.4 nA/um at L 0.13u, 21 nA/um at 0.5u).
xcb vb vbb cap_cmim w=16.3u l=16.3u ; 400 fF against about 60 fF of gate load
xchg vb g VDDA vb sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; well on vb, off once g rises to vb, 2u to hold vb near VDDA as g collapses

* boosted gate on while CK is high
* x follows vbb while tracking, so no device holds more than VDDA. The CK pull-down on x only
* starts the loop and is sized to overcome xxh, which holds x at vb until g rises. x reaches vb
* while vbb is still on a high input, 1.69 V above CK at 2 FS on ff_hot, so xxc takes that part.
* xtop is narrow because it also carries the collapse. At 1u the falling gate pulled vb, and with it
* vbb, 9 to 37 mV below ground after xin opened on the low side at -FS (bootsw bench).
xtop g x vb vb sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; 400 fF onto 60 fF in 2 ns at ff_hot, 4 ns at ss_cold
xxh x g vb vb sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, loses to xxl
xxc x VDDA xm vbb sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, xm stays below VDDA
xxpd xm PDAB nx VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no start in power-down, away from vbb so that PD entry does not kick it
xxl nx CK vbb VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u, because CK couples its gate charge into vbb
xxg x g vbb vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin IN g vbb vbb sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; puts the input under the boost capacitor

* gate pull-down while CK is low or in power-down
* ng is held at VDDA while tracking, so xprot holds only the part of g above VDDA and its source
* stays above vbb. xprot is 4u so that g falls along with ng: at 2u it held 1.54 V drain to
* source at 2 FS on ff_hot (bootsw bench). The same pull-up lifts g towards VDDA before the boost,
* so the boost capacitor gives less charge to the gate while vbb floats.
xprot g VDDA ng vbb sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the part of the boosted gate above VDDA
xngp2 np CKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ng to VDDA while tracking
xngp1 ng PDA np VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in power-down, where xoffpd holds ng
xoff ng CKB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; its leakage comes from VDDA now, not from g
xoffpd ng PDA VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom of the boost capacitor to VSSA once the boosted gate has collapsed
* dis is the NOR of CK and gl, a copy of g clamped below VDDA, so vbb leaves IN only after the
* sampling switches are off. Pulled down on CKB with g still high, vbb dragged IN and the bottom
* plates through xin, the low side's top plate went 45 mV below ground while it floated, and the
* held error reached 0.077% FS at ff_hot (held bench).
xbot vbb dis VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; at 2u and 4u its leakage raised the tracking error to 53 and 116 uV at ff_hot (bootsw bench)
xclamp g VDDA gl vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two gates only
xdisp1 dp CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so dis rises with g 0.09 V below IN at ff_hot (bootsw bench)
xdisp2 dis gl dp VDDA sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdisn1 dis CK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; releases vbb as soon as CK rises
xdisn2 dis gl VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sampling switches
* Every NMOS whose gate or drain is on g sits in one isolated p-well on vbb, so its gate-bulk and
* drain-bulk voltages stay within the boost. On the substrate they reached 2.30 V at 2 FS.
xs1 IN g OUT1 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.2 kOhm at tt and 3.5 kOhm at ss_hot (bootsw bench), small beside the 10 kOhm the units share
xs2 IN g OUT2 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 IN g OUT3 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 IN g OUT4 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5 IN g OUT5 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6 IN g OUT6 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs7 IN g OUT7 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8 IN g OUT8 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs9 IN g OUT9 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs10 IN g OUT10 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs11 IN g OUT11 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12 IN g OUT12 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs13 IN g OUT13 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14 IN g OUT14 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs15 IN g OUT15 vbb sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* isolated p-well of xs1 to xs15, xin, xxg, xxc, xprot and xclamp, its deep n-well on VDDA
* The well junction is carried as its estimated capacitance, 35 um2 and 24 um of edge. The kit's
* isolbox model stopped the held bench's operating point at tt, ss_hot and ss_cold.
cw_well vbb VDDA 45f ; estimated well junction

* estimated wire loads
* loads on the pull-down chain of x
* xm and nx float whenever vbb rides on a high input. With only their junctions they jumped by
* volts in one time step of the modulator runs (nx to 5.1 V at 2 FS on ss_cold) and stayed there,
* because a few femtofarads fall below the solver's charge tolerance. 16 fF each holds them.
xcxm xm VSSA cap_cmim w=3.215u l=3.215u ; 16 fF
xcnx nx VSSA cap_cmim w=3.215u l=3.215u ; 16 fF

cw_g g VSSA 10f ; estimated wire load
cw_in IN VSSA 10f ; estimated wire load

.ends bootsw
