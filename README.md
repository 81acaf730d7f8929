# hacmon

hacmon is a rail-current telemetry ADC macro for an accelerator die, on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, 0 to 100 C). The replica current of one core rail flows through an rppd sense pair, and the
voltage across the pair (full scale +-0.6 V differential) is converted by a second-order CIFF discrete-time
delta-sigma modulator at 1.024 MHz with an oversampling ratio of 64, so the signal band is 8 kHz. The power
manager reads the codes for droop and energy accounting and powers the macro down between bursts. IBIAS takes
5 uA from a current source on VDDA, which must be off while PD is high, because the power-down clamp ties IBIAS
to VSSA and any current left on flows there.

The quantizer is a 4-bit SAR with first-order passive noise shaping. Its capacitor array also forms the
feedforward sum: y1, y2 and the input are sampled onto Cf1 = 16C, Cf2 = 16C and Cf3 = 8C, which share the
SAR's top plate with the CDAC, so the sum and the quantizer see one attenuation. After the last bit, CINT
takes a share of the top-plate residue and merges it into CRES, and the comparator's 4x pair reads CRES. The
loop is built with a quantizer gain of 3 rather than 4, which keeps a 20% drift of any coefficient stable.

A spike beyond full scale drives both integrators to the OTAs' rails, about 2 FS, from where the loop would
swing between its end codes for some 35 samples. The logic therefore counts end codes (0 or 15) in a row, and
after ten it spends the next sample with both integrators and CINT in reset, as at wake-up, and raises OVL,
which stays high until a code that is not an end code. No input up to -1 dBFS, DC or a tone in the band, gives
more than seven end codes in a row in the ideal loop, even with a coefficient 20% off.

```
  i --> INP --+-- sense (2 x rppd 10 kOhm, centre on VCM)
  i <-- INN --+
              |
        bootsw (one boosted gate, 15 switches a side)
              |
        dac15 (15 x 133 fF a side, VREFP/VREFN by DWA) --> int1 (ota1, Ci1 = 2 pF) --> y1
                                                                                     |
                                              int2 (Cs2 = Ci2/2, ota2) <-------------+--> y2
        u  --> Cf3 --+
        y1 --> Cf1 --+-- top plate -- CDAC (8, 4, 2, 1 cu) + half cu -- StrongARM 1x pair
        y2 --> Cf2 --+                                                            4x pair <-- CRES
                     +-- CINT (residue share, then merge into CRES) -------------------------+
  CLK16 --> ctrl (SystemVerilog in Icarus through d_cosim) --> kit drivers --> shared phase lines
                                                                --> unit selects, both polarities
            ctrl --> CODE[3:0], VALID, OVL   PD --> ctrl, bias, OTAs, bootstrap
  IBIAS --> bias --> ota1, ota2, VCMI
```

## Results

