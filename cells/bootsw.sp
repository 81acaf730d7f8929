* bootstrapped sampling switch, one side, 15 outputs
.subckt bootsw IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 CK CKB PDA PDAB VDDA VSSA

* boost capacitor, charged to VDDA while CK is low
* Every leak from the boosted nodes is drawn from IN through the boost capacitor while tracking,
* and IN sits behind 10 kOhm. NMOS devices here use minimum length, because in this kit it leaks
* least (nmos_ff_100 at vgs 0: 2.4 nA/um at L 0.13u, 21 nA/um at 0.5u).
xcb vb vbb cap_cmim w=16.3u l=16.3u ; 400 fF against about 60 fF of gate load
xchg vb g VDDA vb sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; well on vb, off once g rises to vb

* boosted gate on while CK is high
* x follows vbb while tracking, so no device holds more than VDDA. The CK pull-down on x only
* starts the loop and is sized to overcome xxh, which holds x at vb until g rises.
xtop g x vb vb sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 400 fF onto 60 fF in about 1 ns
xxh x g vb vb sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, loses to xxl
xxl x CK nx VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpd nx PDAB vbb VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; no start in power-down
xxg x g vbb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin IN g vbb VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; puts the input under the boost capacitor

* gate pull-down while CK is low or in power-down
* xprot is 2u so that g falls along with ng. At 0.5u it held 1.55 V at tt (bootsw bench).
* xoff stays at 0.5u for its leakage, which is drawn from the boosted gate. At 2u it raised the
* tracking error at ff_hot from 26 to 73 uV (bootsw bench).
xprot g VDDA ng VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the part of the boosted gate above VDDA
xoff ng CKB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffpd ng PDA VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom of the boost capacitor to VSSA once the boosted gate has collapsed
* dis is the NOR of CK and gl, a copy of g clamped below VDDA, so vbb leaves IN only after the
* sampling switches are off. Pulled down on CKB with g still high, vbb dragged IN and the bottom
* plates through xin, the low side's top plate went 45 mV below ground while it floated, and the
* held error reached 0.077% FS at ff_hot (held bench).
xbot vbb dis VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 7 ticks to empty 400 fF
xclamp g VDDA gl VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two gates only
xdisp1 dp CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so dis rises with g 0.11 V below IN at ff_hot (bootsw bench)
xdisp2 dis gl dp VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdisn1 dis CK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; releases vbb as soon as CK rises
xdisn2 dis gl VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sampling switches
xs1 IN g OUT1 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.2 kOhm at tt and 3.5 kOhm at ss_hot (bootsw bench), small beside the 10 kOhm the units share
xs2 IN g OUT2 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 IN g OUT3 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 IN g OUT4 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5 IN g OUT5 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6 IN g OUT6 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs7 IN g OUT7 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8 IN g OUT8 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs9 IN g OUT9 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs10 IN g OUT10 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs11 IN g OUT11 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12 IN g OUT12 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs13 IN g OUT13 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14 IN g OUT14 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs15 IN g OUT15 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
cw_g g VSSA 10f ; estimated wire load
cw_in IN VSSA 10f ; estimated wire load

.ends bootsw
