nsq_loop: quantizer coefficients in the running modulator, 0.7 FS sine at 31.25 kHz, 12 conversions from 8 us
.include $ROOT/benches/modulator.sp

* power-down released at 0.5 us
vpd pd_s 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0)
rpd pd_s pd 1k

* replica current for a 0.42 V peak sine
* A fast tone moves u from sample to sample, so the fit can tell the input path from y1 and y2.
xsref sref_p sref_n sref_cm 0 sense
vsref_cm sref_cm 0 {vcm}
vsref sref_p sref_n dc 0 sin(0 0.42 31.25k)
fin inn inp vsref -1
iload inn inp dc 0 sin(0 0.42u 31.25k)

.control
set num_threads=1
* benches/nsq_loop.py reads these vectors in this order.
* Twelve conversions hold every fitted coefficient within 1% of a 65-conversion record at tt.
save v(xdut.ffs) v(xdut.toprst) v(xdut.cmpck) v(xdut.nss) v(xdut.nsm) v(xdut.bit3) v(xdut.bit2) v(xdut.bit1) v(xdut.bit0)
+ v(xdut.half) v(xdut.cmp) v(xdut.topp) v(xdut.topn) v(xdut.xnsq.intp) v(xdut.xnsq.intn) v(xdut.resp)
+ v(xdut.resn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(inp) v(inn) v(refp) v(refn)
tran 7.62939n 20.9u 8u 30n
rusage all > rusage.log
wrdata nsq_loop.txt v(xdut.ffs) v(xdut.toprst) v(xdut.cmpck) v(xdut.nss) v(xdut.nsm) v(xdut.bit3) v(xdut.bit2) v(xdut.bit1)
+ v(xdut.bit0) v(xdut.half) v(xdut.cmp) v(xdut.topp) v(xdut.topn) v(xdut.xnsq.intp) v(xdut.xnsq.intn)
+ v(xdut.resp) v(xdut.resn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(inp) v(inn) v(refp) v(refn)
.endc
.end
