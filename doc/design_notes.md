# Design notes

Short records of what went wrong or changed while the blocks were designed, with the cause and the fix. The
newest note is at the end of its section. Every figure here comes from ngspice, from `signoff sim` of the
bench named beside it, from a scratch copy of a modulator deck where the note says so, or from a CI
rehearsal of 2026-12-21. Figures taken before the quantizer core was drawn come from the schematic netlists
with estimated wire loads; the Layout notes and the notes that name the extracted core come from nsq
extracted from layout/nsq.py (capacitance only).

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

**Simulation time per sample.** The first complete netlist (525 PSP instances, 222 of them in the
kit drivers of the logic) took 55 s a sample with gear and reltol 1e-4, and 16.3 s with trap, reltol
1e-3, xtrtol 7, chgtol 1e-13 and rshunt 1e10 (636 accepted time points and 3.7 Newton iterations a point).
The load of the PSP instances was 88% of the time. Three changes brought `make speed` at tt to 6.8 s a
sample (409 time points and 1895 iterations a sample, 391 PSP instances):

- The 15 unit selects and their complements come straight from the logic's bridges. That removed the
  150 transistors of the unit drivers, about a quarter of the run time on the same time points.
- The bench clock is an XSPICE square source. A pulse source's corners are permanent breakpoints, and
  after each one ngspice cuts its step to a tenth of the step before it or of the gap to the next
  breakpoint, then doubles it back. A half tick without a logic event took 13 time points, 5 of them on
  the 1 ns edge. The square source's corners are temporary breakpoints, which the solver lands on without
  that cut, and such a half tick now takes 5. The edge at the pin is the same 1 ns ramp behind 50 Ohm.
- The logic's outputs follow an input event by 100 ps rather than 1 ps. After the 1 ps gap the solver
  restarted near a picosecond after every output event.

Settings that were tried on a 4.4 us run at tt and not taken: gear (7% more time points), trap with xmu 0.3
(no change), bridge and d_cosim delays of 0.1 ps (6% more) or 289 ps (5% more), a 10 ns maximum step (6%
more), reltol 2e-3 (6% fewer time points and iterations, but a looser solution than the loop's 0.05%
settling calls for), abstol 1e-10 with vntol 10 uV (3% fewer iterations) and xtrtol 15 (6% fewer points).

**Cost of the runs that finish.** The loads behind the latch and chgtol 1e-14 raised `make speed` at tt to
10.4 s a sample (557 time points, 2,460 Newton iterations, 399 PSP instances, run alone on 2026-12-21), where
the same bench before them took 9.0 s (407 points, 1,937 iterations) on the same machine that day; the 6.8 s
of the earlier measurement was taken before the comparator's gated latch. The budget of 8 s a sample is not
met. Trials on copies of the speed bench (hand runs): abstol 1e-10 cut 1.5% of the iterations, xmu 0.4 cut 4%,
xmu 0.25 and 0.1 added 6% and 15%, gear added 30%, bypass and itl4 10 or 20 changed nothing, and the five
units of each 4x pair drawn as one device saved no time. In a record with every node saved, the steps stay
near 0.1 ns from tick 0 to tick 9, where the SAR's top plates, bottom-plate drivers and the internal nodes of
the MIM models (a 55 mOhm series resistor each) ring from step to step by about 0.5 mV under the trapezoidal
rule, while the integrating phase after its first tick takes 5 points a half tick. The ringing of the MIM
nodes turned out not to set the step (Where the time points of a sample go).

**Where the time points of a sample go.** A record of the speed bench with its time vector saved (scratch
copy, tt, schematic) puts 5 time points in each of the 13 half ticks in which the logic changes no output
(the clock edge, its end, then steps of 2, 4 and 8 ns) and 18 to 35 in each of the other 19. In those, 8
points fall in the first 1.24 ns after the clock edge, where the logic's input event, its output events 100
ps later and the ends of the bridges' 200 ps ramps are breakpoints that each cut the step to a tenth, and
the rest grow from about 50 ps under the truncation error of the drivers' and switches' transients, slowest
in the four strobe half ticks. The MIM models' 55 mOhm series resistors do not set the step: the same bench
with the bare MIM cores (a diagnostic copy, not a design) took 556 points and 2,451 iterations a sample
against 557 and 2,449.

**Trials against the 8 s budget.** Each on a copy of the speed bench at tt, counted in accepted points,
Newton iterations and PSP instances a sample, whose product sets the time (the seconds of these runs were
taken with other simulations on the machine). Baseline 557, 2,449, 399.
- xtrtol 3 gave 654 and 3,080; xtrtol 14 stopped on 'timestep too small' at 7.6 us.
- Complements from the bridges, without kit inverters, on the lightly loaded lines (BIT3 to BIT0, HALF, NSS,
  NSM, NSR): 579, 2,544, 367, 4.5% less time.
- The same with xmu 0.4 and abstol 1e-10: 546, 2,388, 367, 10% less.
- reltol 2e-3 alone: 499, 2,197, 10% less; with the two above 490, 2,166, 19% less; and with xtrtol 10 as
  well 458, 2,078, 22% less. A whole mod_dc record at tt with reltol 2e-3, xmu 0.4, abstol 1e-10 and the
  bridge complements stopped on 'timestep too small' at 15.51 us, at the second comparator strobe of a
  sample. The latch needs the step control that reltol 1e-3 and xtrtol 7 give it.
- With nsq extracted from layout/nsq.py (capacitance only) the bench takes 599 points, 2,556 iterations and
  401 PSP instances, 5% more time than the schematic; with the bridge complements, xmu 0.4, abstol 1e-10 and
  vntol 100 uV on top, 620, 2,483 and 369, 11% less than that.
None of these reaches 8 s a sample: `make speed` on the extracted core, run alone after the CI rehearsal, gives
9.54 s a sample, and the best of the trials would take it to about 8.5 s. The decks keep the settings that
every record has completed with, and the budget stays open. The plan now keeps the budget as a count, PSP evaluations a sample
(Newton iterations times PSP instances), at most 0.8 million at tt, because seconds move between machines. With
the repaired bootstrap (407 PSP instances) `make speed` gives 2,529 iterations, 1.03 million evaluations and
7.59 s a sample, run alone on 2026-12-22, and the CI rehearsal of that day took 161.1 CPU minutes where those of
2026-12-21 took 307 to 310 with nearly the same counts.

