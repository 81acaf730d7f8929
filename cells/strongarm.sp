* StrongARM comparator with 1x and 4x input pairs and SR latch
.subckt strongarm IN1P IN1N IN4P IN4N CK CKB OUTP OUTN VDDA VSSA

* tail
xtail tail CK VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow, so the tail node falls less and kicks the inputs less

* 1x pair on the top plates
xa1 dl IN1P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3.9 mV um / sqrt(6 um2) = 1.6 mV a device
xb1 dr IN1N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; vth 0.28 V at L 1u (nmos_ss_0), 0.3 V over at VCM

* 4x pair on CRES
* Five units a side, each its own instance for its own mismatch draw. Their gate charge kicks
* the floating CRES back during evaluation, and with four units the measured ratio was only 3.2.
xa4a dl IN4P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; unit of the 1x device
xa4b dl IN4P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa4c dl IN4P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa4d dl IN4P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa4e dl IN4P tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb4a dr IN4N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb4b dr IN4N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb4c dr IN4N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb4d dr IN4N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb4e dr IN4N tail VSSA sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled latch
* Keep the latch slow. With a regeneration time constant far below the time steps of the
* modulator runs, ngspice's implicit integration holds ol and or on the metastable point and the
* SR latch then decides by its own state, which looked like a 45 mV offset in the loop.
xnl ol or dl VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L 2u for a regeneration slower than the modulator runs' time steps
xnr or ol dr VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpl ol or VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr or ol VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to VDDA while CK is low
xrol ol CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores 20 fF in well under a quarter tick
xror or CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdl dl CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdr dr CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers
* The latch must not load ol and or directly. Its gate capacitance follows its stored state
* and gave a hysteresis of about 19 mV toward the last decision.
xbnl olb ol VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on ol
xbpl olb ol VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbnr orb or VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbpr orb or VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch of two NOR gates
* ol falls when the positive inputs win, so olb sets OUTP.
xsp1 OUTP orb sp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the NMOS width
xsp2 sp OUTN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn1 OUTP orb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one gate of logic
xsn2 OUTP OUTN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 OUTN olb rp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp2 rp OUTP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn1 OUTN olb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 OUTN OUTP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends strongarm
