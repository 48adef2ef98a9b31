// Frame counter, width code, edge windows, tap selects and wake sequence of the tapline PWM generator.
`timescale 1ns/100ps  // d_cosim ignores an analog step rejected by less than one tick

module tapline_ctrl (
  input  logic        clk,      // gated clock, stopped in power-down
  input  logic        t8,       // line node 8, a quarter period after clk
  input  logic        t24,      // line node 24, three quarters after clk
  input  logic        rstb,
  input  logic        pd,
  input  logic [11:0] code,
  output logic        bias_en,
  output logic        line_en,
  output logic        pfd_en,
  output logic        set_win,
  output logic        rst_win,
  output logic [7:0]  slo,      // one-hot of the fine code bits 2:0
  output logic [3:0]  shi,      // one-hot of the fine code bits 4:3
  output logic        frame
);

  localparam logic [11:0] CODE_MIN   = 12'd32;
  localparam logic [11:0] CODE_MAX   = 12'd4063;
  localparam logic [11:0] CODE_RESET = 12'd2048;
  localparam logic [2:0]  LINE_START = 3'd2;
  localparam logic [2:0]  PFD_START  = 3'd5;
  localparam logic [6:0]  COUNT_WAKE = 7'd119;   // first frame starts three cycles after pfd_en

  // POWER-DOWN SYNCHRONISER
  // pd asserts asleep at once and its release is taken through two flops.
  logic pd_meta, asleep, sync_clear;

  assign sync_clear = !rstb || pd;

  always_ff @(posedge clk or posedge sync_clear)
    if (sync_clear)  {asleep, pd_meta} <= 2'b11;
    else             {asleep, pd_meta} <= {pd_meta, 1'b0};

  // WAKE SEQUENCE
  logic [2:0] wake_count;

  always_ff @(posedge clk or posedge asleep)
    if (asleep)                   wake_count <= '0;
    else if (wake_count != 3'd7)  wake_count <= wake_count + 3'd1;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) bias_en <= 1'b0;
    else        bias_en <= 1'b1;

  // line_en moves on the falling edge so that the line gate never cuts a clock pulse
  always_ff @(negedge clk or posedge asleep)
    if (asleep) line_en <= 1'b0;
    else        line_en <= (wake_count >= LINE_START);

  always_ff @(posedge clk or posedge asleep)
    if (asleep) pfd_en <= 1'b0;
    else        pfd_en <= line_en && (wake_count >= PFD_START);

  // FRAME COUNTER AND CODE REGISTER
  logic [6:0]  count;
  logic [11:0] code_reg;
  logic [11:0] code_sat;

  always_comb
    if (code < CODE_MIN)      code_sat = CODE_MIN;
    else if (code > CODE_MAX) code_sat = CODE_MAX;
    else                      code_sat = code;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) count <= COUNT_WAKE;
    else        count <= count + 7'd1;

  always_ff @(posedge clk or posedge asleep)
    if (asleep)              code_reg <= CODE_RESET;
    else if (count == 7'd127) code_reg <= code_sat;

  assign frame = (count == 7'd127);

  logic [6:0] coarse;
  logic [4:0] fine;

  assign coarse = code_reg[11:5];
  assign fine   = code_reg[4:0];

  // EDGE WINDOWS
  // The set window frames the ref edge of cycle 0. The reset window frames the tap edge of
  // cycle coarse, opened and closed on t24 for taps 0-15 and on t8 for taps 16-31, so the
  // edge taken lies at least a quarter period inside it.
  logic rst_win_early, rst_win_late;

  always_ff @(posedge t24 or posedge asleep)
    if (asleep) set_win <= 1'b0;
    else        set_win <= (count == 7'd127);

  always_ff @(posedge t24 or posedge asleep)
    if (asleep) rst_win_early <= 1'b0;
    else        rst_win_early <= !fine[4] && (count == coarse - 7'd1);

  always_ff @(posedge t8 or posedge asleep)
    if (asleep) rst_win_late <= 1'b0;
    else        rst_win_late <= fine[4] && (count == coarse);

  assign rst_win = rst_win_early | rst_win_late;

  // TAP SELECTS
  // Loaded on t8 of cycle 0, after the last window of the old frame has closed.
  always_ff @(posedge t8 or posedge asleep)
    if (asleep) begin
      slo <= 8'b0000_0001;
      shi <= 4'b0001;
    end else if (count == 7'd0) begin
      slo <= 8'b1 << fine[2:0];
      shi <= 4'b1 << fine[4:3];
    end

endmodule
