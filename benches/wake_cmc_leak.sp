wake_cmc_leak: whole modulator at a zero input, PD released at 50 ns, 20 samples
.include $ROOT/benches/modulator.sp

vpd pd_s 0 pwl(0 {vddd} 50n {vddd} 52n 0)
rpd pd_s pd 1k

iin inn inp dc 0

.control
set num_threads=1
save v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.cmc) v(xdut.xint2.cmc)
tran 7.62939n 19.6u 0 30n
linearize v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.cmc) v(xdut.xint2.cmc)
wrdata wake_cmc_leak.dat v(valid) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.cmc) v(xdut.xint2.cmc)
.endc
.end
