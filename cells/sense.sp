* sense pair
.subckt sense INP INN VCM VSSA
xrp INP VCM VSSA rppd w=1e-6 l=20e-6 b=0 m=1
xrn VCM INN VSSA rppd w=1e-6 l=20e-6 b=0 m=1
.ends sense
