noise: charge noise of int1 and int2 in their integrating phase, and of the sense pair under its replica current
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/dac15.sp
.include cells/ota1.sp
.include cells/ota2.sp
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include cells/sense.sp
.include cells/strongarm.sp
.include cells/nsq.sp

* supplies and references
* Nets keep clear of the parameter names (vrefp, vcm ...), which ngspice rewrites inside int1.
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vdvdd dvdd 0 {vddd}
vrefp refp_s 0 {vrefp}
rrefp refp_s refp 50
crefp refp 0 100n
vrefn refn_s 0 {vrefn}
rrefn refn_s refn 50
crefn refn 0 100n
vcmref cmref_s 0 {vcm}
rcm cmref_s cmref 50
ccm cmref 0 100n

* bias current from a PMOS mirror on VDDA
xbref bref bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbout ibias bref vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iref bref 0 5u
xbias ibias vbp vbpc vbn vcmi pda pdab vdda 0 bias

* switch gates held in the integrating phase, every unit on A
.subckt drv S X XB VD
xi1 XB S VD 0 sg13g2_inv_2
xi2 X XB VD 0 sg13g2_inv_4
.ends drv
vhi hi 0 {vddd}
xdsmp 0 smp smpb dvdd drv
xdsmpt 0 smpt smptb dvdd drv
xdint hi int intb dvdd drv
xdcf1 0 cf1 cf1b dvdd drv
xdcf2 hi cf2 cf2b dvdd drv
xdirst 0 irst irstb dvdd drv
xda hi a ab dvdd drv
xdb 0 b bb dvdd drv
xdpd 0 pda pdab dvdd drv

* input side of the units, held by the sampling switches' source
rup upin cmref 50
run unin cmref 50
.subckt sampler U IN CK CKB VDDA
xn U CK IN 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp U CKB IN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sampler
xsup1 UP1 upin smp smpb vdda sampler
xsup2 UP2 upin smp smpb vdda sampler
xsup3 UP3 upin smp smpb vdda sampler
xsup4 UP4 upin smp smpb vdda sampler
xsup5 UP5 upin smp smpb vdda sampler
xsup6 UP6 upin smp smpb vdda sampler
xsup7 UP7 upin smp smpb vdda sampler
xsup8 UP8 upin smp smpb vdda sampler
xsup9 UP9 upin smp smpb vdda sampler
xsup10 UP10 upin smp smpb vdda sampler
xsup11 UP11 upin smp smpb vdda sampler
xsup12 UP12 upin smp smpb vdda sampler
xsup13 UP13 upin smp smpb vdda sampler
xsup14 UP14 upin smp smpb vdda sampler
xsup15 UP15 upin smp smpb vdda sampler
xsun1 UN1 unin smp smpb vdda sampler
xsun2 UN2 unin smp smpb vdda sampler
xsun3 UN3 unin smp smpb vdda sampler
xsun4 UN4 unin smp smpb vdda sampler
xsun5 UN5 unin smp smpb vdda sampler
xsun6 UN6 unin smp smpb vdda sampler
xsun7 UN7 unin smp smpb vdda sampler
xsun8 UN8 unin smp smpb vdda sampler
xsun9 UN9 unin smp smpb vdda sampler
xsun10 UN10 unin smp smpb vdda sampler
xsun11 UN11 unin smp smpb vdda sampler
xsun12 UN12 unin smp smpb vdda sampler
xsun13 UN13 unin smp smpb vdda sampler
xsun14 UN14 unin smp smpb vdda sampler
xsun15 UN15 unin smp smpb vdda sampler

* int1, split only so that the DC helpers below can reach the CMFB node
xnet UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UN8 UN9 UN10 UN11 UN12 UN13 UN14 UN15 sump sumn y1p y1n smpt int a a a a a a a a a a a a a a a ab ab ab ab ab ab ab ab ab ab ab ab ab ab ab b b b b b b b b b b b b b b b bb bb bb bb bb bb bb bb bb bb bb bb bb bb bb
+ irst irstb refp refn vcmi vdda 0 int1_net
xota sumn sump y1p y1n cmc cmref vbp vbpc vbn cf1 cf1b cf2 cf2b pda pdab vdda 0 ota1

* DC operating point helpers
* The summing nodes and the CMFB node have no DC path in this phase, and gate leakage alone
* would drag the summing nodes up and cut the pair off. Behavioural sources behind noiseless
* 10 GOhm and 1 GOhm resistors set the DC levels that switching sets in operation (summing
* nodes at VCMI, outputs at VCM, no differential offset) and vanish above a few hertz.
bdcp dcp 0 v = v(vcmi) + 0.5 * (v(y1p) - v(y1n))
bdcn dcn 0 v = v(vcmi) - 0.5 * (v(y1p) - v(y1n))
rdcp dcp sump 1e10 noisy=0
rdcn dcn sumn 1e10 noisy=0
bcmfb cmfb_dc 0 v = v(vbp) + 10 * ((v(y1p) + v(y1n)) / 2 - v(cmref))
rcmfb cmfb_dc cmc 1e9 noisy=0

