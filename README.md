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
empty HOME and the shared folder beside the clone, eight cores shared with other simulations), schematic
netlists with estimated wire loads, nominal matching. It ended SIGNOFF OPEN with both planted faults caught.
The drawn quantizer core is not in the modulator runs yet, and the model rows have no model behind them yet.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | Worst margin | From |
| --- | --- | --- | --- | --- | --- | --- |
| halfscale (<= 0.5% FS) | 0.066 | 0.076 | 0.031 | 0.049 | 0.42% FS at ss_hot | schematic, mod_dc |
| main_tt (>= 65 dB) | 85.6 (ideal loop 89.1) | | | | 20.6 dB | schematic, mod_sine |
| int1_settle (<= 400 ns) | 158 | 215 | 218 | 169 | 182 ns at ss_cold | schematic, int1_settle |
| int1_pm (>= 60 deg) | 93.5 | 95.2 | 101.1 | 87.1 | 27.1 deg at ff_hot | schematic, int1_loop |
| int2_pm (>= 60 deg) | 89.4 | 94.0 | 108.3 | 85.8 | 25.8 deg at ff_hot | schematic, int2_loop |
| noise at 100 C (<= 25 uVrms, stretch 15) | 18.5 | 19.0 | 19.0 | 18.6 | 6.0 uVrms at ss_hot | estimate from .noise plus kT/C, schematic |
| supply_current (<= 200 uA) | 103.0 | | | | 97 uA | schematic, idd |
| powerdown_current (<= 1 uA) | | | | 0.77 | 0.23 uA | schematic, pd |
| wakeup (<= 10 us) | 6.02 | 7.00 | 7.00 | 6.02 | 3.0 us at ss_hot and ss_cold | schematic, wake |
| logic_bench, logic_reset (0) | 0, 0 | | | | | RTL in Icarus |
| sndr, sndr_mismatch, agreement, flow rows | not built | | | | | |

The mod_dc inputs read 0.4993 FS (tt), 0.4992 (ss_hot), 0.4993 (ss_cold) and 0.4994 (ff_hot), with y2
averaging 0.087 to 0.093 FS. Every modulator record ran to its end. The stretch noise row (15 uVrms) is missed.
The wakeup figure moves in whole samples of 0.977 us.

The bench bias reference branch reads 5.01 uA with PD low, the known answer of the pd bench.

signoff runs only the benches that a row judges, so cmp, cmp_float, held, bootsw, ctrl_cosim, ota1_cm,
nsq_step, wake_discharged, wake_codes and the mismatch benches did not run in the rehearsal. Their figures in
doc/design_notes.md and doc/design_review.rst come from `signoff sim` runs of each bench on the schematic.

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset) gave
10.4 s of one ngspice thread a sample, with 557 accepted time points, 2,460 Newton iterations and 399 PSP
instances (run alone on 2026-12-21, before the CMFB change of the wake-up fix). That misses the budget of 8 s a
sample. The same bench took 9.0 s that day before the loads behind the comparator's latch and the tighter
charge tolerance that let the records run to their end (doc/design_notes.md, Cost of the runs that finish); the
first netlist took 16.3 s.

The CI rehearsal above took 74 minutes on eight cores and 274.5 CPU minutes, against the budget of 240, with
other simulations sharing the machine for most of it. Its modulator records took 14 to 15 s a sample (mod_dc
2,370 to 2,570 s for 167 samples at each corner, mod_sine 4,200 s for 295 samples). The rehearsal before the
wake-up fix, with the same records, took 70 minutes and 251.9 CPU minutes. At the 10.4 s a sample of a quiet
machine the run needs about 207 CPU minutes by estimate, which on a 2-core machine is about 105 minutes of CI's
120.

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
| `make test` | The tests (pytest), then `signoff run signoff/hacmon.toml`, whole |
| `make speed` | Eleven modulator samples at tt on one ngspice thread at a zero input (the first four in power-down and wake-up reset), printing the same cost figures |
| `make mismatch` | The fixed-seed mismatch benches (comparator offsets of both pairs, DAC units, ota1's offset, the summing capacitors' ratios), eight samples at tt, printing each figure's mean and sigma |
| `make main_tt` | The -1 dBFS sine record at tt alone (mod_sine, 32 + 256 samples), which `make test` also runs |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into build/gmid |
| `make rtl` | The logic for d_cosim, build/rtl/hacmon_ctrl.vvp |

`.ci/run` installs the Python packages, builds from source and runs `make test`, then prints signoff/pending and
the CPU minutes of everything it started.

## Tools

The project needs `signoff`, the sign-off command of this flow, which judges every row of
signoff/hacmon.limits.toml over the corners in it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It also needs
ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with numpy and pytest, and the
ihp-sg13g2 kit under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: sense, bootsw, dac15, ota1, ota2, bias, nsq, strongarm; the parent levels int1, int2, hacmon; ctrl, the d_cosim view of the logic with its kit drivers |
| rtl/ | hacmon_ctrl.sv and its self-checking Icarus testbench |
| benches/ | ngspice decks, one a bench, with their Python post-processing; modulator.sp and harness.sp hold the test harness that every whole-modulator deck shares |
| hacmon/ | measurement code (codes, sine fit, settling, loop gain, noise folding, currents, wake-up, held charge, comparator decisions, run cost) and the ideal loop |
| scripts/ | gm/ID sweep, logic testbench runner, cost of a modulator sample |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
| layout/ | the gdstk script that draws the quantizer core nsq into build/layout, and the script of its picture |
| signoff/ | the sign-off configuration of the macro and of the drawn quantizer core, the locked limits and the list of open items |
| doc/ | design notes and the plan review table |
