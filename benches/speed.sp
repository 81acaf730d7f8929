speed: ten samples of the whole modulator at a zero input, for the cost of a sample
.include $ROOT/benches/modulator.sp

vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k
iin inn inp dc 0

.control
set num_threads=1
save v(valid)
tran 7.62939n 10.7u 0 30n
rusage all > rusage.log
.endc
.end
