`timescale 1ns/10ps

// Conversion control of the hacmon modulator. A tick counter on CLK16 walks the 16 ticks of a
// sample, and each phase comes from a rising-edge and a falling-edge flop whose XOR changes
// without glitches on either edge. The SAR register steps on CMP, and the DWA pointer picks the
// units that go to VREFP. PD resets every flop asynchronously, and after a two-flop synchronizer
// the first three samples hold the integrators, the CMFB and the noise-shaping capacitors in reset.
// After OVERLOAD_RUN end codes (0 or 15) in a row, the next sample is a reset sample exactly like
// those of the wake window, with no VALID and no new code, and the count starts again. OVL is high
// from the start of a reset sample until the first code that is not an end code, and PD clears it.
//
// The outputs are split in three ports because ngspice's Icarus shim passes at most 32 bits a port.
// The 10 ps time precision lets the shim absorb the small step-backs of ngspice after an
// asynchronous PD edge, which it reports as a time reversal error at 1 ps.
//
// in      = {PD, CMP, CLK16}
// out     = {OVL, VALID, CODE[3:0], IRST, CF2, CF1, HALF, NSR, NSM, NSS, CMPCK, TOPRST, FFH, FFS,
//            INT, SMPT, SMP, BIT[3:0]}, so BIT0 is out[0], VALID is out[22] and OVL is out[23]
// units_a = {AB15..AB1, A15..A1}, so A1 is units_a[0] and AB1 is units_a[15]
// units_b = {BB15..BB1, B15..B1}, so B1 is units_b[0] and BB1 is units_b[15]
// The unit switches take their gates straight from the bridges, so each select leaves the logic
// with its complement. The bridges behind them make every turn-off edge faster than every
// turn-on edge, which keeps a unit off one reference before it reaches the other.
module hacmon_ctrl (
  input  logic [2:0]  in,
  output logic [23:0] out,
  output logic [29:0] units_a,
  output logic [29:0] units_b
);

  localparam int UNITS        = 15;
  localparam int WAKE_SAMPLES = 3;

  // phase vector bit positions
  localparam int P_BIT0   = 0;
  localparam int P_SMP    = 4;
  localparam int P_SMPT   = 5;
  localparam int P_INT    = 6;
  localparam int P_FFS    = 7;
  localparam int P_FFH    = 8;
  localparam int P_TOPRST = 9;
  localparam int P_CMPCK  = 10;
  localparam int P_NSS    = 11;
  localparam int P_NSM    = 12;
  localparam int P_NSR    = 13;
  localparam int P_HALF   = 14;
  localparam int P_CF1    = 15;
  localparam int P_CF2    = 16;
  localparam int P_IRST   = 17;
  localparam int P_VALID  = 18;
  localparam int P_DAC    = 19;
  localparam int PHASES   = 20;

  localparam logic [3:0] MID_CODE = 4'b1000;

  // power-down state: switches open, CDAC at mid code, CMFB capacitors forced
  localparam logic [PHASES-1:0] SAFE = (PHASES'(1) << P_CF1) | (PHASES'(1) << P_CF2) |
                                       PHASES'(MID_CODE);

  logic clk, cmp, pd;
  assign {pd, cmp, clk} = in;

  // Position h counts half ticks, so h = 2t is edge t.0 and h = 2t + 1 is edge t.5.
  function automatic logic during(input logic [4:0] h, input int start, input int stop);
    return (h >= start) && (h < stop);
  endfunction

  function automatic logic [PHASES-1:0] schedule(input logic [4:0] h, input logic run,
                                                 input logic wake, input logic [3:0] sar);
    logic [PHASES-1:0] p;

    if (!run)
      return SAFE;

    p = '0;
    p[P_SMP]    = during(h, 1, 16);
    p[P_SMPT]   = during(h, 1, 15);
    p[P_INT]    = during(h, 17, 31);
    p[P_DAC]    = during(h, 17, 32);
    p[P_FFS]    = during(h, 1, 3);
    p[P_FFH]    = during(h, 4, 16);
    p[P_TOPRST] = during(h, 17, 32) || during(h, 0, 2);
    p[P_CMPCK]  = (h == 5) || (h == 7) || (h == 9) || (h == 11);
    p[P_NSS]    = (h == 13);
    p[P_NSM]    = (h == 15);
    p[P_NSR]    = during(h, 17, 32);
    p[P_HALF]   = during(h, 12, 17);
    p[P_CF1]    = during(h, 1, 16);
    p[P_CF2]    = during(h, 17, 32);
    p[P_VALID]  = during(h, 13, 16);
    p[P_BIT0 +: 4] = during(h, 6, 17) ? sar : MID_CODE;

    // wake window: integrators shorted, CMFB forced, CINT and CRES held on VCM
    if (wake) begin
      p[P_IRST]  = 1'b1;
      p[P_CF1]   = 1'b1;
      p[P_CF2]   = 1'b1;
      p[P_NSR]   = 1'b1;
      p[P_NSM]   = 1'b1;
      p[P_NSS]   = 1'b0;
      p[P_VALID] = 1'b0;
    end

    return p;
  endfunction

  function automatic logic [UNITS-1:0] dwa_select(input logic [3:0] pointer, input logic [3:0] code);
    logic [UNITS-1:0] select;
    logic [4:0] offset;

    for (int i = 0; i < UNITS; i++) begin
      offset = (5'(i) >= 5'(pointer)) ? 5'(i) - 5'(pointer) : 5'(i) + 5'(UNITS) - 5'(pointer);
      select[i] = offset < 5'(code);
    end
    return select;
  endfunction

  // release synchronizer
  logic [1:0] release_sync;

  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  // sequencer state on the rising edge
  logic       run, run_next;
  logic [3:0] tick, tick_next;
  logic [1:0] samples_done, samples_done_next;
  logic [3:0] sar, sar_next;
  logic       wake, wake_next;

  assign wake = run && (samples_done < 2'(WAKE_SAMPLES));

  // SAR steps: the bit under trial takes CMP and the next bit goes on trial
  function automatic logic [3:0] sar_step(input logic [3:0] tick, input logic [3:0] sar,
                                          input logic cmp);
    case (tick)
      4'd3:    return {cmp, 3'b100};
      4'd4:    return {sar[3], cmp, 2'b10};
      4'd5:    return {sar[3:2], cmp, 1'b1};
      4'd6:    return {sar[3:1], cmp};
      default: return sar;
    endcase
  endfunction

  logic released, sample_end;

  assign released   = release_sync[1];
  assign sample_end = run && (tick == 4'd15);

  // overload detector
  // The count takes the SAR result on the edge that ends tick 6, and a sample without a code (wake
  // or reset) clears it. A run that reaches OVERLOAD_RUN calls a reset in the next sample.
  localparam int OVERLOAD_RUN = 10;

  logic [3:0] end_run, end_run_next;
  logic       overload, overload_next;
  logic       idle, end_code, code_done;

  assign idle      = wake || overload;
  assign end_code  = (sar == 4'd0) || (sar == 4'(UNITS));
  assign code_done = run && (tick == 4'd6);

  assign end_run_next  = !code_done       ? end_run :
                         idle || !end_code ? 4'd0    : end_run + 4'd1;
  assign overload_next = sample_end ? (end_run >= 4'(OVERLOAD_RUN)) : overload;

  assign run_next  = run | released;
  assign tick_next = run_next ? tick + 4'd1 : tick;
  assign sar_next  = run_next ? sar_step(tick_next, sar, cmp) : sar;

  assign samples_done_next = (sample_end && samples_done < 2'(WAKE_SAMPLES)) ? samples_done + 2'd1
                                                                             : samples_done;
  assign wake_next = run_next && (samples_done_next < 2'(WAKE_SAMPLES));

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      run          <= 1'b0;
      tick         <= 4'd15;
      samples_done <= 2'd0;
      sar          <= MID_CODE;
      end_run      <= 4'd0;
      overload     <= 1'b0;
    end else begin
      run          <= run_next;
      tick         <= tick_next;
      samples_done <= samples_done_next;
      sar          <= sar_next;
      end_run      <= end_run_next;
      overload     <= overload_next;
    end

  // dual-edge phase outputs
  logic [PHASES-1:0] phase_rise, phase_fall, phases;

  assign phases = phase_rise ^ phase_fall;

  always_ff @(posedge clk or posedge pd)
    if (pd) phase_rise <= SAFE;
    else    phase_rise <= schedule({tick_next, 1'b0}, run_next, wake_next || overload_next, sar_next) ^
                          phase_fall;

  always_ff @(negedge clk or posedge pd)
    if (pd) phase_fall <= '0;
    else    phase_fall <= schedule({tick, 1'b1}, run, idle, sar) ^ phase_rise;

  // code output and DWA on the falling edge
  logic [3:0]       code;
  logic [3:0]       pointer;
  logic [UNITS-1:0] select;
  logic [4:0]       pointer_sum;

  assign pointer_sum = 5'(pointer) + 5'(sar);

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      code    <= 4'd0;
      pointer <= 4'd0;
      select  <= '0;
    end else if (run) begin
      if (tick == 4'd6 && !idle)
        code <= sar;
      if (tick == 4'd7) begin
        select  <= dwa_select(pointer, sar);
        pointer <= (pointer_sum >= 5'(UNITS)) ? 4'(pointer_sum - 5'(UNITS)) : 4'(pointer_sum);
      end
    end

  // OVL holds from the reset sample through the end codes that follow it
  logic ovl_hold, ovl;

  always_ff @(negedge clk or posedge pd)
    if (pd)
      ovl_hold <= 1'b0;
    else if (code_done)
      ovl_hold <= overload || (ovl_hold && end_code);

  assign ovl = overload || ovl_hold;

  // Unit A and B come from one select flop and its complement, gated by the DAC phase. Out of run
  // every B is high, so no unit bottom plate floats and none sits on both references.
  // The units hold their references half a tick past the end of INT. A unit switch that opens while
  // INT still joins the top plates to the integrator puts its charge into the integrator, and the
  // NMOS and PMOS switches of the two sides differ, so the error follows the code.
  logic [UNITS-1:0] unit_a, unit_b;

  assign unit_a = select & {UNITS{phases[P_DAC]}};
  assign unit_b = ~select & {UNITS{phases[P_DAC] | ~run}};

  assign out     = {ovl, phases[P_VALID], code, phases[P_IRST:0]};
  assign units_a = {~unit_a, unit_a};
  assign units_b = {~unit_b, unit_b};

endmodule
