// Locked-line stimulus for the switching activity of the routed control logic.
`timescale 1ns/1ps

module activity_tb;

  localparam real PERIOD     = 39.0625;
  localparam real LINE_DELAY = 0.8;      // clk to line node 0 at lock
  localparam int  FRAMES     = 64;       // one period of the test sine
  localparam int  WAKE       = 16;       // cycles from the release to the first frame, with margin

  logic        clk = 1'b0, t8 = 1'b0, t24 = 1'b0;
  logic        rstb = 1'b0, pd = 1'b1;
  logic [11:0] code = 12'd2048;
  logic        bias_en, line_en, pfd_en, set_win, rst_win, frame;
  logic [7:0]  slo;
  logic [3:0]  shi;
  string       vcd;
  int          frames_seen = 0;

  tapline_ctrl dut (.*);

  // CLOCKS
  always #(PERIOD / 2) clk = !clk;
  always @(clk) t8 <= #(LINE_DELAY + PERIOD / 4) clk;
  always @(clk) t24 <= #(LINE_DELAY + 3 * PERIOD / 4) clk;

  always @(posedge clk) if (frame === 1'b1) frames_seen <= frames_seen + 1;

  // WAKE AND FRAMES
  // code follows a near full-scale sine, one new value a frame, applied on the falling edge.
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE given");
    $dumpfile(vcd);
    $dumpvars(0, dut);

    repeat (4) @(negedge clk);
    rstb = 1'b1;
    pd = 1'b0;
    repeat (WAKE) @(negedge clk);

    for (int frame_index = 0; frame_index < FRAMES; frame_index++) begin
      code = 12'(2048 + $rtoi(1900.0 * $sin(6.283185307179586 * frame_index / FRAMES)));
      repeat (128) @(negedge clk);
    end

    $display("activity_frames = %0d", frames_seen);
    $display("activity_time_ns = %0.3f", $realtime);
    $finish;
  end

endmodule
