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
empty HOME and the shared folder beside the clone, eight cores), schematic netlists with estimated wire loads,
nominal matching. No layout is drawn yet, and the model rows have no model behind them yet.

| Row (limit) | tt | ss_hot | ss_cold | ff_hot | From |
| --- | --- | --- | --- | --- | --- |
| int1_settle (<= 400 ns) | 125 | 195 | 206 | 141 | schematic, int1_settle |
| int1_pm (>= 60 deg) | 92.9 | 92.4 | 95.0 | 85.7 | schematic, int1_loop |
| int2_pm (>= 60 deg) | 86.9 | 91.1 | 97.4 | 82.5 | schematic, int2_loop |
| noise at 100 C (<= 25 uVrms, stretch 15) | 19.9 | 20.2 | 20.2 | 19.8 | estimate from .noise plus kT/C, schematic |
| supply_current (<= 200 uA) | 102.8 | | | | schematic, idd |
| powerdown_current (<= 1 uA) | | | | 0.71 | schematic, pd |
| halfscale (<= 0.5% FS) | stopped at 28.0 us | stopped at 18.6 us | stopped at 17.5 us | 0.658 (input 0.4993 FS, y2 mean 0.084 FS) | schematic, mod_dc |
| wakeup (<= 10 us) | 9.93 | 12.86 | stopped at 21.0 us | 10.91 | schematic, wake |
| main_tt (>= 65 dB) | stopped at 98.3 us | | | | schematic, mod_sine |
| logic_bench, logic_reset (0) | 0, 0 | | | | RTL in Icarus |
| sndr, sndr_mismatch, agreement, flow rows | not built | | | | |

"Stopped" means ngspice ended the transient with 'timestep too small' at that simulated time, so the row has
no figure there and stands in signoff/pending. The one stop recorded with every node saved (mod_dc at ss_hot)
came while the comparator's slow latch regenerated with steps of 2 to 3.7 ns, and a buffer behind it switched
inside one step. Before the stops the loop converted the half-scale input with codes of 10 to 13 at every
corner. At ff_hot, the one corner whose record ran to the end, the mean code sits 0.658% FS below the input,
which is not explained yet. The planted faults were both caught.

The noise terms at tt and 100 C are 12.7 uVrms of kT/C, 12.7 of ota1 white noise (folded), 8.4 of ota1
flicker and 1.8 of the sense pair. The bench bias reference branch reads 5.01 uA with PD low, the known
answer of the pd bench.

signoff runs only the benches that a row judges, so cmp, cmp_float, held, bootsw, ctrl_cosim, ota1_cm and
nsq_step did not run in the rehearsal. Their figures in doc/design_notes.md and doc/design_review.rst come from
`signoff sim` runs of each bench while the blocks were designed, on the schematic.

## Simulation time

`make speed` (eleven samples at tt and a zero input, the first four in power-down and wake-up reset) gave 6.8 s
of one ngspice thread a sample, with 409 accepted time points, 1,914 Newton iterations and 391 PSP instances
(run on 2026-12-21 with three other simulations on the machine, before the comparator's gated latch was
added). The first netlist took 16.3 s a sample on the same measure. A converting sample costs more than a
reset one: in the rehearsal, with eight simulations sharing the eight cores, mod_dc at ff_hot took 10.2 s a
sample over its 167 samples and mod_sine at tt 11.3 s a sample until it stopped. A second rehearsal on a clean
clone of the final tree, after the pending rows were written, ended SIGNOFF OPEN and exited 0 in 32 minutes
on eight cores with 88.2 CPU minutes, most of the modulator records stopping early as in the first. A rehearsal in which every modulator record ran to its end was not
made, so the whole run's CPU time with complete records (about 1,100 samples) is an estimate of 190 to 210
minutes from these per-sample figures. These costs are for reltol 1e-3, chgtol 1e-13 and xtrtol 7, which
doc/design_notes.md shows to be too loose for the comparator and the kit gates; reltol 1e-4, chgtol 1e-14
and xtrtol 1 cost about four times as much a sample.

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
