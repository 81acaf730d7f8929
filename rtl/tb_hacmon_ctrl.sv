`timescale 1ns/1ps

// Self-checking testbench of hacmon_ctrl, with its reset test
module tb_hacmon_ctrl;

  int failures_running, unknown_running, failures_stopped, unknown_stopped;

  ctrl_harness #(.CLOCK_START_NS(0.0), .PD_RELEASE_NS(680.0), .SAMPLES(150),
                 .PD_PULSE_AT(90), .SEED(32'h1D872B41))
    running (.failures(failures_running), .unknown_outputs(unknown_running));

  ctrl_harness #(.CLOCK_START_NS(3000.0), .PD_RELEASE_NS(2000.0), .SAMPLES(60),
                 .PD_PULSE_AT(-1), .SEED(32'h5EED0003))
    stopped (.failures(failures_stopped), .unknown_outputs(unknown_stopped));

  initial begin
    wait (running.finished && stopped.finished);
    $display("failures = %0d", failures_running + failures_stopped);
    $display("unknown_outputs = %0d", unknown_running + unknown_stopped);
    $finish;
  end

  initial begin
    #1ms;
    $display("error: testbench timed out");
    $fatal(1);
  end

endmodule

module ctrl_harness #(
  parameter real CLOCK_START_NS = 0.0,
  parameter real PD_RELEASE_NS  = 700.0,
  parameter int  SAMPLES        = 100,
  parameter int  PD_PULSE_AT    = -1,
  parameter int  SEED           = 1
) (
  output int failures,
  output int unknown_outputs
);

  localparam real HALF_TICK_NS = 30.518;
  localparam int  UNITS        = 15;
  localparam int  WAKE_SAMPLES = 3;
  localparam int  OVERLOAD_RUN = 10;
  localparam int  MAX_REPORTS  = 20;

  logic        clk = 1'b0;
  logic        pd;
  logic        cmp = 1'b0;
  logic [23:0] out;
  logic [29:0] units_a, units_b;
  bit          finished = 1'b0;

  hacmon_ctrl dut (.in({pd, cmp, clk}), .out(out), .units_a(units_a), .units_b(units_b));

  // output names
  wire        ovl     = out[23];
  wire        valid   = out[22];
  wire  [3:0] code    = out[21:18];
  wire        irst    = out[17];
  wire        cf2     = out[16];
  wire        cf1     = out[15];
  wire        half    = out[14];
  wire        nsr     = out[13];
  wire        nsm     = out[12];
  wire        nss     = out[11];
  wire        cmpck   = out[10];
  wire        toprst  = out[9];
  wire        ffh     = out[8];
  wire        ffs     = out[7];
  wire        int_ph  = out[6];
  wire        smpt    = out[5];
  wire        smp     = out[4];
  wire  [3:0] cdac    = out[3:0];
  wire [14:0] unit_a  = units_a[14:0];
  wire [14:0] unit_ab = units_a[29:15];
  wire [14:0] unit_b  = units_b[14:0];
  wire [14:0] unit_bb = units_b[29:15];

  // clock, held low until CLOCK_START_NS
  initial begin
    #(CLOCK_START_NS);
    forever #(HALF_TICK_NS) clk = ~clk;
  end

  // comparator stand-in: a latch that takes s > threshold of the trial code while CMPCK is high
  real s_now = 0.0;

  always @(posedge cmpck) begin
    #2;
    cmp = (s_now > (real'(cdac) - 8.0));
  end

  // failure log
  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("%m: t = %0.3f ns: %s", $realtime, what);
  endtask

  function automatic int count_unknown(input logic [23:0] o, input logic [29:0] a,
                                       input logic [29:0] b);
    int n = 0;
    for (int i = 0; i < 24; i++) if ($isunknown(o[i])) n++;
    for (int i = 0; i < 30; i++) if ($isunknown(a[i])) n++;
    for (int i = 0; i < 30; i++) if ($isunknown(b[i])) n++;
    return n;
  endfunction

  // each select with its complement
  task automatic check_complements(input string where);
    if (unit_ab !== ~unit_a) fail($sformatf("%s: AB = %b, A = %b", where, unit_ab, unit_a));
    if (unit_bb !== ~unit_b) fail($sformatf("%s: BB = %b, B = %b", where, unit_bb, unit_b));
  endtask

  // power-down state
  task automatic check_safe(input string where);
    int n = count_unknown(out, units_a, units_b);
    if (n > 0) begin
      unknown_outputs += n;
      fail($sformatf("%s: %0d unknown outputs", where, n));
      return;
    end
    if ({smp, smpt, int_ph, ffs, ffh, toprst, cmpck, nss, nsm, nsr, irst, half} !== '0)
      fail($sformatf("%s: a switch phase is high (out = %b)", where, out));
    if (cdac !== 4'b1000) fail($sformatf("%s: CDAC %b, expected 1000", where, cdac));
    if (unit_a !== '0) fail($sformatf("%s: A = %b, expected none", where, unit_a));
    if (unit_b !== '1) fail($sformatf("%s: B = %b, expected all", where, unit_b));
    check_complements(where);
    if ({cf1, cf2} !== 2'b11) fail($sformatf("%s: CF1 CF2 = %b, expected 11", where, {cf1, cf2}));
    if (code !== 4'd0 || valid !== 1'b0) fail($sformatf("%s: CODE %b VALID %b", where, code, valid));
    if (ovl !== 1'b0) fail($sformatf("%s: OVL %b", where, ovl));
  endtask

  // table windows in ticks
  function automatic bit during(input real pos, input real start, input real stop);
    return (pos >= start) && (pos < stop);
  endfunction

  // flash quantizer: the number of thresholds (j - 8, j = 1..15) below s
  function automatic int flash(input real s);
    int n = 0;
    for (int j = 1; j <= UNITS; j++) if (s > real'(j) - 8.0) n++;
    return n;
  endfunction

  // Overload runs from sample 40, in test values: N - 1 end codes (no reset), N end codes of both
  // kinds (one reset, then OVL falls on a mid code), and N end codes twice with a reset after each
  // and OVL held between them. The SAR finds an end code in these two reset samples too, which
  // must not count. End codes then run into the power-down test, so PD must clear OVL, and after
  // the wake N - 1 end codes must give no reset.
  localparam int  OVERLOAD_FROM = 40;
  localparam real HIGH = 9.5, LOW = -9.5, MID = 0.5;

  function automatic bit directed(input int k);
    if (PD_PULSE_AT >= 0)
      return k >= OVERLOAD_FROM && k < PD_PULSE_AT + WAKE_SAMPLES + OVERLOAD_RUN;
    return k >= OVERLOAD_FROM && k < OVERLOAD_FROM + 2 * OVERLOAD_RUN + 3;
  endfunction

  function automatic real overload_value(input int k);
    int n = OVERLOAD_RUN;
    int i = k - OVERLOAD_FROM;
    int j = k - PD_PULSE_AT;
    if (PD_PULSE_AT >= 0 && j >= 0)
      return (j >= WAKE_SAMPLES && j < WAKE_SAMPLES + n - 1) ? HIGH : MID;
    if (i >= 1 && i < n) return HIGH;
    if (i >= n + 1 && i <= 2 * n) return (i % 2 == 0) ? LOW : HIGH;
    if (i >= 2 * n + 3 && i <= 3 * n + 3) return HIGH;
    if (i >= 3 * n + 4 && i <= 4 * n + 4) return LOW;
    if (i >= 4 * n + 5) return HIGH;
    return MID;
  endfunction

  // test value of sample k: every code in both directions, past both ends, the overload runs, then
  // pseudo-random
  logic [31:0] lfsr = SEED;

  task automatic next_test_value(input int k, output real s);
    if (k < 20) begin
      s = real'(k) - 9.5;
    end else if (k < 40) begin
      s = 9.5 - real'(k - 20);
    end else if (directed(k)) begin
      s = overload_value(k);
    end else begin
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      s = real'(lfsr % 2001) / 100.0 - 10.0;
    end
  endtask

  // expected outputs at position pos (ticks) of a sample
  task automatic check_position(input int sample, input real pos, input int expect_code,
                                input bit wake, input logic [3:0] shown_code,
                                input logic [14:0] expect_select, input bit expect_ovl);
    logic [3:0] expect_cdac;
    logic [3:0] bits;
    bit         e_smp, e_smpt, e_int, e_dac, e_ffs, e_ffh, e_toprst, e_half, e_cmpck, e_nss, e_nsm, e_nsr;
    bit         e_cf1, e_cf2, e_irst, e_valid;
    int         n;
    string      where = $sformatf("sample %0d at tick %0.2f", sample, pos);

    n = count_unknown(out, units_a, units_b);
    if (n > 0) begin
      unknown_outputs += n;
      fail($sformatf("%s: %0d unknown outputs", where, n));
      return;
    end

    e_smp    = during(pos, 0.5, 8.0);
    e_smpt   = during(pos, 0.5, 7.5);
    e_int    = during(pos, 8.5, 15.5);
    e_dac    = during(pos, 8.5, 16.0);
    e_ffs    = during(pos, 0.5, 1.5);
    e_ffh    = during(pos, 2.0, 8.0);
    e_toprst = during(pos, 8.5, 16.0) || during(pos, 0.0, 1.0);
    e_half   = during(pos, 6.0, 8.5);
    e_cmpck  = during(pos, 2.5, 3.0) || during(pos, 3.5, 4.0) || during(pos, 4.5, 5.0) ||
               during(pos, 5.5, 6.0);
    e_nss    = during(pos, 6.5, 7.0);
    e_nsm    = during(pos, 7.5, 8.0);
    e_nsr    = during(pos, 8.5, 16.0);
    e_cf1    = during(pos, 0.5, 8.0);
    e_cf2    = during(pos, 8.5, 16.0);
    e_valid  = during(pos, 6.5, 8.0);
    e_irst   = 1'b0;
    if (wake) begin
      e_irst  = 1'b1;
      e_cf1   = 1'b1;
      e_cf2   = 1'b1;
      e_nsr   = 1'b1;
      e_nsm   = 1'b1;
      e_nss   = 1'b0;
      e_valid = 1'b0;
    end

    // SAR trial codes, from the expected result
    bits = 4'(expect_code);
    if (during(pos, 3.0, 4.0))      expect_cdac = {bits[3], 3'b100};
    else if (during(pos, 4.0, 5.0)) expect_cdac = {bits[3:2], 2'b10};
    else if (during(pos, 5.0, 6.0)) expect_cdac = {bits[3:1], 1'b1};
    else if (during(pos, 6.0, 8.5)) expect_cdac = bits;
    else                            expect_cdac = 4'b1000;

    if (smp    !== e_smp)    fail($sformatf("%s: SMP %b", where, smp));
    if (smpt   !== e_smpt)   fail($sformatf("%s: SMPT %b", where, smpt));
    if (int_ph !== e_int)    fail($sformatf("%s: INT %b", where, int_ph));
    if (ffs    !== e_ffs)    fail($sformatf("%s: FFS %b", where, ffs));
    if (ffh    !== e_ffh)    fail($sformatf("%s: FFH %b", where, ffh));
    if (toprst !== e_toprst) fail($sformatf("%s: TOPRST %b", where, toprst));
    if (half   !== e_half)   fail($sformatf("%s: HALF %b", where, half));
    if (cmpck  !== e_cmpck)  fail($sformatf("%s: CMPCK %b", where, cmpck));
    if (nss    !== e_nss)    fail($sformatf("%s: NSS %b", where, nss));
    if (nsm    !== e_nsm)    fail($sformatf("%s: NSM %b", where, nsm));
    if (nsr    !== e_nsr)    fail($sformatf("%s: NSR %b", where, nsr));
    if (cf1    !== e_cf1)    fail($sformatf("%s: CF1 %b", where, cf1));
    if (cf2    !== e_cf2)    fail($sformatf("%s: CF2 %b", where, cf2));
    if (irst   !== e_irst)   fail($sformatf("%s: IRST %b", where, irst));
    if (valid  !== e_valid)  fail($sformatf("%s: VALID %b", where, valid));
    if (ovl    !== expect_ovl) fail($sformatf("%s: OVL %b", where, ovl));
    if (cdac   !== expect_cdac)
      fail($sformatf("%s: CDAC %b, expected %b", where, cdac, expect_cdac));

    // CODE holds the last valid result and takes the new one at 6.5
    if (!wake && pos >= 6.5) begin
      if (code !== 4'(expect_code))
        fail($sformatf("%s: CODE %0d, expected %0d", where, code, expect_code));
    end else if (code !== shown_code) begin
      fail($sformatf("%s: CODE %0d, expected %0d", where, code, shown_code));
    end

    // DWA units during integration
    if (e_dac) begin
      if (unit_a !== expect_select)
        fail($sformatf("%s: A = %b, expected %b", where, unit_a, expect_select));
      if (unit_b !== ~expect_select)
        fail($sformatf("%s: B = %b, expected %b", where, unit_b, ~expect_select));
      if ($countones(unit_a) != expect_code)
        fail($sformatf("%s: %0d units on A for code %0d", where, $countones(unit_a), expect_code));
    end else if (unit_a !== '0 || unit_b !== '0) begin
      fail($sformatf("%s: A = %b B = %b outside the DAC phase", where, unit_a, unit_b));
    end
    check_complements(where);

    // top-plate code and unit overlap
    if (toprst && cdac !== 4'b1000) fail($sformatf("%s: CDAC %b while TOPRST", where, cdac));
    if ((unit_a & unit_b) !== '0) fail($sformatf("%s: A and B both high", where));
    if (smp && (unit_a | unit_b) !== '0) fail($sformatf("%s: SMP overlaps A or B", where));
  endtask

  // Outputs may change only on a clock edge or a PD change. We note the time of each and flag
  // any output event at another time.
  realtime last_event = -1.0;

  always @(clk or pd) last_event = $realtime;

  always @(out or units_a or units_b)
    if (finished == 1'b0 && $realtime != last_event && $realtime > 0.0)
      fail($sformatf("outputs changed between clock edges (out = %b)", out));

  // A and B of a unit at every output event, PD edges included
  always @(units_a or units_b)
    if (finished == 1'b0 && $realtime > 0.0 && (unit_a & unit_b) !== '0)
      fail($sformatf("A = %b and B = %b overlap", unit_a, unit_b));

  // SMPT rises with SMP and falls half a tick before it, except when PD drops both
  realtime smpt_rise = -1.0, smpt_fall = -1.0;
  int      smpt_edges_checked = 0;

  always @(posedge smpt) smpt_rise = $realtime;
  always @(negedge smpt) smpt_fall = $realtime;

  function automatic bit near(input realtime value, input realtime target);
    return (value > target - 0.001) && (value < target + 0.001);
  endfunction

  always @(posedge smp)
    if (finished == 1'b0 && pd === 1'b0) begin
      realtime smp_rise;
      smp_rise = $realtime;
      #0.001;
      if (!near(smpt_rise, smp_rise))
        fail($sformatf("SMP rose at %0.3f ns, SMPT at %0.3f ns", smp_rise, smpt_rise));
    end

  always @(negedge smp)
    if (finished == 1'b0 && pd === 1'b0) begin
      smpt_edges_checked++;
      if (!near($realtime - smpt_fall, HALF_TICK_NS))
        fail($sformatf("SMP fell at %0.3f ns, SMPT at %0.3f ns", $realtime, smpt_fall));
    end

  // one run from release: wake window, then conversions
  int usage [UNITS];
  int resets_expected = 0;
  int short_runs = 0;

  task automatic run_samples(input int first, input int count, inout int k);
    int         pointer = 0;
    int         expect_code;
    logic [3:0] shown_code = 4'd0;
    logic [14:0] select;
    int         total = 0;
    int         most, least;
    real        pos;
    bit         wake;
    bit         reset = 1'b0;
    bit         end_code;
    bit         ovl_before = 1'b0;
    bit         expect_ovl;
    int         end_run = 0;

    foreach (usage[i]) usage[i] = 0;

    // A reset sample is checked as a wake sample. OVL is high through it and falls at 6.5 of the
    // first sample after it whose code is not an end code.
    for (int n = first; n < first + count; n++) begin
      wake = (n < WAKE_SAMPLES) || reset;
      next_test_value(k, s_now);
      k++;
      expect_code = flash(s_now);
      end_code = (expect_code == 0) || (expect_code == UNITS);
      if (reset) resets_expected++;

      select = '0;
      for (int j = 0; j < expect_code; j++) select[(pointer + j) % UNITS] = 1'b1;

      for (int h = 0; h < 32; h++) begin
        if (h % 2 == 0) @(posedge clk);
        else            @(negedge clk);
        #(HALF_TICK_NS / 2.0);
        pos = real'(h) / 2.0 + 0.25;
        if (reset)            expect_ovl = 1'b1;
        else if (pos >= 6.5)  expect_ovl = ovl_before && end_code && !wake;
        else                  expect_ovl = ovl_before;
        check_position(n, pos, expect_code, wake, shown_code, select, expect_ovl);
        if (h == 14 && !wake) shown_code = 4'(expect_code);
      end

      // detector reference
      ovl_before = expect_ovl;
      if (wake) begin
        end_run = 0;
      end else if (end_code) begin
        end_run++;
      end else begin
        if (end_run == OVERLOAD_RUN - 1) short_runs++;
        end_run = 0;
      end
      reset = !wake && (end_run >= OVERLOAD_RUN);

      for (int i = 0; i < UNITS; i++) usage[i] += select[i];
      total += expect_code;
      pointer = (pointer + expect_code) % UNITS;
    end

    // DWA uses every unit equally often, within one
    most = usage[0];
    least = usage[0];
    foreach (usage[i]) begin
      if (usage[i] > most) most = usage[i];
      if (usage[i] < least) least = usage[i];
    end
    if (most - least > 1)
      fail($sformatf("unit usage from %0d to %0d over %0d samples", least, most, count));
    if (most * UNITS < total || least * UNITS > total)
      fail($sformatf("unit usage %0d to %0d does not add up to %0d", least, most, total));
  endtask

  // The sequencer starts on the third rising edge after PD falls (two synchronizer flops, then
  // the run flop), which is the first edge that run_samples waits for.
  task automatic await_start();
    repeat (2) begin
      @(posedge clk);
      #1;
      check_safe("between release and start");
    end
  endtask

  initial begin
    int k;

    k = 0;
    failures = 0;
    unknown_outputs = 0;

    // PD from t = 0
    pd = 1'b1;
    #1;
    check_safe("PD at t = 0");
    while ($realtime < PD_RELEASE_NS - 50.0) begin
      #47.3;
      check_safe("PD held");
    end

    // release away from a clock edge
    #(PD_RELEASE_NS - $realtime);
    pd = 1'b0;
    if (CLOCK_START_NS > $realtime) begin
      #1;
      check_safe("released with the clock stopped");
      #(CLOCK_START_NS - $realtime - 1.0);
      check_safe("released with the clock stopped");
    end
    await_start();

    if (PD_PULSE_AT < 0) begin
      run_samples(0, SAMPLES, k);
    end else begin
      run_samples(0, PD_PULSE_AT, k);

      // power-down in mid conversion with OVL high, then a second wake
      @(posedge clk);
      repeat (9) @(negedge clk);
      #7.1;
      if (ovl !== 1'b1) fail($sformatf("OVL %b before the power-down test, expected 1", ovl));
      pd = 1'b1;
      #0.5;
      check_safe("PD in mid conversion");
      repeat (40) begin
        #53.7;
        check_safe("PD in mid conversion");
      end
      #11.3;
      pd = 1'b0;
      await_start();
      run_samples(0, SAMPLES - PD_PULSE_AT, k);
    end

    // the overload runs took place
    if (PD_PULSE_AT >= 0 && (resets_expected < 3 || short_runs < 2))
      fail($sformatf("%0d reset samples and %0d runs of N - 1 end codes, expected 3 and 2",
                     resets_expected, short_runs));
    if (PD_PULSE_AT < 0 && short_runs < 1)
      fail($sformatf("%0d runs of N - 1 end codes, expected 1", short_runs));

    if (smpt_edges_checked < SAMPLES - 1)
      fail($sformatf("SMPT checked against SMP on %0d edges in %0d samples", smpt_edges_checked,
                     SAMPLES));
    finished = 1'b1;
  end

endmodule