**'Timestep too small' in the modulator runs.** With gear the long runs stopped at 20 to 40 us at ss_hot
and ff_hot, always 1 or 7 ns after a clock edge, inside a comparator reset or regeneration. Slower bridge
edges alone or input hysteresis alone did not cure it with gear. Trap with 200 ps bridge edges, and trap with
hysteresis on the logic inputs, each ran 45 us at both corners, so the decks use trap and the bridges have
both. The whole runs of the CI rehearsal still stopped the same way at tt (65 us), ss_hot (48 us) and
ss_cold (50 us) in mod_dc, and at 12 to 18 us in wake. At ss the codes widened to 7 and 15 a few samples
before the stop, so the 4u/2u latch, which decides in 17 ns at ss_hot, was the first suspect. The cure is under
Quantizer (Set and reset together, Stops cured).

## Integrators

**Wide single fingers.** An sg13_lv device with one finger much wider than 10 um carried far less current
than its width implies (W = 50u, ng = 1 gave 0.5 uA instead of 25 uA). Every finger is now 10 um or narrower.

**Low NMOS gain.** NMOS gm/gds is only 25 to 45 in this kit, so a plain folded cascode reached about 60 dB.
One common-source booster per side, run at the sink's current density, lifts A0 to 81 to 87 dB and keeps the
sink saturated at every corner.

**Floating nodes in the AC benches.** Gate leakage pulled the summing nodes to 0.85 V and cut off the input
pair, which gave a false loop gain of 35 dB. Behavioural DC helpers behind noiseless 1 to 10 GOhm resistors
now fix the DC levels of the summing nodes and CMC in int1_loop, int2_loop and noise; they vanish above a
few hertz.

**Flicker from the CMFB sources.** The 15 um2 PMOS sources gave half the noise at 1 kHz. Making them 192 um2
at L 4u while the bias reference stayed at L 1u mismatched their Vsg, which pulled the output common mode
150 mV low and slowed settling. Every PMOS current source now sits at L 4u and one current density.

**Noise integrated to a hand-set cut-off.** The noise bench read ota1's summing node in the integrating
phase and integrated its white part to ten times the loop's half-power corner, because the sweep to 10 GHz
gave 26.6 uVrms at tt and 27.1 at ss_hot. The summing node's noise reaches the units only up to the
switch-and-Cs pole, so neither figure was the charge error. The bench now reads the charge through int1's
integrating switches over Cs1 and integrates its white part over the whole sweep to 100 GHz with no cut. The
post script fails if the density at the sweep's end is not under 1e-3 of its flat level, or if a 1/f^2 tail
past the end would hold more than 1% of the integral. The integrating phase's switch noise is now in the read
charge, so kT/C is counted for the sampling phase only (9.0 uVrms at tt). Of the 11.56 uVrms of white charge
noise at tt, ota1 gives 9.56, the integrating switches 5.69 and the unit bottom switches 3.16 (a hand run with
per-device .noise output). The sense pair's thermal noise is part of the sampling kT/C, so we add only its
flicker under the 14.8 uA half-scale current (1.09 uVrms). int2 is referred to the input through
z^-1 (1 - z^-1) and adds 1.10 uVrms, Cs2's sampling kT/C included. in_uvrms reads 17.12 at tt, 17.25 at ss_hot
and ss_cold and 17.56 at ff_hot (signoff sim at 100 C, schematic with nsq extracted).

**The top plates in the charge read-out.** A read of the voltage across the units alone gave 16.6 uVrms at tt
instead of 17.1. The top plates carry 80 fF of estimated wiring and about 10 fF of switch junctions, and their
charge also passes through the integrating switch and is lost when the top plate returns to VCMI. A spare
int1, whose top plates and unit bottoms are driven by equal AC sources, reads this capacitance at each corner
(90.4 fF), and the deck weights v(top) by 1 + Cpar/Cs1.

**A bracket in the read-out.** The first unit sum subtracted only the first N-side unit, because a bracket was
missing. The N side's bottom switches then seemed to stay flat to 3 GHz while the P side's fell from 30 MHz,
which per-device .noise output showed. The two sides are symmetric, so a contribution that differs between
them points at the read-out.

**Node names in large subcircuits.** Inside a subcircuit of more than about 101 ports, ngspice turns a net
that shares its name with a deck parameter (vdd, vddd, vrefp, vrefn, vcm) into a new floating net named like
`{vrefp}`. int1, ctrl and every net that reaches them use other names (REFP, REFN, CMREF, VDIG).

**Slow wake-up from the switched-capacitor CMFB.** wake read 10.91 us at tt and ff_hot and 12.86 us at ss_hot
and ss_cold. After the reset window each common-mode error shrank to 2/3 a sample, which is Cc / (Cc + Cr) with the
refresh capacitor Cr at half the sense capacitor Cc, so an error of 0.1 to 0.4 V took 6 to 9 samples to reach the
5 mV band. The error was that large because forcing the CMFB nodes during reset does not put the capacitors at
their working voltage: with 0.48 V of gate drive at ss_cold the forcing switches gave way to the OTA's own
imbalance (y1 242 mV low at the end of the window), and at release CMC moved off VBP against a gate capacitance
about five times Cc, which stepped the outputs by about 70 mV at tt. Cr is now twice Cc (600 fF in ota1, 400 fF
in ota2) and the CMFB switches four times wider, so the error falls by three a sample, and wake reads 6.02 us at
tt and ff_hot and 7.00 us at ss_hot and ss_cold (signoff sim). The same change moved int1_settle to 158 ns at tt
and 218 ns at ss_cold, noise at 100 C to 18.5 to 19.0 uVrms (less folded ota1 white noise under the larger load)
and powerdown_current to 0.774 uA at ff_hot (junction leakage of the wider switches on CMREF), all by signoff
sim. With every CMFB capacitor starting at 0 V (wake_discharged, ff_hot) the forcing recharges them within about
0.1 us and wake-up reads the same 6.02 us.

**The quantizer in the noise estimate.** The noise bench now reads the extracted quantizer's top-plate,
CDAC, CINT and CRES capacitances in the same run and adds their kT/C, shaped by NTF1 and referred to the
input through Ctop/Cdac: 0.25 to 0.28 uVrms at 100 C, which moves in_uvrms by about 0.002 uVrms (17.122 at
tt, 17.246 at ss_hot and ss_cold, 17.563 at ff_hot with the charge read-out above, signoff sim). The first CDAC read-out took the current
drawn from the driven VREFP source and got 1,069.5 fF at tt, because that current also charges every CDAC
bottom plate's capacitance to substrate and the switch junctions; the top-plate term would have come out about
36 times too low. The current into the held top plate gives the coupling alone, 176.9 fF against 171 fF drawn.
Extraction also puts CINT at 335 fF and CRES at 960 fF at tt against 256 and 768 fF drawn, so rho is 0.734
and a 0.259 there, below the plan's 0.76 to 0.80, and these are the values the model must take.

## Quantizer

**Comparator hysteresis.** The SR latch loaded the StrongARM outputs directly, and its gate capacitance
follows the stored state, so decisions leaned toward the previous one by 19 mV. One inverter per output now
drives a NOR latch, and the bench offset is under 0.02 mV.

