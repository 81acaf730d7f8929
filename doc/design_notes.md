# Design notes

Short records of what went wrong or changed while the blocks were designed, with the cause and the fix. The
newest note is at the end of its section.

## Plan changes

**Top-plate sampling order.** The plan had the top-plate reset and the feedforward bottom-plate sampling end
together at tick 2.0, with the Cf bottom plates going to VCM in the same edge. That leaves no non-overlap
between the two bottom-plate switches, and the top plate would open after its bottoms stopped tracking. We
open the top-plate reset at 1.0, stop the bottom plates tracking at 1.5 (FFS) and move them to VCM at 2.0
(FFH). The sum is taken at 1.0, when y1 and y2 are held and only u still moves, by a few microvolts in the
half tick. The first strobe stays at 2.5.

**Half-unit residue cap.** Sampling with the CDAC at mid code 1000 puts the final residue on the top plate
half an LSB above the true residue s - v, because the thresholds sit at 2(c - 8)/15 while the output level is
(2c - 15)/15. Left in, the passive integrator would carry 0.05 FS of offset, and the 4x pair would shift
every threshold by about 1.5 LSB. A cap of cu/2 a side steps at tick 6.0 (HALF) and removes the offset
before CINT takes its share.

**Unit state in power-down.** The DAC units are driven as pairs (A puts the P-side unit on VREFP and the
N-side unit on VREFN, B the reverse). In power-down the logic holds A low and B high, so every P-side unit
bottom plate sits on VREFN and every N-side one on VREFP. No unit is ever on both references, and the plan's
state with every unit on VREFN would need a third control per unit for no saving in current.
