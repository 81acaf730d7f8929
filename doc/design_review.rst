Plan review findings
====================

The plan was reviewed before design work (R1 to R13), at the first landing (R14 to R23) and at the
corners landing (R24 to R29), each time by reviewers who worked concrete cases through it. Each finding below names the case that failed, how
bad it was, what was done about it and the test or run that now covers it. "Not built yet" names the part
that will carry the check, and that part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CDAC code during top-plate sampling not fixed; a SAR reset to 0000 moves every threshold by 8 LSB and parks y2 near +0.63 FS
     - breaks function
     - CDAC held at 1000 while the top plate samples; SAR register resets to 1000
     - ``rtl/tb_hacmon_ctrl.sv`` asserts BIT = 1000 whenever TOPRST is high; ``mod_dc`` prints ``y2_mean_fs`` beside the ideal loop's ``ideal_y2_mean_fs`` on the same input at every corner (R28)
   * - R2
     - Filtering only the 256 kept codes puts the sinc3 start-up into the sine fit (11 to 42 dB on ideal codes)
     - breaks main_tt
     - Filter all 288 codes, fit only words whose window lies in the last 256
     - ``tests/test_sinad.py``: an ideal 32 + 256 record gives at least 75 dB and the cold-start variant stays under 65 dB; ``benches/mod_sine.py`` uses the same code (``make main_tt``)
   * - R3
     - A plain in-band integral of the integrating-phase .noise reads ota1 white noise about 2x low
     - costs margin
     - White part folded past the loop bandwidth and divided by OSR, flicker integrated in band
     - ``tests/test_noise.py`` known answers for both parts; ``noise`` bench prints each term; the white part is now read as charge with no cut-off (R29)
   * - R4
     - k = 3.2 meets the 20% drift case with no room; k = 3.9 diverges
     - costs margin
     - k = 3.0 (cu = 32C/45)
     - ``make drift`` (scripts/drift.py) moves each of c1, c2, a1, a2, a0, k, g, rho and a by 20% either way alone, from the plan's loop and from the loop as nsq_loop measured it, at -1 dBFS over seven tones from 0.5 to 6.3 kHz with the integrators clipped at 2.0 and at 0.8 FS: no detector reset, no run of more than 6 end codes, worst 107.7 dB in a flat 8 kHz band and 105.5 dB through the sinc3 decimator at 6.3 kHz, y1 at most 0.42 FS (model); ``tests/test_drift.py`` runs a short version. ``mod_sine`` on transistors at tt
   * - R5
     - Integrating window 9.5 to 16.0 let a 398 ns settling pass after the phase had closed
     - minor
     - Integrating window 8.5 to 16.0, 458 ns
     - ``int1_settle`` measures from the phase start and prints ``slack_ns``
   * - R6
     - CMFB capacitors discharge in power-down, so the common modes need 12 to 20 us after wake-up
     - breaks wakeup
     - CMFB capacitors forced during PD and the reset window; the forcing leaves the OTA's own imbalance, so the refresh capacitor is twice the sense capacitor and the error falls by three a sample (``doc/design_notes.md``, Slow wake-up from the switched-capacitor CMFB)
     - ``wake`` at every corner from the power-down operating point; ``wake_discharged`` starts every CMFB capacitor at 0 V (6.02 us at ff_hot by ``signoff sim``; no row judges it, so CI does not run it)
   * - R7
     - A reset across Ci drags the OTA inputs to VCM and cuts the PMOS pair off for about 8 samples
     - breaks wakeup at ss_cold
     - Reset shorts OUTP to OUTN and holds the inputs on VCMI
     - ``wake`` logs both OTA input common modes and ota1's tail Vsd once a sample (``wake_samples.csv`` in its run folder, with ``ota1_tail_vsd_min_v`` printed). ``wake_codes`` runs the woken modulator and one that never powered down (``wake_steady.sp``) as two processes and compares the first 16 codes after VALID with 16 settled codes of the other run: mean shift 0% FS at ss_cold and ff_hot and 0.83% FS (one code in 16) at tt, where the steady run's own 16-code windows span 0.492 to 0.508 FS; ota1's input common mode and tail Vsd come within 1 mV of the steady run by the ninth sample at ss_cold (``signoff sim``; no row judges it, so CI does not run it)
   * - R8
     - PD stops the clock, so a synchronous reset never acts and a unit can sit on both references
     - breaks powerdown_current and logic_reset
     - Asynchronous PD reset through a two-flop synchronizer, one safe switch state, A and B of a unit never high together
     - ``rtl/tb_hacmon_ctrl.sv`` reset test with the clock running and stopped and the A/B check; ``pd`` starts in power-down at t = 0
   * - R9
     - VCMI = 0.35 V leaves too little headroom for the PMOS pair and tail at ss_cold
     - costs margin
     - VCMI about 0.2 V, each pair in its own n-well
     - ``ota1_cm`` prints ``tail_margin_mv``, ``in_margin_mv`` and ``gm_us`` (318.5 mV, 152 mV and 341 uS at ss_cold by ``signoff sim``, schematic; no row judges it, so CI does not run it); ``int1_settle`` and ``int1_loop`` at ss_cold
   * - R10
     - Far overload stresses the bootstrap devices and can pull INN below ground
     - minor
     - Absolute maximum input current in the datasheet
     - ``bootsw`` reads every device's terminal pairs on both sides at +-FS and 2 FS (R24). ``overload`` on the extracted core at ff_hot and ss_cold, 12 samples at 2 FS back to 0.5 FS, prints the worst bootstrap pair over the 2 FS window, the lowest INN (-0.104 V at ff_hot) and the samples to recover (8 at both corners with the overload detector of R25, CI rehearsal of 56009f5); the first version, at -1 dBFS with 1.5, 2 and 3 FS and no detector, did not recover within 36 samples (``doc/design_notes.md``, The loop swings between the end codes after an overload)
   * - R11
     - Full-modulator samples could cost 15 to 30 s each and push CI past its time
     - breaks agreement and CI
     - Seconds per sample measured on the first netlist; shared drivers, saved nodes only, long benches set ``minutes``
     - ``make speed`` and the whole-run wall time, both in the README; superseded by R14
   * - R12
     - The flicker-sized pair adds 1.4 pF at the summing node and slows int1 at ss_hot
     - breaks int1_settle at ss_hot
     - Pair sized for flicker first; 110 uS at ss_hot
     - ``int1_settle`` and ``int1_loop`` at ss_hot print ``beta``; ``noise`` prints the flicker term at 100 C
   * - R13
     - The bench bias reference branch keeps 5 uA with PD high
     - breaks powerdown_current as benched
     - The bench gates its reference branch with PD
     - ``pd`` prints each current separately and ``ibias_ref_awake_ua`` from a PD-low run as a known answer
   * - R14
     - A modulator sample cost 16.3 s of one ngspice thread, about 400 CPU-minutes for the rows' 1,500 samples against CI's 120 minutes on a machine that may have 2 cores
     - breaks CI
     - Unit selects straight from the logic's bridges (150 PSP instances fewer), an XSPICE square clock whose corners do not cut the step, 100 ps from a logic input event to its outputs, the wake record cut to 16 samples past its limit (``doc/design_notes.md``, Simulation time per sample)
     - ``make speed`` prints seconds, time points and Newton iterations a sample and the PSP instance count; ``make sim`` prints the same for the half-scale record; ``.ci/run`` prints the CPU minutes of the whole run; ``mod_sine`` is back in ``signoff/hacmon.toml``. ``make speed`` also prints PSP evaluations a sample, the budget's count. Still open (signoff/pending, budget): with nsq extracted and the repaired bootstrap, ``make speed`` gives 2,529 iterations on 407 PSP instances, 1.03 million PSP evaluations a sample against 0.8 million (7.59 s a sample on 2026-12-22, where the same counts took 9.54 s on 2026-12-21), while the CI rehearsal of 56009f5 took 161.1 CPU minutes, within 240, and 34.5 minutes on eight cores (``doc/design_notes.md``, Where the time points of a sample go, Trials against the 8 s budget)
   * - R15
     - ``make sim`` stopped at 65.34 us with 'timestep too small' at tt, and mod_dc and wake stopped the same way at ss_hot and ss_cold: the slow latch let both outputs fall through the buffers' threshold, and the NOR latch was set and reset at once
     - breaks halfscale and wakeup
     - A comparator whose set and reset are gated so they can never be asserted together (R21); small MIM loads on every node behind the latch, so none of them switches inside one step; chgtol 1e-14 in the modulator decks, so the step control sees the latch's charge (``doc/design_notes.md``, Stops cured)
     - ``mod_dc``, ``mod_sine`` and ``wake`` in every CI run at their corners, each to the end of its record
   * - R16
     - The input switches opened before the unit top plates, so the units were top-plate sampled and the bootstrap's discharge reached the held charge
     - costs halfscale margin, adds distortion
     - SMPT opens every top-plate switch at tick 7.5, half a tick before SMP opens the input side; the bootstrap pulls vbb away from the input only after its boosted gate has fallen below the input. The same order at the end of the transfer: INT opens at tick 15.5, half a tick before the units leave their references, since unit switches that opened first put a code-dependent charge into int1 (0.55% FS of half-scale error at tt, ``doc/design_notes.md``, Half-scale error from the end of integration)
     - ``held`` prints ``held_error_pct_fs`` at 0, +-0.5 and +-0.9 FS (limit 0.05% FS; under 0.001% at tt, ss_cold, ss_hot and ff_hot by ``signoff sim``; no row judges it, so CI does not run it); ``rtl/tb_hacmon_ctrl.sv`` checks that SMPT falls half a tick before SMP and INT half a tick before the units; ``mod_dc`` at every corner
   * - R17
     - wake judged each common mode at every time point, so the switching ripple inside a sample counted as unsettled
     - makes the wakeup figure untrue
     - Each common mode is read once a sample at tick 15.9, and settled is the mean of the last 16 readings
     - ``tests/test_wake.py``: an exponential with 20 mV spikes at the phase edges gives tau ln(60) within one sample, in both directions and with the slowest of two winning in either order. ``wake_cmc_leak``, 20 samples at ff_hot, reads the common modes at ticks 0.9 and 15.9 of each settled sample: 13.3 mV apart in y2 and 1.66 mV in ota1's CMFB control node against 1 mV, and the same 13.23 and 1.69 mV with both power-down clamps removed in a scratch copy, so the steps are the switching inside a sample; the clamp's own 0.35 nA at ff_hot moves them by at most 0.24 mV. The check as worded does not separate the two, so it stays in signoff/pending (wake-cmc-leak) with these figures
   * - R18
     - The quantizer coefficients came from benches that drive y1, y2 and both pairs from sources through 1 kOhm, which restores the gate charge
     - model inputs not this circuit's
     - The model takes k, g, rho and a as measured in the loop
     - ``nsq_loop`` runs the whole modulator and prints k a1, k a2 and k a0 fitted from the top plate, the bounds on g that the loop's own decisions allow, and rho and a; the ``model`` bench runs it for 12 conversions on the extracted core at every corner and in each mismatch sample and hands them to the model: 1.489, 1.438, 0.727, g 1.57 to 4.00, rho 0.758 and a 0.251 at tt (signoff sim), against the cmp bench's pair ratio of 4.12 to 4.17. Over 65 conversions with the schematic core they read 1.510, 1.503, 0.746, g 3.45 to 4.47, rho 0.776 and a 0.238 at tt
   * - R19
     - Claims beyond what was run in the review table, the README and the comments
     - makes figures untrue
     - R1 and R9 above now say what runs; mod_sine drives -1.00 dBFS at the modulator input at every resistor corner; the README's figures name their runs; the bootstrap comment on unit charging was corrected
     - Read at the next review
   * - R20
     - main_tt gave 64.87 dB where the same measurement of ideal codes gives at least 75 dB
     - hides a fault
     - ``mod_sine`` runs the ideal loop on its own input samples through the same measurement
     - ``mod_sine`` prints ``ideal_sinad_db`` beside ``sinad_db``: 79.93 against 85.47 dB in the CI rehearsal of 142e825 and 80.26 against 80.00 dB in that of 56009f5, both with nsq extracted; a 256-sample record moves by several dB with the quantization pattern, so the gap is not put down to the coefficients any more (R27; ``doc/design_notes.md``, main_tt against the ideal loop)
   * - R21
     - The comparator latch was slowed to 10.5 ns (17 ns at ss_hot), and with a small input its outputs' common mode fell through the next stage's threshold before it regenerated
     - breaks halfscale, costs margin
     - Buffers with a threshold near 0.4 V, set and reset each gated by the other side, a NAND latch, and small MIM loads behind the latch; the latch stays at 4u/2u, because a minimum-length latch went undecided in the modulator runs (``doc/design_notes.md``, A fast latch in the modulator runs)
     - ``cmp`` prints the decision time at 10 uV to 10 mV, the slack to the strobe end and the time CMP and CMPN spend low together (21.6 ns, 8.9 ns and 0 ns at ss_cold by ``signoff sim``); ``cmp_float`` counts wrong decisions on floating inputs, switched as in the modulator, with tight solver settings (0 of 51 at ss_cold). No row judges either, so CI does not run them
   * - R22
     - The logic's input bridges emitted X between 0.4 and 0.6 of vddd, and Verilog counted the X as clock edges
     - silent corruption of every modulator row
     - One threshold at vddd/2 on every input bridge
     - ``ctrl_cosim`` holds CMP at mid-rail across four SAR edges with a grid of 20 ps steps on every clock edge and prints ``unknown_values`` (0) and ``valid_ticks_min`` and ``valid_ticks_max`` (16) at tt and ff_hot, and the same at ss_hot and at the four crossed corners with its comparator stand-in on VDDA, by ``signoff sim``; no row judges it, so CI does not run it
   * - R23
     - mod_dc drove a fixed 15 uA, so the modulator saw 0.448 FS at ff_hot
     - minor
     - A copy of the sense pair at the bench's corner sets the replica current in the same run
     - ``mod_dc`` prints ``input_fs`` at every corner, read where the units stop tracking (R26): 0.49996 to 0.50001 FS in the CI rehearsal of 56009f5, with the pins' mean over each sample, which includes the units' pull as they start tracking, as ``pins_mean_fs`` (0.4979 to 0.4983 FS)
   * - R24
     - The bootstrap put 1.53 V across a device at ff_hot with a half-scale input, against the kit's 1.5 V rating for sg13_lv, with vbb about 0.22 V below ground; the bootsw bench read the P side only and paired vbb with PDA rather than with xxpd's gate
     - breaks the device rating at ff_hot
     - The boosted NMOS devices sit in an isolated p-well on vbb, ng is held at VDDA while tracking, a cascode takes the part of x above VDDA, xprot is 4u and xtop 0.3u (``doc/design_notes.md``, Boosted devices against the substrate, vbb below ground at the start of tracking, xprot and the x pull-down at 2 FS)
     - ``bootsw`` drives both sides through the sense pair into their units at +-FS and 2 FS and reads all six terminal pairs of every device, bulk included, from one table checked against the cell: rows ``bootsw_vmax_dev`` (1.5 V, every corner) and ``bootsw_vmax_dev_2fs`` (1.5 V, ff_hot). ``overload`` prints the same table's worst over its 2 FS window (row ``overload_boot_stress``, ff_hot). ``held`` keeps held minus tracked under 0.05% FS (row ``held_charge``). vbb still dips 1 to 2 mV below ground as the DAC phase starts, which no junction or rating notices
   * - R25
     - After 12 samples at 2 FS the loop stayed at code 15 and then swung between codes 0 and 15 for 32 to 37 samples, because y1 and y2 rail at about 2 FS
     - breaks function after an overload
     - An overload detector in ctrl: ten end codes (0 or 15) in a row spend the next sample in reset as the wake window does and raise OVL until a code that is not an end code; the longest run of end codes that a legal input gives in the ideal loop is 7, with a0 or k 20% low (``scripts/overload_run.py``; ``doc/design_notes.md``, The loop swings between the end codes after an overload)
     - ``overload`` on the extracted core, 12 samples at 2 FS back to 0.5 FS: row ``overload_recovery`` (16 samples, ff_hot and ss_cold). ``rtl/tb_hacmon_ctrl.sv`` checks that nine end codes give no reset, ten give exactly one, a mix of 0 and 15 counts, and OVL and its PD reset (``logic_bench``, ``logic_reset``). ``tests/test_overload_run.py`` covers the run-length search
   * - R26
     - halfscale took the pins' mean over whole samples as its reference, which holds the units' 17 mV kick, and a 128-code mean carries the first integrator's change over the window, so the circuit's own error of about 0.02% FS was hidden
     - hides the circuit's DC error
     - The reference is the input where the units stop tracking (tick 7.5), and the window term (y1 at the window's end - y1 at its start) / (c1 x 128) is printed with the error corrected by it (``doc/design_notes.md``, Half-scale error with the extracted core)
     - ``mod_dc`` prints ``err_pct_fs`` against the sampled input, ``window_pct_fs``, ``err_corrected_pct_fs`` and ``pins_mean_fs`` at every corner; ``tests/test_codes.py`` recovers a planted integrator error from an ideal loop record through the window term. ``agree`` at tt runs 0 and -0.5 FS beside +0.5 FS, reads each input at the sampling instant and prints the window term and the corrected error at each point
   * - R27
     - No transistor run resolves in-band error at the SNDR rows' level, the main_tt gap was put down to the in-loop coefficients on a record too short to tell, and the model has no distortion term
     - the SNDR rows' margin is unknown
     - The model takes the input path's polynomial from the held-charge bench at nine or more levels and nsq_loop's coefficients on the extracted core
     - The ``model`` bench simulates every block at the corner (int1_loop, int2_loop, the capacitors and output swings, the noise deck at the corner's temperature, held_levels at nine levels from -FS to +FS, nsq_loop on the extracted core, mm_cmp, mm_dac), prints each parameter, the NTF and STF it used and the HD2 and HD3 that the fitted polynomial applies, and gives sndr_db through the sinc3 decimator at every corner and in eight mismatch samples at tt; a planted fault (tests/faults/dac_units_small.patch) moves sndr_db to 80.2 dB at ff_hot and is caught by the sndr row. ``tests/test_model_sqnr.py`` holds the k = 4, g = 0 loop's SQNR at -6 dBFS within 3 dB of the textbook figure; ``tests/test_modulator.py`` checks the model's NTF, noise, DWA and polynomial on known answers. The design notes withdraw the coefficient explanation of the main_tt gap (main_tt against the ideal loop)
   * - R28
     - R1's bound on y2's mean was wrong (the ideal loop gives u / 6, 0.083 FS at half scale); pd ran only at a zero input; ``make sim`` on a fresh clone failed at ``import gdstk``
     - minor
     - mod_dc compares y2 with the ideal loop on the same input; pd also at a full-scale replica current; ``make setup`` installs the project with its extras and is a prerequisite of ``make sim``, ``make test`` and .ci/run
     - ``mod_dc`` prints ``y2_mean_fs`` and ``ideal_y2_mean_fs`` (0.109 against 0.083 FS at tt by ``signoff sim``); ``pd`` prints ``ianalog_zero_ua`` and ``ianalog_fullscale_ua`` and its row reads the worse; ``make sim`` ran to its end on a fresh clone with a new Python environment holding none of the project's packages and an empty HOME
   * - R29
     - The noise estimate's white part was integrated to ten times the loop's corner, a cut that a unit test locked in; with no cut the same arithmetic read 26.6 uVrms at tt
     - the noise row's margin is unknown
     - The charge through int1's integrating switches over Cs1 is read with no cut-off, kT/C is counted for the sampling phase, the sense pair adds its flicker under the half-scale current, and int2 and the quantizer are referred through the loop (``doc/design_notes.md``, Noise integrated to a hand-set cut-off)
     - ``noise`` at every corner at 100 C prints each term; ``tests/test_noise.py`` holds a single-pole amplifier behind a switch into Cs to its closed form within 2%, and fails a sweep that stops before the density has fallen