**Pair ratio.** During evaluation the input devices' gate charge pulls down the floating CRES and top plate.
The 4x pair has four times the gate capacitance on a similar load, so it lost more overdrive and measured
3.2. A narrow tail raised it to 3.4, and five units a side give 4.1 to 4.3. The model takes `pair_ratio`
from the cmp bench rather than assuming 4.

**Bootstrap leakage at ff_hot.** Every leak from the boosted nodes is drawn from the input through the boost
capacitor, behind the sense pair's 10 kOhm, and gave 364 uV of tracking error. In this kit NMOS leakage grows
with length (2.4 nA/um at L 0.13u against 21 nA/um at L 0.5u at ff_100), so the boosted-node devices are
narrow minimum-length NMOS now, and the error is 23 uV. The plan's rule of twice-minimum length for switches
on VDDA holds for PMOS only.

**Set and reset together.** The whole-modulator run at tt stopped at 65.34 us because, on a near-zero
input, the slow latch let both outputs sink through the buffers' threshold before it regenerated, so the
NOR latch was set and reset at once and the step collapsed. The buffers now switch near 0.4 V, and set
needs ol low and or still high (reset the reverse) through two gated NAND stacks ahead of a NAND latch, so
set and reset can never be asserted together. The cmp bench reads 0 ns of CMP and CMPN low together and 0 ns
of set and reset together at ss_cold.

**A fast latch in the modulator runs.** A minimum-length latch decided 10 uV in 5.1 ns at ss_cold on the cmp
bench, but in a 25 us modulator run at tt 19 to 27 of 100 strobes stayed undecided with 17 mV at the input,
and the codes spread from 4 to 15. The solver takes 0.2 to 0.5 ns steps after a strobe, and an implicit
method damps a regenerating mode whose time constant is far below its step. With the 4u/2u latch and the
gated set and reset every strobe of the same run decided, the codes stayed at 10 to 12, and the cmp bench
gives 20.7 ns for 10 uV at ss_cold, 9.8 ns before the strobe ends. A 2u/1u latch decided every strobe but
stopped on 'timestep too small' at 20.4 us while its NAND latch flipped.

**Gear against trap in the modulator runs.** With the square clock the steps between events grow to
several nanoseconds. With a 2u/1u latch, trap rang on SMP and SMPT (1.13 and 1.27 V on alternate steps)
until a run stopped at 9.5 us. Gear stopped on 'timestep too small' at 0.99 us at ss_hot, 5.8 us at ss_cold
and 2.75 us in the sine record at tt, at the same times with xtrtol 3 and 7, and trap with xmu 0.3 stopped
at 8.7 us at ss_hot. Plain trap with the 4u/2u latch ran 12 to 25 us records at tt, ss_hot and ss_cold
with every strobe decided, so the modulator decks use it.

**Stops left in the whole-modulator runs.** With the gated comparator and trap, the CI rehearsal's records
still stopped on 'timestep too small': mod_dc at tt (28.0 us), ss_hot (18.6 us) and ss_cold (17.5 us),
mod_sine at tt (98.3 us) and wake at ss_cold (21.0 us). The ss_hot stop, recorded from 18.45 us with every node
saved, reproduced at the same time. Both latch outputs had sunk to 0.44 to 0.47 V, the solver was taking 2 to
3.7 ns steps on the slow regeneration, and within one 3.7 ns step or fell to 0.30 V and its buffer's output
rose from 0 to 0.86 V; no step after that converged, down to a step of 3.75e-20 s. xtrtol 5 and a 5 ns maximum
step each ran that record past 20 us but stopped other records earlier, so neither was taken.

**Stops cured.** With chgtol 1e-14 in place of 1e-13 the same deck at +0.3 V stopped at 1.84 us at tt, the
same way: the latch sank in 1.2 to 1.4 ns steps and its buffer, the set and reset gates and the output latch
all switched inside one step. That short record made each trial take half a minute (hand runs outside the
benches). A limit of 500 Newton iterations a point stopped at the same time, and a 0.5 ns maximum step ran
through at five times the time points. A small capacitive load on the buffer outputs (20 fF) and on the set,
reset and output latch nodes (10 fF) ran through with 40% fewer Newton iterations, because none of those nodes
now switches in a few picoseconds. The loads alone were not enough at chgtol 1e-13 (40 us records stopped at
31.9 us at tt and 24.4 us at ss_hot), while loads and chgtol 1e-14 together ran 40 us at tt and ss_hot, and then
mod_dc's whole 163 us at tt, ss_hot, ss_cold and ff_hot, wake at ss_cold and the comparator benches (signoff
sim, each at its corner). The loads are kit MIM capacitors in the strongarm cell, and the decks keep ngspice's
default chgtol of 1e-14. The cmp bench at ss_cold now decides 10 uV in 21.6 ns, 8.9 ns before the strobe ends.

**Half-scale error from the end of integration.** In the CI rehearsal mod_dc at ff_hot ran its 160 codes with
the mean output 0.658% FS below the input, where the first netlist read an error of 0.030% FS. Once the records
ran through, tt read 0.551% FS low and ff_hot 0.558% (signoff sim). The loop was stable (codes 10 to 13, y1 mean
under 0.003 FS), so the error was in what int1 integrates. INT and the unit selects ended on the same clock
edge, and since the unit selects come straight from the logic's bridges, the unit switches opened about two
gate delays before INT took the top plates off the integrator. Each unit switch then dropped its channel charge
onto a floating bottom plate that was still coupled into the integrator, and since a P-side unit on VREFP sits
behind a PMOS where the N-side unit on VREFN sits behind an NMOS, that charge follows the code: a gain error of
the DAC. INT now ends at tick 15.5, half a tick before the units leave their references at 16.0, the rule of
bottom-plate sampling applied to the end of the transfer. mod_dc then read 0.066% FS at tt, 0.081% at ss_hot,
0.031% at ss_cold and 0.059% at ff_hot (signoff sim, all with the mean code above the input). int1 has 7 ticks
to settle in place of 7.5; int1_settle gives 125 ns at tt and 206 ns at ss_cold, with 302 and 221 ns of slack.

