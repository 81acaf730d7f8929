# hacmon

hacmon is a rail-current telemetry ADC macro for an accelerator die, on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, 0 to 100 C). The replica current of one core rail flows through an rppd sense pair, and the
voltage across the pair (full scale +-0.6 V differential) is converted by a second-order CIFF discrete-time
delta-sigma modulator at 1.024 MHz with an oversampling ratio of 64, so the signal band is 8 kHz. The power
manager reads the codes for droop and energy accounting and powers the macro down between bursts.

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
empty HOME and the shared folder beside the clone, eight cores, commit 56009f5; a second rehearsal of commit
fd7d751 gave the same figures in 33 minutes and 149.6 CPU minutes, and a third, of f8fed12, in 39.5 minutes
and 186.6 CPU minutes). Every block is simulated from
its schematic except the quantizer core nsq, which every deck simulates extracted from its layout (capacitance
only); nominal matching. signoff/hacmon.toml ended SIGNOFF OPEN and signoff/nsq.toml SIGNOFF PASS, with
all three planted faults caught. The model rows have no model behind them yet. The rows marked "own" are the
project's own, outside the locked limits.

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
| sndr, sndr_mismatch, agreement, flow rows | not built | | | | | |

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
the extracted quantizer 0.27. The pd row reads the worse of a zero input (0.81 uA) and a full-scale one
(0.65 uA). The wakeup figure moves in whole samples of 0.977 us.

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

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset, nsq
extracted) gave 2,529 Newton iterations and 595 accepted time points a sample on 407 PSP instances, 1.03
million PSP evaluations a sample against the plan's bar of 0.8 million, and 7.59 s of one ngspice thread a
sample (run alone on 2026-12-22, before the rehearsal; the same counts took 9.54 s on 2026-12-21). The budget
stays open in signoff/pending, with the trials in doc/design_notes.md. The rehearsal above took 34.5
minutes on eight cores and 161.1 CPU minutes against the budget of 240. The benches added with the
bootstrap, overload and half-scale repairs cost, a corner, about 0.5 CPU minutes (bootsw), 0.8 (held), 5.5
(overload, 50 samples) and 0.6 (pd, 15 us), and the noise bench 0.2 to 0.9; mod_sine, the longest record,
took 1,942 s for 298 samples, and signoff/nsq.toml took under 1 minutes.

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
