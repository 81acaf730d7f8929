Plan review findings
====================

The plan was reviewed once before design work, by reviewers who worked concrete cases through it. Each
finding below names the case that failed, how bad it was, what the plan does about it and the test or run
that now covers it. "Not built yet" names the part that will carry the check.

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
     - ``rtl/tb_hacmon_ctrl.sv`` asserts BIT = 1000 whenever TOPRST is high; ``mod_dc`` prints ``y2_mean_fs`` at every corner
   * - R2
     - Filtering only the 256 kept codes puts the sinc3 start-up into the sine fit (11 to 42 dB on ideal codes)
     - breaks main_tt
     - Filter all 288 codes, fit only words whose window lies in the last 256
     - ``tests/test_sinad.py``: an ideal 32 + 256 record gives at least 75 dB and the cold-start variant stays under 65 dB; ``benches/mod_sine.py`` uses the same code (``make main_tt``)
   * - R3
     - A plain in-band integral of the integrating-phase .noise reads ota1 white noise about 2x low
     - costs margin
     - White part folded past the loop bandwidth and divided by OSR, flicker integrated in band
     - ``tests/test_noise.py`` known answers for both parts; ``noise`` bench prints each term
   * - R4
     - k = 3.2 meets the 20% drift case with no room; k = 3.9 diverges
     - costs margin
     - k = 3.0 (cu = 32C/45)
     - Not built yet: the model's drift sweep. ``mod_sine`` on transistors at tt
   * - R5
     - Integrating window 9.5 to 16.0 let a 398 ns settling pass after the phase had closed
     - minor
     - Integrating window 8.5 to 16.0, 458 ns
     - ``int1_settle`` measures from the phase start and prints ``slack_ns``
   * - R6
     - CMFB capacitors discharge in power-down, so the common modes need 12 to 20 us after wake-up
     - breaks wakeup
     - CMFB capacitors forced to their working voltage during PD and the reset window
     - ``wake`` at every corner from the power-down operating point. Not built yet: the case with every CMFB capacitor discharged
   * - R7
     - A reset across Ci drags the OTA inputs to VCM and cuts the PMOS pair off for about 8 samples
     - breaks wakeup at ss_cold
     - Reset shorts OUTP to OUTN and holds the inputs on VCMI
     - ``wake`` logs both OTA input common modes and ota1's tail Vsd per sample (``wake_samples.csv`` in its run folder). Not built yet: the comparison of the first 16 codes with a run that never powered down
   * - R8
     - PD stops the clock, so a synchronous reset never acts and a unit can sit on both references
     - breaks powerdown_current and logic_reset
     - Asynchronous PD reset through a two-flop synchronizer, one safe switch state, A and B of a unit never high together
     - ``rtl/tb_hacmon_ctrl.sv`` reset test with the clock running and stopped and the A/B check; ``pd`` starts in power-down at t = 0
   * - R9
     - VCMI = 0.35 V leaves too little headroom for the PMOS pair and tail at ss_cold
     - costs margin
     - VCMI about 0.2 V, each pair in its own n-well
     - ``ota1_cm`` at ss_cold prints the tail margin and gm; ``int1_settle`` and ``int1_loop`` at ss_cold
   * - R10
     - Far overload stresses the bootstrap devices and can pull INN below ground
     - minor
     - Absolute maximum input current in the datasheet
     - ``bootsw`` bench prints the largest device voltage at ff_hot. Not built yet: the overload bench
   * - R11
     - Full-modulator samples could cost 15 to 30 s each and push CI past its time
     - breaks agreement and CI
     - Seconds per sample measured on the first netlist; shared drivers, saved nodes only, long benches set ``minutes``
     - ``make speed`` and the whole-run wall time, both in the README; the plan-change note in ``doc/design_notes.md``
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