**Solver tolerances and the modulator's accuracy.** The modulator decks used reltol 1e-3, chgtol 1e-13 and
xtrtol 7 for speed, and these were too loose for the fast parts of the circuit. A ring of three kit inv_1 (a
hand run, not a project bench) oscillates with a 153 ps period at 1 ps steps, 504 ps with these settings, 200 ps
with chgtol 1e-14 and 156 ps with reltol 1e-4, so gate delays in the modulator runs are wrong by up to three
times. chgtol 1e-13 hides the charge of any node under about 100 fF from the step control. On the cmp_float
bench with a minimum-length latch these settings gave 21 to 29 wrong decisions of 51 at the four corners,
10 mV inputs among them, while reltol 1e-4, chgtol 1e-14 and xtrtol 1 gave none, and the 4u/2u latch gave 1 to
21 wrong against none. With those settings the modulator records at ss_hot (to 25 us) and at tt with the
minimum-length latch (to 110 us, codes 10 to 13) ran through, but a sample cost 1,570 to 1,710 time points and
7,000 to 7,700 Newton iterations, about four times the present figures. The decks now take chgtol 1e-14 with
reltol 1e-3 and xtrtol 7. A copy of cmp_float with these settings (hand runs, not a bench of the sign-off) gave
3 wrong decisions of 51 at tt and 15 at ss_cold, all on the 10 uV strobes, and 7 at ff_hot, on the 10 uV and
100 uV strobes. That is under 0.5% of the quantizer's step, and it sits inside the loop, which shapes it like
the quantizer's own error.

**Held input of the comparator bench.** With gear, reltol 1e-4, xtrtol 7 and one tick of tracking, a 10 uV
strobe after a 10 mV one held 5.6 uV, because the input's settling rang across 20 ns steps. The bench now
tracks for 1.9 ticks, and with xtrtol 1 the held inputs land within 3% of the applied ones. Its both-low time
counts only overlaps seen at a simulated time point, because an interpolation across one long step showed an
overlap that neither end of the step held.

**Offsets under mismatch.** With 8 fixed seeds at tt (`make mismatch`), the comparator's offset referred to the
1x input has a sigma of 5.7 mV, not the 2.3 mV of the 1x pair alone, because the 4x pair's mismatch reaches the
1x input multiplied by the pair ratio of about 4. The first search covered only +-10 mV and one seed tripped at
9.1 mV, one step from the end, so the search now spans +-30 mV (1x) and +-8 mV (4x) and a search that never
moves one end of its range fails the run. The DAC units spread by 0.106% about their side's mean (the kit's 1% um
gives 0.107% for a 133 fF unit), ota1's offset has a sigma of 0.31 mV, and Cf1, Cf2 and Cf3 sit at 1.4999,
1.5002 and 0.7498 times the 15 CDAC units with sigmas of 0.0012, 0.0013 and 0.0008.

**Drawing the quantizer core.** The schematic's MIM sides of 3.213 and 2.701 um are off the 5 nm grid, so the
units are drawn 3.215 and 2.70 um (0.1%, which LVS accepts); the Metal4 shield over the bottom-plate lines needed
slits past 30 um of width, and landing pads under 0.144 um2 failed the Metal3 and Metal4 minimum area. With one
Metal3 track a net in alphabetical order, TOPP ran beside TOPN and RESP beside TOPN: the extraction gave 49 fF
between the top plates and nsq_step on the extracted core read k 2.84 with 7 wrong decisions at tt. The top plates
and comparator nodes now run nearest the devices, in pairs between VSSA guard lines (k 2.97 at tt). With every
comparator device drawn the same way round, dr took 1.91 fF to or against 0.59 fF from dl to ol and nsq_step
decided trials down to -19 mV the wrong way; a VSSA column after every device and equal spans for twin nets bring
the twins within 0.1 fF and the errors at tt to 0. Columns 0.5 um apart put 82 fF of wiring on ol and or, and the
latch missed its set and reset window at ss_hot on trials of +2.7 and -1.2 mV; at 1 um spacing ol carries 55 fF
and ss_hot reads no error. ss_cold still gives one wrong decision on the extracted core, the last trial of a
conversion where the top plate reads -0.8 mV and CRES +0.2 mV: the top plate's 73 fF to VSSA and 39 fF to TOPN
cut the step by 17% (lsb 13.8 mV against 16.3 mV on the schematic). All of these are hand runs of nsq_step on
the extracted core.

**Crossed corners.** The block benches ran once outside the sign-off at four crossings of the specification's
ranges (hand runs of `signoff sim` with a scratch configuration): ff at 100 C and 1.08 V with bcs passives, ss at
0 C and 1.08 V with bcs passives, ff at 100 C and 1.32 V with wcs passives, and ss at 100 C and 1.08 V with bcs
passives. No block stopped working and no row was missed there. int1_settle read 173 to 198 ns, int1_pm 88.6 to
97.8 deg, int2_pm 87.0 to 104.8 deg, noise at the corner's temperature 17.4 to 20.1 uVrms, held under 0.0005% FS,
nsq_step no wrong decision, and the pd bench 0.14 to 0.84 uA (the highest at ff, 100 C, 1.32 V, wcs passives).
The thinnest margins are the comparator's: 10 uV decides 3.1 ns before the strobe ends at ss, 100 C and 1.08 V
with bcs passives, and 2.7 ns at the locked ss_hot corner (cmp bench, signoff sim), where the loads behind the
latch added about 1 ns. The bootstrap puts 1.54 V across a device at ff, 100 C, 1.32 V with wcs passives. The
logic's ctrl_cosim bench first could not run there, because its deck took no {vdd} from a corner. Its comparator
stand-in now swings to VDDA, as the comparator's output latch does, and at all four crossings it read no unknown
output, 16 ticks between VALID edges, A and B of a unit never high together and no error in the safe states. Its
break-before-make dead time, counted from zero gate drive with no credit for the threshold, is -6 to -5 ps at a
1.08 V logic supply (as at the locked ss corners) and 23 ps at 1.32 V, so the switches' thresholds carry the real
dead time. The 1.54 V across a bootstrap device at ff, 100 C, 1.32 V with wcs passives was above the kit's
1.5 V rating, which no row held then. With the repaired bootstrap (Input sampling) the bootsw bench reads
1.29 V (ss, 0 C, 1.08 V, bcs), 1.14 V (ff, 100 C, 1.08 V, bcs), 1.38 V (ff, 100 C, 1.32 V, wcs) and 1.23 V
(ss, 100 C, 1.08 V, bcs) across any terminal pair within +-FS, and held minus tracked stays under 0.0004% FS
there (hand runs of `signoff sim` with a scratch configuration of the four crossings, schematic). The rows
bootsw_vmax_dev and held_charge now hold both at the locked corners in every CI run.