* charge through int1's integrating switches, over Cs1
* The top plate's own wiring and junctions (Cpar) carry charge through the switch as the units do,
* so v(top) is weighted by 1 + Cpar / Cs1. The weight is the DC level of vweight, which the control
* block sets from the read-outs below once they have run; it has no AC part and adds no noise.
vweight weight 0 dc 0
bqint1 qint1 0 v = (1 + v(weight)) * (v(xnet.topp) - v(xnet.topn))
+ - (v(up1) + v(up2) + v(up3) + v(up4) + v(up5) + v(up6) + v(up7) + v(up8) + v(up9) + v(up10) + v(up11) + v(up12) + v(up13) + v(up14) + v(up15)) / 15
+ + (v(un1) + v(un2) + v(un3) + v(un4) + v(un5) + v(un6) + v(un7) + v(un8) + v(un9) + v(un10) + v(un11) + v(un12) + v(un13) + v(un14) + v(un15)) / 15

* int2 on y1, in the same phase, its Cs2 bottom plates on CMREF and its y1 side open
xnet2 y1p y1n sum2p sum2n y2p y2n smp smpb smpt int intb irst irstb cmref vcmi vdda 0 int2_net
xota2 sum2n sum2p y2p y2n cmc2 cmref vbp vbpc vbn cf1 cf1b cf2 cf2b pda pdab vdda 0 ota2
bdc2p dc2p 0 v = v(vcmi) + 0.5 * (v(y2p) - v(y2n))
bdc2n dc2n 0 v = v(vcmi) - 0.5 * (v(y2p) - v(y2n))
rdc2p dc2p sum2p 1e10 noisy=0
rdc2n dc2n sum2n 1e10 noisy=0
bcmfb2 cmfb2_dc 0 v = v(vbp) + 10 * ((v(y2p) + v(y2n)) / 2 - v(cmref))
rcmfb2 cmfb2_dc cmc2 1e9 noisy=0

* quantizer's Cf2 on y2 with its switches open in this phase, as in int2_loop
.subckt cfload Y TOP FFS FFSB FFH FFHB CM VDDA
xcf TOP BOT cap_cmim w=13.02u l=13.02u
xsn BOT FFS Y 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp BOT FFSB Y VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn BOT FFH CM 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhp BOT FFHB CM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cfload
xdff 0 ffs ffsb dvdd drv
xcf2p y2p cmref ffs ffsb ffs ffsb cmref vdda cfload
xcf2n y2n cmref ffs ffsb ffs ffsb cmref vdda cfload

* charge through int2's integrating switches, over Cs2
bqint2 qint2 0 v = v(xnet2.ctp) - v(xnet2.cbp) - v(xnet2.ctn) + v(xnet2.cbn)

* sense pair on VCM, carrying the half-scale replica current
* A copy of the pair at 0.3 V gives the current at this corner, which the control block then sets
* in isense. The copy is not coupled to the read pair, so its own noise stays out of the read-out.
xsense inp inn cmref 0 sense
isense inn inp dc 15u
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc 0.3

* a spare DAC side, every unit on VREFP, to read Cs1 at this corner
xcs cstop cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u cs_u ab ab ab ab ab ab ab ab ab ab ab ab ab ab ab b b b b b b b b b b b b b b b refp refn vdda 0 dac15
vcs cstop 0 dc 0.2 ac 1

* a spare int1 with its top plates on a driven VCMI and every unit bottom driven alike, to read Cpar
* The units then carry no current, so the source sees the top plates' wiring and junctions alone,
* plus the channel of the closed SMPT switch (about 3 fF), which is off in the integrating phase.
xcpar cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpbot cpsum cpsum cpy cpy qon 0 qon qon qon qon qon qon qon qon qon qon qon qon qon qon qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qon qon qon qon qon qon qon qon qon qon qon qon qon qon qon
+ 0 qon cpbot cpbot cptop vdda 0 int1_net
vcptop cptop 0 dc 0.2 ac 1
vcpbot cpbot 0 dc {vcm} ac 1
vcpsum cpsum 0 dc 0.2
vcpy cpy 0 dc {vcm}

* a spare int2 sampling a driven y1 onto Cs2, top plates on a held VCMI, to read Cs2
xcs2 cs2y cs2cm cs2sum cs2sum cs2sum cs2sum qon qonb qon qoff qoffb qoff qoffb cs2cm cs2vcmi vdda 0 int2_net
vcs2 cs2y 0 dc {vcm} ac 1
vcs2cm cs2cm 0 dc {vcm}
vcs2sum cs2sum 0 dc 0.2
vcs2vcmi cs2vcmi 0 dc 0.2

