* StrongARM comparator with 1x and 4x input pairs and a gated NAND latch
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
* Kept slow at L 2u. After a strobe the modulator runs take 0.2 to 0.5 ns steps, and with a
* minimum-length latch, which regenerates with a time constant of tens of picoseconds, the implicit
* integration held ol and or on their metastable point: 27 of 100 strobes went undecided in a 25 us
* run at tt. The gated set and reset below make the slow latch's falling common mode harmless.
xnl ol or dl VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uV decides in 21.6 ns at ss_cold, 8.9 ns before the strobe ends (cmp bench)
xnr or ol dr VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpl ol or VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr or ol VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to VDDA while CK is low
xrol ol CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores 20 fF in well under a quarter tick
xror or CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdl dl CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdr dr CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers
* Strong NMOS and weak PMOS put the threshold at 0.36 to 0.40 V (DC sweep at the four corners), so
* two outputs that sink together before they part mostly still read high.
xbnl olb ol VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vth 0.32 V at L 0.5u (nmos_ss_0)
xbpl olb ol VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbnr orb or VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpr orb or VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Each buffer output and each node of the set, reset and output latch carries a small MIM load, so
* no node behind the slow latch switches in a few picoseconds. Without it the gates flipped inside
* one 1.4 to 3.7 ns step of the modulator runs, and no step after that converged.
xcolb olb VSSA cap_cmim w=3.5u l=3.5u ; 19 fF from 1.5 fF/um2 and 40 aF/um of edge: olb rises in about 0.5 ns
xcorb orb VSSA cap_cmim w=3.5u l=3.5u

* gated set and reset, active low
* Set needs ol low through its buffer and or still high at the NAND's own threshold, 0.53 to
* 0.63 V in the same sweep, and reset the reverse, so the two are never asserted together.
* The latch node drives the bottom device of each stack, whose source and drain sit at VSSA
* while CK is low whatever the stored state, so this load carries no memory of the last decision.
xsp1 setb olb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 setb or VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on or
xsn1 setb olb sx VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 sx or VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 resetb orb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 resetb ol VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 resetb orb rx VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 rx ol VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch of two NAND gates
* ol falls when the positive inputs win, so setb raises OUTP. A NAND latch passes through both
* outputs high when it flips, never both low.
xlp1 OUTP setb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one gate of logic
xlp2 OUTP OUTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln1 OUTP setb lx VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, as wide as the PMOS
xln2 lx OUTN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 OUTN resetb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 OUTN OUTP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 OUTN resetb mx VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 mx OUTP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsetb setb VSSA cap_cmim w=2.45u l=2.45u ; 9.4 fF
xcresetb resetb VSSA cap_cmim w=2.45u l=2.45u
xcoutp OUTP VSSA cap_cmim w=2.45u l=2.45u
xcoutn OUTN VSSA cap_cmim w=2.45u l=2.45u

.ends strongarm