**Coefficients in the loop.** nsq_loop runs the whole modulator on a 0.7 FS sine at 31.25 kHz and fits the
first trial's top plate over its conversions. Over 65 conversions (samples 8 to 72) it gave k a1 1.510, k a2
1.503 and k a0 0.746 at tt with a fit of 0.003 LSB rms, 1.443, 1.470 and 0.735 at ss_cold, 1.493, 1.482 and
0.747 at ff_hot, against the plan's 1.5, 1.5 and 0.75 (signoff sim, nsq as its schematic without wire loads).
The loop's own decisions bound g to 3.45 to 4.47 at tt, 3.53 to 3.85 at ss_cold and 3.42 to 3.74 at ff_hot,
with no decision outside its bound, where the cmp bench gives a pair ratio of 4.12 to 4.17, and rho and a read
0.771 to 0.782 and 0.237 to 0.240. Reading u at the first strobe first gave k a2 1.88 and k a0 0.66 at tt,
because the units' kick has not settled at the pins then (INN swings about 0.24 V below its level); u is read
as the top plate samples it, when TOPRST opens. The model bench now runs it for 12 conversions from 8 us
(Model bench, below), and with nsq extracted it reads k a1 1.489, k a2 1.438 and k a0 0.727 at tt.

**main_tt against the ideal loop.** In the CI rehearsal of 142e825 with nsq extracted, mod_sine gave 79.93 dB
where the ideal loop on the same input samples gave 85.47 dB, and the ideal loop with the coefficients that
nsq_loop measured in the running modulator (k a1 1.51, k a2 1.503, k a0 0.746, g 3.6, rho 0.776, a 0.238) gave
79.84 dB on that input (Python on the rehearsal's record, a hand run). That was taken for the loop's own
coefficients, but a 256-sample record cannot tell. Its figure moves by several dB with the pattern of the
quantization noise: the same ideal loop reads 84.4 dB with g = 3.6 alone and 87.5 dB with g = 3.0, and 78.4 to
85.5 dB with its input taken half a tick to four ticks after VALID. Over 32,768 samples the ideal loop gives
104.0 dB in band with the in-loop coefficients and 104.4 dB with the plan's (the review of the corners landing),
so the coefficients cost under 1 dB and the explanation is withdrawn. In the CI rehearsal of 56009f5 mod_sine
gives 80.26 dB and the ideal loop 80.00 dB on its input samples. The SNDR rows rest on the model (Model, below):
over 2^16 samples through the sinc3 decimator it gives 90.8 dB at tt with every block's own parameters and
108.5 dB with the same parameters and no noise (105.6 dB in a flat band), so quantization, the coefficients and
the input path's HD3 of -110 dBc sit far below the thermal noise (model, hand run on the tt parameters of
`signoff sim`).

**Half-scale error with the extracted core.** With nsq extracted, halfscale first read 0.152, 0.383, 0.272 and
0.139% FS (tt, ss_hot, ss_cold, ff_hot; CI rehearsal of 142e825) against 0.066, 0.076, 0.031 and 0.049% FS on the
schematic core. Two parts of that figure were the measurement's. The row took as its reference the pins' mean
over each sample, and the units pull the pins about 17 mV down as they start tracking and recover over about
250 ns, long before they stop tracking at tick 7.5. That mean read 0.4983 to 0.4986 FS with the extracted core,
0.15 to 0.17% FS below the input that the loop converts, against 0.4993 FS (0.07% FS low) on the schematic core.
A 128-code mean also differs from the mean input by the first integrator's change over the window,
(y1 at the end - y1 at the start) / (c1 x 128), which is a matter of where in its pattern the window ends and
reaches about 0.2% FS. Read again at the sampling instant, the same records give 0.001, 0.209, 0.105 and 0.002% FS,
with window terms of +0.015, -0.192, -0.088 and +0.014% FS, so the circuit's own error is +0.016 to +0.017% FS at
every corner, and ss_hot and ss_cold read high because their windows happened to end on a y1 far from where they
began. mod_dc now takes the input at the sampling instant as the row's reference and prints the window term and
the corrected error beside it. With the repaired bootstrap and the overload detector the CI rehearsal of 56009f5
gives 0.0005, 0.105, 0.100 and 0.004% FS, window terms of +0.015, -0.089, +0.116 and +0.012% FS, and a corrected
error of +0.014 to +0.016% FS at every corner.

## Input sampling

**Bottom-plate sampling and the bootstrap discharge.** Opening the unit top plates half a tick early (SMPT)
was not enough at ff_hot, where the held-charge bench read 0.077% FS. xbot pulled vbb to ground as soon as
CK fell, while the boosted gate was still high, so xin dragged IN and the unit bottom plates down by up to
0.27 V. The floating top plate of the low side followed to 45 mV below ground, where its off top-plate
switch conducted from VCMI. xbot now waits for the NOR of CK and a clamped copy of the boosted gate, so vbb
leaves IN only once the gate is 0.11 to 0.23 V below the input, and the bench reads under 0.001% FS at
every corner.

**Gate pull-down width.** Widening both xprot and xoff to 2u collapsed the gate faster, but xoff's leakage
from the boosted gate tripled the tracking error at ff_hot (73 against 26 uV), because every leak from the
boosted nodes is drawn from IN through 10 kOhm. Only xprot was widened then (2u), which left 1.48 V across it
at tt and 1.53 V at ff_hot. Since ng is held at VDDA while tracking (below), xoff's leakage comes from VDDA and
xprot is 4u.

**Power-down leakage of the sequenced discharge.** The NOR that releases xbot sits with its output high
in power-down, and its two NMOS devices leak. The two bootstraps draw 17.5 nA at ff_hot in power-down,
against 9.5 nA before, and 19.5 nA with the isolated p-well and the ng pull-up below (bootsw bench, signoff sim).

**The loop swings between the end codes after an overload.** The first overload bench (-1 dBFS DC with
12-sample overloads at 1.5, 2 and 3 FS) showed that the transistor loop did not come back within 36 samples of
any of them, and a hand run back to 0.5 FS still swung between codes 0 and 15 for 28 samples, where the ideal
loop clipped at 0.8 FS recovered in 11. y1 and y2 sat at the OTAs' rails, about 2 FS, during the overload, and
the ideal loop clipped at 2 FS does the same, so the model now clips at 2.0 FS. ctrl now counts end codes (0 or
15) in a row. After 10 of them it spends the next sample in reset exactly as in the wake window, and it raises
OVL until the first code that is not an end code. scripts/overload_run.py sets the count: the longest run that a
legal input gives in the ideal loop (DC up to -1 dBFS and -1 dBFS tones across the band, with the plan's and the
in-loop coefficients and each coefficient 20% either way) is 7, with a0 or k 20% low, and 5 without drift, while
every phase of a 12-sample overload against the count recovers within 9 samples at counts of 6 to 10. The
overload bench (12 samples at 2 FS, back to 0.5 FS, nsq extracted) recovers in 8 samples at ff_hot and ss_cold
(signoff sim), about 5.5 CPU minutes a corner.