Figures from the whole `signoff run` of a CI rehearsal on a clean clone on 2026-12-22 (`bash .ci/run` with an
empty HOME and the shared folder beside the clone, eight cores, commit 481ea9e). Every block is simulated from
its schematic except the quantizer core nsq, which every deck simulates extracted from its layout (capacitance
only); nominal matching, except in sndr_mismatch. signoff/hacmon.toml ended SIGNOFF OPEN and signoff/nsq.toml
SIGNOFF PASS, with all four planted faults caught. The SNDR rows come from the behavioural model with every
block's parameters simulated at the same corner (Model, below). The rows marked "own" are the project's own,
outside the locked limits.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | Worst margin | From |
| --- | --- | --- | --- | --- | --- | --- |
| halfscale (<= 0.5% FS) | 0.0005 | 0.105 | 0.100 | 0.004 | 0.395% FS at ss_hot | transistors, nsq extracted, mod_dc |
| main_tt (>= 65 dB) | 80.3 (ideal loop 80.0) | | | | 15.3 dB | transistors, nsq extracted, mod_sine |
| int1_settle (<= 400 ns) | 158 | 215 | 218 | 169 | 182 ns at ss_cold | schematic, int1_settle |
| int1_pm (>= 60 deg) | 93.5 | 95.2 | 101.1 | 87.1 | 27.1 deg at ff_hot | schematic, int1_loop |
| int2_pm (>= 60 deg) | 89.4 | 94.0 | 108.3 | 85.8 | 25.8 deg at ff_hot | schematic, int2_loop |
| noise at 100 C (<= 25 uVrms, stretch 15) | 17.12 | 17.25 | 17.25 | 17.56 | 7.4 uVrms at ff_hot | estimate from .noise plus kT/C, schematic with nsq extracted |
| supply_current (<= 200 uA) | 107.1 | | | | 92.9 uA | transistors, nsq extracted, idd |
| powerdown_current (<= 1 uA) | | | | 0.81 | 0.19 uA | transistors, nsq extracted, pd |
| wakeup (<= 10 us) | 6.02 | 7.00 | 7.00 | 6.02 | 3.0 us at ss_hot and ss_cold | transistors, nsq extracted, wake |
| bootsw_vmax_dev, own (<= 1.5 V) | 1.28 | 1.25 | 1.31 | 1.38 | 0.12 V at ff_hot | schematic, bootsw |
| bootsw_vmax_dev_2fs, own (<= 1.5 V) | | | | 1.41 | 0.09 V | schematic, bootsw |
| held_charge, own (<= 0.05% FS) | 0.0002 | 0.0003 | 0.0003 | 0.0003 | 0.0497% FS | schematic, held |
| overload_recovery, own (<= 16 samples) | | | 8 | 8 | 8 samples | transistors, nsq extracted, overload |
| overload_boot_stress, own (<= 1.5 V) | | | | 1.41 | 0.09 V | transistors, nsq extracted, overload |
| nsq_decisions (0, signoff/nsq.toml) | 0 | 0 | 0 | 0 | | extracted nsq, nsq_step |
| logic_bench, logic_reset (0) | 0, 0 | | | | | RTL in Icarus |
| sndr (>= 82 dB) | 90.79 | 89.28 | 90.97 | 89.60 | 7.28 dB at ss_hot | model, block parameters from the schematic with nsq extracted, model |
| sndr_mismatch (>= 82 dB, 8 seeds at tt) | 90.66 to 90.85 | | | | 8.66 dB (seed 6) | model, each seed's block runs under the kit's mismatch models, model |
| sndr_stretch (>= 86 dB at tt) | 90.79 | | | | 4.79 dB | model, model |
| agreement (<= 0.25% FS rms) | 0.000 | | | | 0.25% FS | transistors against the model at tt, nsq extracted, agree |
| flow rows | not built | | | | | |

The model's SNDR through the sinc3 decimator is held by thermal noise: the same codes in a flat 8 kHz band
read 88.25, 86.92, 88.48 and 87.12 dB (sndr_flat_db; tt, ss_hot, ss_cold, ff_hot), and the dynamic range is
91.96, 90.94, 92.19 and 90.77 dB. The noise the model adds is 15.22, 17.25, 14.89 and 17.56 uVrms in band at
each corner's own temperature (27, 100, 0 and 100 C; an estimate from .noise plus kT/C). The input path's
polynomial, fitted to the held input at nine levels, gives HD3 of -109.0, -97.4, -110.7 and -115.3 dBc at
-1 dBFS, and the codes carry HD3 of -111.1, -99.5, -112.8 and -113.7 dBc. At tt the transistors and the model
give the same 128-code sum at -0.5, 0 and +0.5 FS; a 128-code mean resolves 0.104% FS.

halfscale compares the mean of 128 codes with the input where the units stop tracking (tick 7.5), which is
what the loop converts. A 128-code mean also carries the first integrator's change over its window, (y1 at the
end - y1 at the start) / (c1 x 128), which mod_dc prints as the window term: +0.015, -0.089, +0.116 and
+0.012% FS (tt, ss_hot, ss_cold, ff_hot). The error corrected by it, the circuit's own DC error, is +0.014,
+0.016, +0.016 and +0.016% FS. The inputs at the sampling instant read 0.50001, 0.49999, 0.49996 and 0.49996
FS, and the pins' mean over each sample 0.4979 to 0.4983 FS, because the units pull the pins about 17 mV
down as they start tracking. y2 averages 0.112 to 0.132 FS against 0.083 to 0.084 FS for the ideal loop on the
same input. Every modulator record ran to its end. The stretch noise row (15 uVrms) is missed. Of the noise at
tt, kT/C of the sampling phase gives 8.99 uVrms, the white charge noise of the integrating phase 11.56 (ota1
and its switches), ota1's flicker 8.74, the sense pair's flicker under its replica current 1.09, int2 1.10 and
the extracted quantizer 0.27. The supply_current figure counts the bench's bias mirror whole, including its own
5 uA reference branch, and this mirror gives more than 5 uA into IBIAS because its power-down gate sits in the
reference branch alone. The pd row reads the worse of a zero input (0.81 uA) and a full-scale one (0.65 uA),
with the IBIAS source off. The wakeup figure moves in whole samples of 0.977 us.

