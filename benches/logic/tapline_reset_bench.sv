// Reset test of the control logic, with every output known after rstb whatever pd does.
`timescale 1ns/1ps

// One case, with its own clock gate and line, and inputs unknown until power-up at 1 ns
module tapline_reset_case #(
  parameter string      NAME = "",
  parameter logic       PD_START = 1'b0,
  parameter real        PD_CHANGE = -1.0,   // ns, pd toggles here and once more PD_HOLD later, or never
  parameter real        PD_HOLD = 0.0,
  parameter logic [11:0] CODE = 12'd2064
) (
  input  logic clk,
  output int   unknown_outputs,
  output int   checks,
  output int   frames
);

  localparam real PERIOD = 39.0625;
  localparam real RESET_START = 100.0;
  localparam real RESET_END = 300.0;
  localparam real SETTLE = 0.5;   // ns after an edge before the outputs are checked
  localparam real NODE_8 = 0.8 + PERIOD / 4;
  localparam real NODE_24 = 0.8 + 3 * PERIOD / 4;
  localparam int  OUTPUTS = 8;

  logic        rstb = 1'bx, pd = 1'bx;
  logic        gate_open, gclk, line_in;
  logic        t8 = 1'b0, t24 = 1'b0;
  logic        bias_en, line_en, pfd_en, set_win, rst_win, frame;
  logic [7:0]  slo;
  logic [3:0]  shi;
  bit          checking = 1'b0;
  bit          found [OUTPUTS];

  initial {unknown_outputs, checks, frames} = {32'd0, 32'd0, 32'd0};

  // CLOCK GATE AND LINE
  always_latch
    if (!clk) gate_open = !pd;

  assign gclk = clk & gate_open;
  assign line_in = clk & line_en;

  always @(line_in) begin
    t8  <= #(NODE_8) line_in;
    t24 <= #(NODE_24) line_in;
  end

  tapline_ctrl control (
    .clk(gclk), .t8(t8), .t24(t24), .rstb(rstb), .pd(pd), .code(CODE),
    .bias_en(bias_en), .line_en(line_en), .pfd_en(pfd_en), .set_win(set_win),
    .rst_win(rst_win), .slo(slo), .shi(shi), .frame(frame)
  );

  // STIMULUS
  initial begin
    #1 {rstb, pd} = {1'b1, PD_START};
    #(RESET_START - 1) rstb = 1'b0;
    checking = 1'b1;
    #(RESET_END - RESET_START) rstb = 1'b1;
  end

  initial
    if (PD_CHANGE >= 0.0) begin
      #(PD_CHANGE) pd = !PD_START;
      #(PD_HOLD) pd = PD_START;
    end

  // CHECKS
  function automatic void check(input int index, input string name, input bit unknown);
    if (unknown && !found[index]) begin
      found[index] = 1'b1;
      unknown_outputs++;
      $display("UNKNOWN %s: %s at %.3f ns", NAME, name, $realtime);
    end
  endfunction

  task automatic check_outputs();
    checks++;
    check(0, "bias_en", $isunknown(bias_en));
    check(1, "line_en", $isunknown(line_en));
    check(2, "pfd_en", $isunknown(pfd_en));
    check(3, "set_win", $isunknown(set_win));
    check(4, "rst_win", $isunknown(rst_win));
    check(5, "slo", $isunknown(slo));
    check(6, "shi", $isunknown(shi));
    check(7, "frame", $isunknown(frame));
  endtask

  always @(clk)  if (checking) #(SETTLE) check_outputs();
  always @(t8)   if (checking) #(SETTLE) check_outputs();
  always @(t24)  if (checking) #(SETTLE) check_outputs();
  always @(rstb) if (checking) #(SETTLE) check_outputs();
  always @(pd)   if (checking) #(SETTLE) check_outputs();

  always @(posedge frame)
    if (checking) frames++;

endmodule

module tapline_reset_bench;

  localparam real PERIOD = 39.0625;
  localparam int  CYCLES = 480;   // the last wake and three frames after it

  logic clk = 1'b0;
  int   unknown [4], checks [4], frames [4];
  int   total;

  initial begin
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = !clk;
  end

  // CASES
  tapline_reset_case #(.NAME("pd low"), .PD_START(1'b0), .CODE(12'd2064))
    pd_low (.clk(clk), .unknown_outputs(unknown[0]), .checks(checks[0]), .frames(frames[0]));
  tapline_reset_case #(.NAME("pd high"), .PD_START(1'b1), .PD_CHANGE(1000.0), .PD_HOLD(1.0e9), .CODE(12'd1056))
    pd_high (.clk(clk), .unknown_outputs(unknown[1]), .checks(checks[1]), .frames(frames[1]));
  tapline_reset_case #(.NAME("pd released in reset"), .PD_START(1'b1), .PD_CHANGE(200.0), .PD_HOLD(1.0e9),
                       .CODE(12'd3039))
    pd_released (.clk(clk), .unknown_outputs(unknown[2]), .checks(checks[2]), .frames(frames[2]));
  tapline_reset_case #(.NAME("pd asserted in reset"), .PD_START(1'b0), .PD_CHANGE(200.0), .PD_HOLD(800.0),
                       .CODE(12'd0))
    pd_asserted (.clk(clk), .unknown_outputs(unknown[3]), .checks(checks[3]), .frames(frames[3]));

  // Each case must have reached three frames, so a logic that never wakes cannot pass.
  initial begin
    #(CYCLES * PERIOD);
    total = 0;
    for (int i = 0; i < 4; i++) begin
      $display("case %0d: %0d checks, %0d frames, %0d outputs unknown", i, checks[i], frames[i], unknown[i]);
      if (checks[i] == 0 || frames[i] < 3)
        $fatal(1, "tapline_reset_bench: case %0d made %0d checks and saw %0d frames", i, checks[i], frames[i]);
      total += unknown[i];
    end
    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end

endmodule