**A count of 11 missed a late overload.** y2 rails lower than y1 in the transistors (1.76 against 2.03 FS at
ff_hot). When a reset falls a few samples before the input returns, the loop climbs again and the run of 15s
after the return can be one code short of the count. With 14 samples at 2 FS at ff_hot and a count of 11 the
loop never recovered (a scratch copy of the overload deck). The ideal loop with y2 clipped below y1 shows the
same, and a count of 10 catches it for every overload length.

**A 16-code mean is not always within 1% FS of a settled loop.** The mean code over a window differs from the
mean input by y1's change across that window divided by the window length. At 0.5 FS y1 spans about 0.27 FS in
the transistor loop, so one window can read 1.7% FS off with nothing wrong, and even the ideal loop puts 0.6% of
its 16-code windows at 0.5 FS outside 1% FS. With 13 samples at 2 FS at ff_hot the loop was settled 9 samples
after the return, but one later window read -1.66% FS and the figure became 18 (a scratch copy of the overload
deck). The recovery row's figure can therefore depend on where its record ends.

**Coefficient drift defeats the detector.** With c1, c2 or a2 20% high, the ideal loop swings in runs of end
codes shorter than the count, mixed with other codes, and takes 55 samples to recover or never does (c1).
Clipping the integrators at 0.8 FS does not cure c1 20% high either. The built loop's coefficients sit within
2% of the plan's (nsq_loop), so this is a limit of the detector rather than a failure of the circuit.

**Input and bootstrap stress under overload.** INN goes below ground with a 2 FS input, because the units' kick
adds to the DC drop: -0.104 V at ff_hot and -0.091 V at ss_cold in the overload bench, with INP at 1.37 V. The
first overload bench, on the old bootstrap, read its worst device voltage as 1.54 V at -1 dBFS (xxpd,
gate-source, with vbb about 0.22 V below ground), 1.58 V at 1.5 FS and 1.76 V at 3 FS (xprot, drain-source),
and INN reached -0.35 V at 3 FS. With the bootstrap below, the worst pair over the 2 FS window, bulk pairs
included, is 1.41 V at ff_hot (xxc, gate-bulk) and 1.50 V at ss_cold (xprot, drain-source), signoff sim.

**Boosted devices against the substrate.** Read with their bulk pairs, the sampling switches, xin and xxg put
2.15 V between the boosted gate and the substrate at ff_hot within full scale, and 2.30 V at 2 FS, and xprot
and xclamp saw the same from drain to bulk. These NMOS devices now sit in one isolated p-well tied to vbb, so
they see at most the boost. The bulk now follows the input, so the switches lose their body effect and the
on-resistance at ff_hot fell from 1,993 to 1,667 Ohm. The kit's isolbox model stopped the held bench's
operating point at tt, ss_hot and ss_cold, so the well junction is carried as an estimated 45 fF to VDDA, and
the cell needs a deep n-well when it is drawn.

**vbb below ground at the start of tracking.** vbb fell 0.22 V below ground at every input. xbot released it
when CK rose, and the boost capacitor then gave charge to the rising gate before xin closed. ng is now held at
VDDA while tracking, which lifts the gate through xprot before the boost starts. A transmission gate that
precharged vbb from IN was tried first and dropped, because it took its charge from the pin before the switches
connected the units, and the low pin fell to -0.06 V at full scale. vbb still dips 0.8 to 1.8 mV below ground
for about 2 ns as the DAC phase starts, where the unit bottom plates step by up to 0.6 V and couple through the
off switches' junctions, and 78 to 87 mV at 2 FS, where the low pin itself goes to -0.10 V with the kick. Neither
dip reaches a junction's turn-on or the device rating, and a wider xbot, which would remove the first, raises the
tracking error.

**xprot and the x pull-down at 2 FS.** At 2 FS on ff_hot, xprot held 1.60 V drain to source, because ng fell
ahead of the heavily loaded gate, and x reached vb while vbb still sat on the 1.2 V input, 1.69 V above CK on
the pull-down. With ng at VDDA while tracking, xprot at 4u and a cascode with its gate on VDDA taking the part
of x above VDDA, the worst pair at 2 FS on ff_hot is 1.43 V. At tt and ss_cold a 2 FS input still puts 1.52 and
1.56 V across xprot. xprot at 6u with xoff at 0.3u gave 1.50 V at ss_cold but raised the on-resistance, so it
was not taken, and the rating is held at 2 FS at ff_hot only.

**Collapse pulling vbb below ground.** With xtop at 1u, the collapsing gate pulled vb down through xtop, and
once xin opened vbb followed it to 9 mV (ff_hot) and 37 mV (ss_cold) below ground on the low side at -FS. xtop
is now 0.3u and xchg 2u, so little charge follows the gate and vb stays near VDDA. The gate still settles within
2 ns at ff_hot and 4 ns at ss_cold. Widening xbot did not help, and its leakage raised the tracking error at
ff_hot to 53 uV (2u) and 116 uV (4u).

**Power-down edges in the bootstrap.** With xxpd next to vbb, the falling PDAB kicked vbb 6 to 13 mV below
ground at power-down entry. With xngp1 next to VDDA, the rising PDA pushed the floating node between the two
PMOS devices to 1.46 V across xngp2. xxpd now sits between the cascode and the CK device, and xngp1 next to ng.

**Floating nodes of the x pull-down.** In the first overload runs with the cascode, the node nx between xxpd
and xxl jumped from 0.3 to 5.1 V in one 0.4 ns step at ss_cold and stayed near 2.65 V, and xm near 2.2 V, which
the stress table read as 5.09 V on xxpd. Both nodes float whenever vbb rides on a high input, because xxl, xxpd
and the cascode are then off, and with only their junctions, a few femtofarads, their charge lies below the
solver's 1e-14 C tolerance. A scratch copy of the record with 2 fF on each still put nx at 2.16 V, while 16 fF
kit MIMs on xm and nx kept them between 0 and 0.84 V. The cell now carries the two 16 fF MIMs. The bootsw bench
then reads 1.28 V (tt), 1.25 V (ss_hot), 1.31 V (ss_cold) and 1.38 V (ff_hot) within +-FS and 1.41 V at 2 FS
on ff_hot, held minus tracked stays under 0.0004% FS at every corner, and the tracking error rises from 3.8
to 24 uV at ss_cold, where x now takes longer to pull the gate up (signoff sim of bootsw, held and overload).

## Logic

**Ports wider than 32 bits.** ngspice's Icarus shim hung on a 40-bit output port. The outputs are split into
a 22-bit phase port and a 30-bit unit-select port.

**Time reversal on an asynchronous PD edge.** With a 1 ps precision the shim reported a time reversal when PD
rose between clock edges, which voids the run. The module uses `timescale 1ns/10ps`.

**A and B overlap at PD entry.** PD arriving during integration overlapped A and B on four units for one time
point. B is now rebuilt by a kit NOR gated by A, so B rises only after A has fallen.