After 12 samples at 2 FS the loop is back within 1% FS of its 0.5 FS input 8 samples after the input returns,
at ff_hot and ss_cold, with one overload reset in each record, and the bootstrap's worst terminal pair over
the 2 FS window is 1.41 V at ff_hot (xxc, gate-bulk) and 1.50 V at ss_cold (xprot, drain-source). Within
+-FS the bootsw bench's worst pair is 1.38 V at ff_hot (xbot, gate-source), and at 2 FS 1.41 V at ff_hot,
1.48 V at ss_hot, 1.50 V at tt and 1.54 V at ss_cold, where the rating is not held.

The fixed-seed mismatch rows (8 seeds at tt, the model's inputs, no limit) read a comparator offset sigma of
5.74 mV at the 1x input and 1.43 mV at the 4x pair, a DAC unit sigma of 0.106%, ota1's offset sigma 0.31 mV,
and Cf1, Cf2 and Cf3 over the CDAC of 1.524, 1.519 and 0.820 with the extracted core's wiring (sigma 0.0009 to
0.0019).

signoff runs only the benches that a row judges, so cmp, cmp_float, ctrl_cosim, ota1_cm, nsq_loop,
wake_discharged, wake_codes and wake_cmc_leak did not run in the rehearsal. Their figures in
doc/design_notes.md and doc/design_review.rst come from `signoff sim` runs of each bench.

## Model

The SNDR rows cannot be read from transistor records: a 288-sample record leaves 14 sinc3 words, and its
figure moves by several dB with the sampling instant alone. They are judged on a behavioural model of the
loop as built (hacmon/modulator.py): the pseudo-third-order loop with the measured path gains k a1, k a2 and
k a0, the pair ratio g and the shares rho and a of the noise-shaping quantizer, both integrators with their
capacitor ratios, OTA gain, unsettled share and clipping at the OTAs' swing, the DAC units under
data-weighted averaging as ctrl selects them, the comparator's offset, the input path's polynomial, the
overload detector, and every noise term of the noise bench added as seeded white noise at the input. The
model bench (benches/model.py) simulates all of these at the corner, or in a mismatch sample, through the
corner's own models and netlist: int1_loop and int2_loop, a capacitor and swing read-out, the noise deck at
the corner's temperature, the held-charge harness at nine levels from -FS to +FS, nsq_loop for 12
conversions of the running modulator, mm_cmp and mm_dac. It prints each parameter, the NTF and STF, and the
SNDR of a -1 dBFS tone near 1 kHz over 1024 words of the sinc3 decimator by 64 (hacmon/spectrum.py, bit-exact
with a 22-bit Hogenauer decimator), with a Hann window on a coherent tone. The model keeps k = 4 as a
reference mode (`modulator.with_quantizer_gain`). A run cost 266 to 342 CPU seconds in the rehearsal, against
the plan's 300 (signoff/pending, budget). The agree bench compares the model's mean codes with three transistor
records at tt (63 CPU minutes, three processes), and a planted fault (the DAC units drawn at the quantizer's
16 fF unit, tests/faults/dac_units_small.patch) takes sndr to 80.2 dB at ff_hot, 81.0 at ss_hot and 81.97 at
ss_cold, and is caught. `make drift` moves each loop coefficient by 20% either way alone: no case runs away,
and the worst reads 107.7 dB in a flat band (model).

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset, nsq
extracted) gave 2,529 Newton iterations and 595 accepted time points a sample on 407 PSP instances, 1.03
million PSP evaluations a sample against the plan's bar of 0.8 million, and 7.59 s of one ngspice thread a
sample (run alone on 2026-12-22, before the rehearsal; the same counts took 9.54 s on 2026-12-21). The budget
stays open in signoff/pending, with the trials in doc/design_notes.md. The rehearsal above took 53.7 minutes
on eight cores and 318.6 CPU minutes, over the plan's 240: the model bench adds twelve runs of 266 to 342 CPU
seconds and the planted fault four more, and agree 62.6 CPU minutes (three records of 160 samples and its own
block runs). A first rehearsal, of fc3c605, failed only on the planted fault (doc/design_notes.md, The planted
fault first gave no value at ss_cold). mod_sine, the longest record, sets the wall time.

## Layout

