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
            ctrl --> CODE[3:0], VALID        PD --> ctrl, bias, OTAs, bootstrap
  IBIAS --> bias --> ota1, ota2, VCMI
```

## Results

Figures from the whole `signoff run` of a CI rehearsal on a clean clone on 2026-12-21 (`bash .ci/run` with an
empty HOME and the shared folder beside the clone, eight cores, commit 142e825; a second rehearsal of commit 1144696
gave the same figures in 75 minutes and 309.6 CPU minutes). Every block is simulated from
its schematic except the quantizer core nsq, which every deck simulates extracted from its layout
(capacitance only); nominal matching. signoff/hacmon.toml ended SIGNOFF OPEN and signoff/nsq.toml SIGNOFF PASS,
with all three planted faults caught. The model rows have no model behind them yet.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | Worst margin | From |
| --- | --- | --- | --- | --- | --- | --- |
| halfscale (<= 0.5% FS) | 0.152 | 0.383 | 0.272 | 0.139 | 0.117% FS at ss_hot | transistors, nsq extracted, mod_dc |
| main_tt (>= 65 dB) | 79.9 (ideal loop 85.5) | | | | 14.9 dB | transistors, nsq extracted, mod_sine |
| int1_settle (<= 400 ns) | 158 | 215 | 218 | 169 | 182 ns at ss_cold | schematic, int1_settle |
| int1_pm (>= 60 deg) | 93.5 | 95.2 | 101.1 | 87.1 | 27.1 deg at ff_hot | schematic, int1_loop |
| int2_pm (>= 60 deg) | 89.4 | 94.0 | 108.3 | 85.8 | 25.8 deg at ff_hot | schematic, int2_loop |
| noise at 100 C (<= 25 uVrms, stretch 15) | 18.52 | 18.98 | 18.98 | 18.59 | 6.0 uVrms at ss_hot | estimate from .noise plus kT/C, schematic with nsq extracted |
| supply_current (<= 200 uA) | 107.1 | | | | 92.9 uA | transistors, nsq extracted, idd |
| powerdown_current (<= 1 uA) | | | | 0.81 | 0.19 uA | transistors, nsq extracted, pd |
| wakeup (<= 10 us) | 6.02 | 7.00 | 7.00 | 6.02 | 3.0 us at ss_hot and ss_cold | transistors, nsq extracted, wake |
| nsq_decisions (0, signoff/nsq.toml) | 0 | 0 | 0 | 0 | | extracted nsq, nsq_step |
| logic_bench, logic_reset (0) | 0, 0 | | | | | RTL in Icarus |
| sndr, sndr_mismatch, agreement, flow rows | not built | | | | | |

The mod_dc inputs read 0.4985 FS (tt), 0.4983 (ss_hot), 0.4983 (ss_cold) and 0.4986 (ff_hot), the mean over
each sample, which includes the 17 mV the units pull from the pins when they start sampling; y2 averages
0.107 to 0.127 FS. Every modulator record ran to its end. The stretch noise row (15 uVrms) is missed; the
extracted quantizer adds 0.25 to 0.28 uVrms of its own, 0.003 uVrms to the total. The wakeup figure moves in
whole samples of 0.977 us.

The fixed-seed mismatch rows (8 seeds at tt, the model's inputs, no limit) read a comparator offset sigma of
5.74 mV at the 1x input and 1.43 mV at the 4x pair, a DAC unit sigma of 0.106%, ota1's offset sigma 0.31 mV,
and Cf1, Cf2 and Cf3 over the CDAC of 1.524, 1.519 and 0.820 with the extracted core's wiring (sigma 0.0009 to
0.0019).

signoff runs only the benches that a row judges, so cmp, cmp_float, held, bootsw, ctrl_cosim, ota1_cm,
nsq_loop, overload, wake_discharged, wake_codes and wake_cmc_leak did not run in the rehearsal. Their figures
in doc/design_notes.md and doc/design_review.rst come from `signoff sim` runs of each bench. The overload
bench shows that the loop does not recover from 1.5 to 3 FS within 36 samples (signoff/pending, overload).

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset, nsq
extracted) gave 9.54 s of one ngspice thread a sample, with 599 accepted time points, 2,556 Newton iterations
and 401 PSP instances (run alone on 2026-12-21 after the rehearsal). That misses the budget of 8 s a sample
(signoff/pending, budget; the trials are in doc/design_notes.md). The rehearsal above took 72 minutes on eight
cores and 307.3 CPU minutes against the budget of 240. Its modulator records took 15 to 17 s a sample with
eight simulations side by side (mod_dc 2,529 to 2,803 s for 167 samples at each corner, mod_sine 4,098 s for
298 samples), and signoff/nsq.toml took under 3 minutes.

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
| `make sim` | The main job: the whole modulator at tt on the half-scale input (mod_dc), printing the mean-code error, the input and the y1 and y2 means, then the seconds, time points and Newton iterations per sample and the PSP instance count of that run |
| `make test` | The tests (pytest), then `signoff run` of signoff/hacmon.toml and of signoff/nsq.toml, whole |
| `make speed` | Eleven modulator samples at tt on one ngspice thread at a zero input (the first four in power-down and wake-up reset), printing the same cost figures |
| `make mismatch` | The fixed-seed mismatch benches alone (comparator offsets of both pairs, DAC units, ota1's offset, the summing capacitors' ratios), eight samples at tt, printing each figure's mean and sigma; `make test` runs them too |
| `make main_tt` | The -1 dBFS sine record at tt alone (mod_sine, 32 + 256 samples), which `make test` also runs |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into build/gmid |
| `make rtl` | The logic for d_cosim, build/rtl/hacmon_ctrl.vvp |
| `make layout` | The drawn quantizer core, build/layout/nsq.gds (needs gdstk) |

`.ci/run` installs the Python packages, builds from source and runs `make test`, then prints signoff/pending and
the CPU minutes of everything it started.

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
| hacmon/ | measurement code (codes, sine fit, settling, loop gain, noise folding, currents, wake-up, held charge, comparator decisions, run cost) and the ideal loop |
| scripts/ | gm/ID sweep, logic testbench runner, cost of a modulator sample, the generator of nsq_step's sources |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
| layout/ | the gdstk script that draws the quantizer core nsq into build/layout, and the script of its picture |
| signoff/ | the sign-off configuration of the macro and of the drawn quantizer core, the locked limits and the list of open items |
| doc/ | design notes and the plan review table |
