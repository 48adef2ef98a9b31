// Gate-level run of the routed logic through the ref and high frames of the wake testbench, dumping its nets for the power estimate.
`timescale 1ns/1fs

module tapline_ctrl_tb;

  real period = 39.0625;  // ns, +period_ns= sets the run's own
  real delta = 0.8;       // ns, line insertion delay at lock, +delta_ns= sets another
  integer cycles = 256;   // dumped from the start of the reference frame
  reg [1023:0] vcd;

  logic clk = 1'b0, rstb = 1'b1, pd = 1'b1;
  logic t8 = 1'b0, t24 = 1'b0;
  logic [11:0] code = 12'd2064;
  logic enable = 1'b0;
  logic gclk, line_in;
  logic bias_en, line_en, pfd_en, set_win, rst_win, frame;
  logic [7:0] slo;
  logic [3:0] shi;

  tapline_ctrl dut (
    .clk(gclk), .t8(t8), .t24(t24), .rstb(rstb), .pd(pd), .code(code),
    .bias_en(bias_en), .line_en(line_en), .pfd_en(pfd_en), .set_win(set_win),
    .rst_win(rst_win), .slo(slo), .shi(shi), .frame(frame)
  );

  // CLOCK GATE AND LINE
  // The gate's latch is open while clk is low. Nodes 8 and 24 follow the gated line input
  // a quarter and three quarters of a period late, as at lock.
  always @(clk or pd)
    if (!clk) enable = !pd;

  assign gclk = clk && enable;
  assign line_in = clk && line_en;

  always @(line_in) begin
    t8 <= #(delta + period / 4) line_in;
    t24 <= #(delta + 3 * period / 4) line_in;
  end

  initial begin
    void'($value$plusargs("period_ns=%f", period));
    void'($value$plusargs("delta_ns=%f", delta));
    #(period);
    forever begin
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period / 2);
    end
  end

  // STIMULUS
  // The times of the wake testbench: reset pulse, release, code changes.
  initial begin
    #2 rstb = 1'b0;
    #10 rstb = 1'b1;
  end

  initial begin
    #(5.75 * period) pd = 1'b0;
  end

  initial begin
    #(200 * period) code = 12'd3039;
    #(130 * period) code = 12'd1056;
  end

  // DUMP
  // A frame starts at the clock edge that finds frame high. frame is read at the edge itself,
  // since the zero-delay gates can glitch it while the count settles. The first frame runs
  // while the loop locks, so the dump begins with the second.
  integer starts = 0;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "no +vcd=FILE");
    while (starts < 2) begin
      @(posedge gclk);
      if (frame === 1'b1) starts = starts + 1;
    end
    // The second level holds the pins of each cell, which is where sta's read_vcd annotates.
    $dumpfile(vcd);
    $dumpvars(2, dut);
    #2;
    if (^{bias_en, line_en, pfd_en, set_win, rst_win, slo, shi, frame} === 1'bx || !pfd_en)
      $fatal(1, "the logic is not awake at the reference frame");
    #(cycles * period - 2);
    $dumpflush;
    $display("dumped %0d cycles from %0.3f ns", cycles, $realtime - cycles * period);
    $finish;
  end

  initial begin
    #(1000 * period);
    $fatal(1, "no reference frame after 1000 cycles");
  end

endmodule
