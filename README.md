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
The quantizer core is not drawn into the modulator runs yet, and the model rows have no model behind them yet.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | Worst margin | From |
| --- | --- | --- | --- | --- | --- | --- |
| halfscale (<= 0.5% FS) | 0.066 | 0.081 | 0.031 | 0.059 | 0.42% FS at ss_hot | schematic, mod_dc |
| main_tt (>= 65 dB) | 80.9 (ideal loop 89.1) | | | | 15.9 dB | schematic, mod_sine |
| int1_settle (<= 400 ns) | 125 | 196 | 206 | 141 | 194 ns at ss_cold | schematic, int1_settle |
| int1_pm (>= 60 deg) | 92.9 | 92.4 | 95.0 | 85.7 | 25.7 deg at ff_hot | schematic, int1_loop |
| int2_pm (>= 60 deg) | 86.9 | 91.1 | 97.4 | 82.5 | 22.5 deg at ff_hot | schematic, int2_loop |
| noise at 100 C (<= 25 uVrms, stretch 15) | 19.9 | 20.2 | 20.2 | 19.8 | 4.8 uVrms at ss_hot | estimate from .noise plus kT/C, schematic |
| supply_current (<= 200 uA) | 102.9 | | | | 97 uA | schematic, idd |
| powerdown_current (<= 1 uA) | | | | 0.71 | 0.29 uA | schematic, pd |
| wakeup (<= 10 us) | 10.91 | 12.86 | 12.86 | 10.91 | missed by 2.86 us at ss_hot and ss_cold | schematic, wake |
| logic_bench, logic_reset (0) | 0, 0 | | | | | RTL in Icarus |
| sndr, sndr_mismatch, agreement, flow rows | not built | | | | | |

The mod_dc inputs read 0.4993 FS (tt), 0.4992 (ss_hot), 0.4993 (ss_cold) and 0.4994 (ff_hot), with y2
averaging 0.087 to 0.095 FS. Every modulator record ran to its end. wakeup misses at every corner and stands
in signoff/pending; its figure moves in whole samples of 0.977 us.

The noise terms at tt and 100 C are 12.7 uVrms of kT/C, 12.7 of ota1 white noise (folded), 8.4 of ota1
flicker and 1.8 of the sense pair. The bench bias reference branch reads 5.01 uA with PD low, the known
answer of the pd bench.

signoff runs only the benches that a row judges, so cmp, cmp_float, held, bootsw, ctrl_cosim, ota1_cm and
nsq_step did not run in the rehearsal. Their figures in doc/design_notes.md and doc/design_review.rst come from
`signoff sim` runs of each bench on the schematic.

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset) gave
10.4 s of one ngspice thread a sample, with 557 accepted time points, 2,460 Newton iterations and 399 PSP
instances (run alone on 2026-12-21). That misses the budget of 8 s a sample. The same bench took 9.0 s that
day before the loads behind the comparator's latch and the tighter charge tolerance that let the records run
to their end (doc/design_notes.md, Cost of the runs that finish); the first netlist took 16.3 s.

The CI rehearsal above took 70 minutes on eight cores and 251.9 CPU minutes, against the budget of 240, with
other simulations sharing the machine. Its modulator records took 13.5 to 14.3 s a sample (mod_dc 2,260 to
2,390 s for 167 samples at each corner, mod_sine 4,000 s for 295 samples). At the 10.4 s a sample of a quiet
machine the same run needs about 207 CPU minutes, which on a 2-core machine is about 105 minutes of CI's 120.

## Commands

| Command | What it does |
| --- | --- |
| `make sim` | The main job: the whole modulator at tt on the half-scale input (mod_dc), printing the mean-code error, the input and the y1 and y2 means, then the seconds, time points and Newton iterations per sample and the PSP instance count of that run |
| `make test` | The tests (pytest), then `signoff run signoff/hacmon.toml`, whole |
| `make speed` | Eleven modulator samples at tt on one ngspice thread at a zero input (the first four in power-down and wake-up reset), printing the same cost figures |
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
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes and the plan review table |