The quantizer core nsq (Cf1, Cf2, Cf3, the CDAC, CINT, CRES, their switches and the comparator) is drawn by
layout/nsq.py into build/layout/nsq.gds: unit MIMs in a ring of dummies, each side's rows in one block that is
common-centroid within itself, top plates on TopMetal1, bottom-plate lines on Metal3 under a grounded Metal4
shield, and the comparator pairs interdigitated with dummies at both ends (139,400 um2). `signoff run
signoff/nsq.toml` checks it in CI: no DRC error in the kit's KLayout deck, an LVS match (347 devices, 40 ports),
and nsq_step on the extracted core (capacitance only) with no wrong decision at any of the four corners. A
planted slip in the script (two CDAC bit lines swapped, tests/faults/cdac_lines_swapped.patch) fails LVS.
Every modulator deck simulates the extracted core. Extraction gives the top plates 88.9 fF (TOPP) and 87.0 fF
(TOPN) of wiring, 46.6 and 43.6 fF of it to VSSA and 1.9 fF between them, and nsq_step reads an LSB of 15.12 to
15.35 mV against 16.29 mV for the schematic with estimated wire loads (signoff run of signoff/nsq.toml on
2026-12-21).

![nsq layout](doc/nsq_layout.png)

## Commands

| Command | What it does |
| --- | --- |
| `make setup` | Installs the project with numpy, pytest and gdstk from this checkout, unless they already are; `make sim`, `make test` and .ci/run depend on it, so a fresh clone needs no other step |
| `make sim` | The main job: the whole modulator at tt on the half-scale input (mod_dc), printing the mean-code error against the input at the sampling instant, the window term and the corrected error, the input, the y1 and y2 means and the ideal loop's y2 mean, then the seconds, time points, Newton iterations and PSP evaluations per sample and the PSP instance count of that run |
| `make test` | The tests (pytest), then `signoff run` of signoff/hacmon.toml and of signoff/nsq.toml, whole |
| `make speed` | Eleven modulator samples at tt on one ngspice thread at a zero input (the first four in power-down and wake-up reset), printing the same cost figures |
| `make mismatch` | The fixed-seed mismatch benches alone (comparator offsets of both pairs, DAC units, ota1's offset, the summing capacitors' ratios), eight samples at tt, printing each figure's mean and sigma; `make test` runs them too |
| `make main_tt` | The -1 dBFS sine record at tt alone (mod_sine, 32 + 256 samples), which `make test` also runs |
| `make drift` | The coefficient drift sweep of the ideal loop: each of c1, c2, a1, a2, a0, k, g, rho and a 20% off either way alone, seven tones at -1 dBFS, both integrator clips, printing the worst SNDR and the y1 and y2 peaks and writing build/drift/drift.csv (model, about 5 CPU minutes on two processes) |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into build/gmid |
| `make rtl` | The logic for d_cosim, build/rtl/hacmon_ctrl.vvp |
| `make layout` | The drawn quantizer core, build/layout/nsq.gds (needs gdstk) |

`.ci/run` runs `make setup`, builds from source and runs `make test`, then prints signoff/pending and the CPU
minutes of everything it started.

## Tools

The project needs `signoff`, the sign-off command of this flow, which judges every row of
signoff/hacmon.limits.toml over the corners in it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It also needs
ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with numpy, pytest and gdstk, and the
ihp-sg13g2 kit under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: sense, bootsw, dac15, ota1, ota2, bias, nsq, strongarm; the parent levels int1, int2, hacmon; ctrl, the d_cosim view of the logic with its kit drivers |
| rtl/ | hacmon_ctrl.sv and its self-checking Icarus testbench |
| benches/ | ngspice decks, one a bench, with their Python post-processing; modulator.sp and harness.sp hold the test harness that every whole-modulator deck shares |
| hacmon/ | measurement code (codes and the window term, sine fit, settling, loop gain, charge noise, currents, wake-up, held charge, comparator decisions, bootstrap device stress, overload recovery, run cost, the model bench's fits), the ideal loop with its overload detector, the behavioural model of the loop as built (modulator.py) and the sinc3 decimator with the in-band spectrum (spectrum.py) |
| scripts/ | gm/ID sweep, logic testbench runner, cost of a modulator sample, the generator of nsq_step's sources, the search for the overload detector's run length, the coefficient drift sweep |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
| layout/ | the gdstk script that draws the quantizer core nsq into build/layout, and the script of its picture |
| signoff/ | the sign-off configuration of the macro and of the drawn quantizer core, the locked limits and the list of open items |
| doc/ | design notes and the plan review table |
