* sense pair
.subckt sense INP INN VCM VSSA
xrp INP VCM VSSA rppd w=1u l=38.65u b=0 ; 10 kOhm at 257 Ohm per um of length and 70 Ohm of heads
xrn VCM INN VSSA rppd w=1u l=38.65u b=0
.ends sense