* quantizer cores held still, to read their capacitances at this corner
* Each core has its own driven port, so the four read-outs share one AC run.
xdqon hi qon qonb dvdd drv
xdqoff 0 qoff qoffb dvdd drv

* top plate with its bottoms on the sampled inputs, as when the reset opens
xqtop cmref cmref cmref cmref cmref cmref qon qonb qoff qoffb qoff qoffb qon qonb qoff qoffb qoff qoffb qoff qoffb qoff qoffb
+ qoff qoffb qoff qoffb qon qonb qoff qoffb qtcmp qttopp qttopn cmref cmref refp refn cmref vdda 0 nsq
vqttopp qttopp 0 dc {vcm} ac 1
vqttopn qttopn 0 dc {vcm}

* CDAC from its own VREFP into the held top plate, every P-side bottom on VREFP and the half unit on VREFN
xqdac cmref cmref cmref cmref cmref cmref qon qonb qoff qoffb qoff qoffb qon qonb qon qonb qon qonb qon qonb qoff qoffb
+ qoff qoffb qoff qoffb qon qonb qoff qoffb qdcmp qdtopp qdtopn cmref cmref qdrefp refn cmref vdda 0 nsq
vqdrefp qdrefp 0 dc {vrefp} ac 1
vqdtopp qdtopp 0 dc {vcm}
vqdtopn qdtopn 0 dc {vcm}

* CRES alone, CINT held on VCM
xqres cmref cmref cmref cmref cmref cmref qon qonb qoff qoffb qon qonb qon qonb qoff qoffb qoff qoffb qoff qoffb qoff qoffb
+ qoff qoffb qoff qoffb qon qonb qoff qoffb qrcmp qrtopp qrtopn qrresp qrresn refp refn cmref vdda 0 nsq
vqrresp qrresp 0 dc {vcm} ac 1
vqrresn qrresn 0 dc {vcm}

* CRES merged with CINT
xqmerge cmref cmref cmref cmref cmref cmref qon qonb qoff qoffb qon qonb qon qonb qoff qoffb qoff qoffb qoff qoffb qoff qoffb
+ qoff qoffb qon qonb qoff qoffb qoff qoffb qmcmp qmtopp qmtopn qmresp qmresn refp refn cmref vdda 0 nsq
vqmresp qmresp 0 dc {vcm} ac 1
vqmresn qmresn 0 dc {vcm}

* input source that .noise asks for, not used since only output noise is read
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

* The operating point needs more than the default 100 iterations at some corners.
.options itl1=1000
.nodeset v(sump)=0.2 v(sumn)=0.2 v(y1p)=0.6 v(y1n)=0.6 v(cmc)=0.7
.nodeset v(sum2p)=0.2 v(sum2n)=0.2 v(y2p)=0.6 v(y2n)=0.6 v(cmc2)=0.7

.control
set num_threads=1
* .noise runs only with every vector saved
save all
ac lin 1 1meg 1meg
let cs1 = mag(i(vcs)) / (2 * pi * frequency)
wrdata noise_cs1.dat cs1
let cpar = mag(i(vcptop)) / (2 * pi * frequency) / 2
wrdata noise_cpar.dat cpar
let cs2 = mag(i(vcs2)) / (2 * pi * frequency)
wrdata noise_cs2.dat cs2
let ctop = mag(i(vqttopp)) / (2 * pi * frequency)
wrdata noise_ctop.dat ctop
let cdac = mag(i(vqdtopp)) / (2 * pi * frequency)
wrdata noise_cdac.dat cdac
let cres = mag(i(vqrresp)) / (2 * pi * frequency)
wrdata noise_cres.dat cres
let cmerge = mag(i(vqmresp)) / (2 * pi * frequency)
wrdata noise_cmerge.dat cmerge
op
let weight = real(ac1.cpar) / real(ac1.cs1)
let replica = abs(i(vsref))
alter vweight dc = $&weight
alter isense dc = $&replica
op
let weight_set = v(weight)
let replica_volts = v(inp) - v(inn)
let replica_amps = @isense[dc]
wrdata noise_set.dat weight_set replica_volts replica_amps
* Both charge sweeps reach 100 GHz, past every pole. Above about 30 GHz the read-outs carry the MIMs'
* 55 mOhm series resistors, which hold under 1% of either integral.
noise v(qint1) vnin dec 20 1 100g
setplot previous
wrdata noise_int1.dat onoise_spectrum
noise v(qint2) vnin dec 20 1 100g
setplot previous
wrdata noise_int2.dat onoise_spectrum
noise v(inp, inn) vnin dec 20 1 1meg
setplot previous
wrdata noise_sense.dat onoise_spectrum
rusage all > rusage.log
.endc
.end