**$ROOT in a listed cell.** signoff does not replace $ROOT inside a listed cell file, so the .vvp file was not
found. ctrl is included by the decks as a parent level instead of being listed.

**Latch held on its metastable point.** In the whole-modulator runs the comparator answered as if it had
45 mV of offset. The latch regenerated with a time constant of a few tens of picoseconds, while the
modulator runs take 0.2 to 0.7 ns steps there, and the implicit integration held ol and or near 0.575 V, so
the SR latch kept its own state. A floating-input bench reproduced it (5 of 18 decisions wrong). The latch
devices are now 4u/2u, which the coarse steps resolve, and the decision takes 10.5 ns at tt and 17 ns at
ss_hot, inside the 30.5 ns strobe.

**Short strobes from a sine clock.** A sine clock sets no breakpoints, so the logic saw CLK16 edges only at
the next accepted time point, up to 25 ns late, and CMPCK lasted 6 to 43 ns. The bench clock is a pulse with
1 ns edges again, at about 30% more time per sample.

**SR latch metastable in power-down.** The operating point put the comparator's NOR latch on its metastable
point, and with CMPCK held low in power-down nothing moved it, so it drew 143 uA at ff_hot. A real latch
powers up in one state, so the modulator benches start it there (`.ic v(xdut.cmp)=0`). The power-down
current is then 0.53 uA.

**Two input thresholds.** With in_low at 0.4 and in_high at 0.6 of vddd, XSPICE's adc_bridge gave X at
every time point that landed inside the band on a CLK16 edge, and Verilog counted 0 to X and X to 1 as two
edges. In ctrl_cosim at tt the tick counter stepped twice on some edges, INT fell at tick 14 rather than 16,
and an edge came 427 ns off its place. The band was called hysteresis, which it is not. Every input bridge
now has one threshold at vddd/2, and ctrl_cosim sees no unknown value and 16 rising clock edges between
VALID edges at tt and ff_hot.

**Unit selects without drivers.** With the selects straight from the bridges and equal 200 ps edges on
both polarities, PD arriving during integration gave a unit's two switches gate drive together for 100 ps.
The bridges of the selects now turn a switch off in 100 ps and on in 400 ps, which leaves 25 ps (tt) and
23 ps (ff_hot) with neither switch driven.

**A 20 ps step on the clock edges.** A 20 ps maximum step over the whole ctrl_cosim record (about 330,000
time points) had not finished after 10 minutes at tt. A zero-volt PWL grid with a corner every 20 ps along
each CLK16 edge keeps the steps there under 11 ps in 3 minutes. The PWL repeat dropped the first corners of
each period when they sat on the period boundary, so the grid sits mid-period.

**Two records in one ngspice process.** The wake_codes comparison first ran the never-powered-down modulator as
a second copy in the same deck, then as a second transient after `alterparam` and `reset`. Both times the
second d_cosim found Icarus with no ports and the run stopped, because Icarus through d_cosim serves one
instance a process. wake_codes is now a command bench that runs its two decks as two ngspice processes on the
corner's header and netlist.

**ctrl_cosim checked INT against the old table.** INT has opened at tick 15.5 since the units were made to hold
their references half a tick longer, but the ctrl_cosim deck still expected tick 16.0, so its edge error read
30.2 ns. It now expects 15.5 and reads 0.36 ns at tt (signoff sim).

## Model

**Model bench.** The model bench simulates the blocks at the corner or mismatch sample it runs at, fits the
loop's parameters and runs the behavioural model (hacmon/modulator.py) at -1 dBFS through the sinc3 decimator.
It takes each OTA's DC gain, feedback factor and unity-gain frequency from int1_loop and int2_loop, with the
unsettled share as exp(-2 pi UGF x 457.8 ns) of a single pole (at most 4.5e-10, so int1_settle's six-sample
transient is not worth its 40 s); c1 and c2 as the capacitors read by AC currents in model_integrators; the
output swing from two operating points of each OTA overdriven by +-20 mV; every noise term of the noise bench
at the corner's own temperature; the input polynomial from held_levels; k a1, k a2, k a0, rho, a and the LSB
from nsq_loop; the comparator offset from mm_cmp; and each DAC unit from mm_dac. We take the quantizer's
coefficients from 12 conversions of the running modulator. Over prefixes of a 65-conversion record at tt,
every fitted coefficient stays within 1% of its full-record value from 12 conversions on, and the model moves
by under 0.15 dB for any pair ratio from 0.7 to 6.0, so the wide bound on g that 12 conversions leave costs
nothing. ota1's offset only moves the DC code, so it is left out to save 12 to 22 CPU-seconds a run.

**Gain of the held bench.** The held-charge bench's source has 1 MOhm across the sense pair, which takes 2% off
every level, so the fitted polynomial's gain reads 0.980 at tt, 0.978 at ss and 0.982 at ff, following the
sense pair's resistance. That gain is the bench's, and taken into the model it made the agree bench's model
means 2% of each input low. The model divides it out and keeps the fitted offset and curvature.

**Held input at nine levels.** In a mismatch sample the held inputs first showed a pattern of about 100 uV
across the levels. The cubic fit left 127 ppm of FS rms and put a false HD3 of -81 dB into the model, so tt
sample 1 read 86.9 dB. The DAC step that reads each island's attenuation moves a different set of units at
each level, and with mismatched units the plain mean of the bottom plates misweights that step by up to
0.15%. We now use the mean of the nine attenuation readings at every level, which leaves a residual of 1.3 to
1.6 ppm in both samples.

**Held bench start at -FS.** At ss_cold the nine-level held deck first started at -FS, and its operating point
stopped on 'timestep too small' at the bootstrap's node vb. It now starts at 0 and steps to -FS in the first
DAC phase, as the held-charge bench does.

**Cs2 read-out.** Driving Cs2 through its bottom-plate switches reads 259.1 fF at tt rather than 250.1 fF. The
extra 9 fF is the switches' junctions, which never pass charge into Ci2. We drive the top plate through its
sampling switch and read the current at the y1 side, so c2 reads 0.4999.

**Comparator offset in the loop.** mm_cmp's two trip points are one comparator offset read through either
pair: the 1x trip over the 4x trip is 3.95 to 4.03 in seven samples at ss_cold. In the loop the decisions place
the offset 0.5 to 3 mV away from the bench's trip point, and with the offset taken as zero the pair-ratio bound
of a mismatch sample came out negative. The pair ratio is therefore bounded together with an offset searched
within +-8 mV of the trip point, and the model takes one comparator offset, from the 1x trip.

