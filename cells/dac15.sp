* dac15: one side of the 15-unit feedback DAC, which also samples the input
.subckt dac15 TOP U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SPB8 SPB9 SPB10 SPB11 SPB12 SPB13 SPB14 SPB15 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 REFP REFN VDDA VSSA

* units
xc1 TOP U1 cap_cmim w=9.36u l=9.36u ; 133 fF from 1.5 fF/um2 and 40 aF/um of edge, so Cs1 = 2 pF
xc2 TOP U2 cap_cmim w=9.36u l=9.36u
xc3 TOP U3 cap_cmim w=9.36u l=9.36u
xc4 TOP U4 cap_cmim w=9.36u l=9.36u
xc5 TOP U5 cap_cmim w=9.36u l=9.36u
xc6 TOP U6 cap_cmim w=9.36u l=9.36u
xc7 TOP U7 cap_cmim w=9.36u l=9.36u
xc8 TOP U8 cap_cmim w=9.36u l=9.36u
xc9 TOP U9 cap_cmim w=9.36u l=9.36u
xc10 TOP U10 cap_cmim w=9.36u l=9.36u
xc11 TOP U11 cap_cmim w=9.36u l=9.36u
xc12 TOP U12 cap_cmim w=9.36u l=9.36u
xc13 TOP U13 cap_cmim w=9.36u l=9.36u
xc14 TOP U14 cap_cmim w=9.36u l=9.36u
xc15 TOP U15 cap_cmim w=9.36u l=9.36u

* bottom-plate switches
xp1 U1 SPB1 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 kOhm at 0.9 V Vsg, 0.6 ns against the unit
xn1 U1 SN1 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 3 kOhm at 0.8 V Vgs
xp2 U2 SPB2 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 U2 SN2 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 U3 SPB3 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 U3 SN3 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 U4 SPB4 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 U4 SN4 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp5 U5 SPB5 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 U5 SN5 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp6 U6 SPB6 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 U6 SN6 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp7 U7 SPB7 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn7 U7 SN7 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp8 U8 SPB8 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn8 U8 SN8 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp9 U9 SPB9 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn9 U9 SN9 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp10 U10 SPB10 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn10 U10 SN10 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp11 U11 SPB11 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn11 U11 SN11 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp12 U12 SPB12 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn12 U12 SN12 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp13 U13 SPB13 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn13 U13 SN13 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp14 U14 SPB14 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn14 U14 SN14 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp15 U15 SPB15 REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn15 U15 SN15 REFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wires
cw_u1 U1 VSSA 5f ; estimated wire load
cw_u2 U2 VSSA 5f ; estimated wire load
cw_u3 U3 VSSA 5f ; estimated wire load
cw_u4 U4 VSSA 5f ; estimated wire load
cw_u5 U5 VSSA 5f ; estimated wire load
cw_u6 U6 VSSA 5f ; estimated wire load
cw_u7 U7 VSSA 5f ; estimated wire load
cw_u8 U8 VSSA 5f ; estimated wire load
cw_u9 U9 VSSA 5f ; estimated wire load
cw_u10 U10 VSSA 5f ; estimated wire load
cw_u11 U11 VSSA 5f ; estimated wire load
cw_u12 U12 VSSA 5f ; estimated wire load
cw_u13 U13 VSSA 5f ; estimated wire load
cw_u14 U14 VSSA 5f ; estimated wire load
cw_u15 U15 VSSA 5f ; estimated wire load
cw_refp REFP VSSA 60f ; estimated wire load
cw_refn REFN VSSA 60f ; estimated wire load

.ends dac15