**Decimator and spectrum.** The SNDR rows read the loop's codes through a sinc3 decimator by 64, built as the
RTL will build it: three integrators at the modulator rate and three combs at the word rate, all on 22-bit
registers (4 code bits plus 3 log2 64). The largest word, 15 x 64^3 = 3,932,160, fits in 22 bits, so every
word is exact; the integrators wrap modulo 2^22 and the combs' differences undo the wrap. We take 1024 words
(2^16 modulator samples plus 6 words of filter and loop start-up), which gives 15.6 Hz bins. The tone makes an
odd number of cycles in the record and lies exactly on a bin, and a periodic Hann window then keeps the tone
and each harmonic to three bins; its sidelobes fall 18 dB an octave, so a tone slightly off its bin would
still leak nothing measurable. The signal is the tone's three bins, the two DC bins are left out, and every
other bin up to 8 kHz, the word rate's Nyquist frequency, counts as noise and distortion. The tone sits near
1 kHz, so its second and third harmonics lie in the band. Dynamic range is the SNDR of a -60 dBFS tone less
its measured level.

**The sinc3 reading is not a brick-wall figure.** The decimator's droop (-11.8 dB at 8 kHz) removes the
shaped quantization noise near the band edge and about 2.5 dB of white noise, which a flat 8 kHz band would
count. The model bench therefore prints sndr_flat_db beside sndr_db, the same codes in a flat band with no
decimator: 30 uV of white noise in band gives 82.0 dB there and about 84.5 dB through the decimator (model,
tests/test_modulator.py). With NTF (1 - z^-1)^2, 16 levels and a -6 dBFS tone the codes in a flat band read
96.1 to 96.9 dB against the textbook 96.7 dB (full scale at 7.5 steps rather than 8), and 101.1 to 101.9 dB
through the decimator (model, tests/test_model_sqnr.py).

**Coefficient drift.** Every coefficient moved 20% either way, from the plan's loop and from the loop as
nsq_loop measured it, at -1 dBFS over seven tones from 0.5 to 6.3 kHz, stays stable: no detector reset and no
run of more than 6 end codes (model, `make drift`). In the 8 kHz band without the decimator the worst case
reads 107.7 dB (c2 20% low, 4 kHz), which meets the 107 dB the plan gives with 0.7 dB to spare; through the
decimator the worst reads 105.5 dB at 6.3 kHz, where the droop takes 7 dB of signal. y1 is not held under
0.25 FS as the plan says: it reaches 0.42 FS with c1 20% high and 0.31 FS with k 20% high, where the undrifted
loop peaks at 0.22 FS. No integrator passes 0.42 FS, so a clip at 0.8 FS or at 2.0 FS never acts and both give
the same figures.

**Agreement at three DC inputs.** The agree bench runs the whole modulator at -0.5, 0 and +0.5 FS as three
ngspice processes, then the model bench's block runs at the same corner, and compares each 128-code mean with
the model's mean on the same sampled inputs. At tt the transistors and the model give the same code sum at
all three points (signoff sim, transistors with nsq extracted), so the figure reads zero; with the held
bench's gain of 0.980 still in the model it read 0.104% FS at -0.5 FS, one code in 128. A 128-code mean
moves in steps of 0.104% FS, and its window term differs between the two by up to 0.017% FS, so the row
resolves the model's DC behaviour to about one code. Corrected by their window terms the transistors read
-0.0177, +0.0003 and +0.0142% FS at the three points, a gain error of about +0.03% with no offset to speak of.
The +0.5 FS record reproduces mod_dc's figures at tt exactly, because the two decks are the same circuit.

**A circuit fault the SNDR row catches.** The sndr row is held by thermal noise with about 7 dB to spare, so a
slip must raise the noise about 2.4 times before the row sees it. With Cs1's units drawn at half their
capacitance the noise bench reads 23.6 uVrms at ff_hot (kT/C 13.3, white charge noise 17.4), which the model
turns into about 86.6 dB, and with a quarter 32.8 uVrms (about 83.7 dB); both would still meet the
specification (signoff sim of the noise bench in scratch copies). The planted fault draws the units at the
quantizer's 16 fF unit MIM (tests/faults/dac_units_small.patch): Cs1 reads 0.217 pF, c1 0.120 and the noise
48.4 uVrms at ff_hot, and the model bench gives 80.2 dB (signoff sim in a patched scratch copy), below the
82 dB row.

**The planted fault first gave no value at ss_cold.** In the first CI rehearsal of the model (commit fc3c605)
the fault with the DAC units at 16 fF read 80.2 dB at ff_hot and 81.0 dB at ss_hot, but at ss_cold the model
bench stopped on its own sane range: y1 swings about eight times less with c1 at 0.12, so nsq_loop fitted k a1
at 1.195 against a range of 1.2 to 1.8, and signoff counted the fault as not caught because one run gave no
value. The path gains' ranges now reach 50% either side of the plan's; on the same records the fault reads
81.97 dB at ss_cold and 82.06 dB at tt (the model bench's fits run by hand on the rehearsal's stored runs).

**Pair ratio from twelve conversions.** With the comparator's offset searched within +-8 mV, twelve conversions
bound g only loosely: 1.57 to 4.00 at tt and 2.70 to 6.60 at the ss corners, and in the eight mismatch samples
at tt bounds as wide as 0.92 to 11.3 and -2.19 to 8.99, with one strobe in seed 6 that no pair ratio at any
offset explains. The model takes the middle of the bound, and its SNDR at tt moves only from 90.54 to 90.88 dB
for g from 0 to 6.1, where the loop overloads at -1 dBFS from g = 7.0 (model, hand run on the tt parameters), so
up to two such strobes are allowed and g must lie within 0 to 6.5. A record of 24 conversions tightens the
bound at about 95 CPU seconds more a run.

## Layout

**Top-plate parasitics.** In the first drawing of nsq, extraction gave 72.7 fF from TOPP to VSSA and 38.7 fF
from TOPP to TOPN, and nsq_step at ss_cold read an LSB of 13.35 mV against the schematic's 16.29 mV, with one
wrong decision. P and N rows alternated (13 boundaries), the two top plates ran in paired 272 um channel
tracks, the switches were spread along the whole device row, and the spines dropped at their middle. Each
side now sits in one common-centroid block with its switches on its own side of the array, and TOPP and TOPN
share one split track nearest the devices: 46.6 fF to VSSA, 1.9 fF between them, an LSB of 15.35 mV and no
wrong decision at any corner (signoff run of signoff/nsq.toml).

**Guards do not fix long tracks.** Moving the exit columns' VSSA guards from 0.4 to 1.6 um cut only about 3 fF
from each top plate. The channel tracks and the device columns carried most of the load, so the gain came
from shortening them.

**Shield sliver.** Dropping the spines 1.5 um under the lowest row left a 50 nm Metal4 sliver between the
shield opening and the band's edge, which failed M4.a. At 1.6 um the opening reaches past the edge and DRC is
clean.
