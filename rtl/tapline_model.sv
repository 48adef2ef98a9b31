// Real-number model of the tapline line, mux and combiner around the control logic.
`timescale 1ns/1fs

module tapline_model (
  input  logic        clk,
  input  logic        rstb,
  input  logic        pd,
  input  logic [11:0] code,
  output logic        frame,
  output logic        pwm
);

  localparam int TAPS = 32;
  localparam int VALUES = 2 * TAPS + 6;
  localparam real DELAY_LIMIT = 1000.0;  // ns, also rejects nan and inf

  // FITTED DELAYS
  real tap_delay [TAPS];      // clk rise to tap_i, through the mux buffer
  real ref_delay, fb_delay;   // clk rise to the aux buffers
  real t8_delay, t24_delay;
  real mux_delay [TAPS];      // tap_i to mux_out
  real set_offset;            // ref rise to pwm rise
  real reset_offset;          // mux_out rise to pwm fall
  real line_scale = 1.0;      // set from a testbench to sweep the line to lock

  initial begin : read_parameters
    string path, line, rest;
    int fd, fields, count;
    real value, values [VALUES];

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tapline_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "tapline_model: cannot open %s", path);

    count = 0;
    while ($fgets(line, fd)) begin
      rest = "";
      fields = $sscanf(line, "%f %s", value, rest);
      if (fields != 1)
        $fatal(1, "tapline_model: %s line %0d is not one number", path, count + 1);
      if (count == VALUES)
        $fatal(1, "tapline_model: %s holds more than %0d numbers", path, VALUES);
      if (!(value >= 0.0 && value < DELAY_LIMIT))
        $fatal(1, "tapline_model: %s line %0d, %g ns is no delay", path, count + 1, value);
      values[count] = value;
      count++;
    end
    $fclose(fd);
    if (count != VALUES)
      $fatal(1, "tapline_model: %s holds %0d numbers, %0d expected", path, count, VALUES);

    for (int i = 0; i < TAPS; i++) begin
      tap_delay[i] = values[i];
      mux_delay[i] = values[TAPS + 4 + i];
    end
    ref_delay    = values[TAPS];
    fb_delay     = values[TAPS + 1];
    t8_delay     = values[TAPS + 2];
    t24_delay    = values[TAPS + 3];
    set_offset   = values[2 * TAPS + 4];
    reset_offset = values[2 * TAPS + 5];
  end

  // HOLD AND CLOCK GATE
  logic hold, gate_open, gclk;

  assign hold = pd | !rstb;

  always_latch
    if (!clk) gate_open = !pd;

  assign gclk = clk & gate_open;

  // CONTROL OUTPUTS
  logic        bias_en, line_en, pfd_en, set_win, rst_win;
  logic [7:0]  slo;
  logic [3:0]  shi;

  // DELAY LINE
  // Only rising edges time anything, so each node falls with the delay its rise had.
  logic            line_in;
  logic [TAPS-1:0] tap = '0;
  logic            line_ref = 1'b0, line_fb = 1'b0, t8 = 1'b0, t24 = 1'b0;
  real             tap_now [TAPS];
  real             ref_now, fb_now, t8_now, t24_now;

  assign line_in = clk & line_en;

  always @(posedge line_in) begin
    for (int i = 0; i < TAPS; i++)
      tap_now[i] = tap_delay[0] + line_scale * (tap_delay[i] - tap_delay[0]);
    ref_now = ref_delay;
    fb_now  = ref_delay + line_scale * (fb_delay - ref_delay);
    t8_now  = ref_delay + line_scale * (t8_delay - ref_delay);
    t24_now = ref_delay + line_scale * (t24_delay - ref_delay);
    schedule_edges(1'b1);
  end

  always @(negedge line_in)
    schedule_edges(1'b0);

  task schedule_edges(input logic level);
    for (int i = 0; i < TAPS; i++)
      tap[i] <= #(tap_now[i]) level;
    line_ref <= #(ref_now) level;
    line_fb  <= #(fb_now) level;
    t8       <= #(t8_now) level;
    t24      <= #(t24_now) level;
  endtask

  // CONTROL LOGIC
  tapline_ctrl control (
    .clk(gclk), .t8(t8), .t24(t24), .rstb(rstb), .pd(pd), .code(code),
    .bias_en(bias_en), .line_en(line_en), .pfd_en(pfd_en), .set_win(set_win),
    .rst_win(rst_win), .slo(slo), .shi(shi), .frame(frame)
  );

  // TAP MUX
  // mux_out follows the selected tap, so a change of select passes the new tap's level.
  logic mux_out = 1'b0;
  int   selected = -1;

  // Icarus 13 reads $isunknown of a concatenation as unknown, so each select is checked alone.
  function automatic int selected_tap(input logic [7:0] slo, input logic [3:0] shi);
    if ($isunknown(slo) || $isunknown(shi) || $countones(slo) != 1 || $countones(shi) != 1)
      return -1;
    for (int i = 0; i < TAPS; i++)
      if (shi[i / 8] && slo[i % 8]) return i;
  endfunction

  always @(slo or shi)
    selected = selected_tap(slo, shi);

  always @(tap[selected] or selected)
    if (selected < 0) mux_out <= 1'bx;
    else              mux_out <= #(mux_delay[selected]) tap[selected];

  // EDGE COMBINER FLOPS
  // hold clears each flop through its own offset, to keep its edges in order, and the latch at once.
  logic set_q = 1'b0, rst_q = 1'b0;

  always @(posedge line_ref or posedge hold)
    set_q <= #(set_offset) hold ? 1'b0 : set_win;

  // An unknown mux_out may or may not have clocked the reset flop, so rst_q goes unknown.
  always @(mux_out or posedge hold)
    if (hold)                  rst_q <= #(reset_offset) 1'b0;
    else if (mux_out === 1'b1) rst_q <= #(reset_offset) rst_win;
    else if (mux_out !== 1'b0) rst_q <= #(reset_offset) 1'bx;

  // RESET-DOMINANT LATCH
  logic latch_reset;

  assign latch_reset = rst_q | hold;

  always @(set_q or latch_reset)
    if (latch_reset === 1'b1)                       pwm = 1'b0;
    else if (latch_reset === 1'b0 && set_q === 1'b1) pwm = 1'b1;
    else if (latch_reset !== 1'b0 || set_q !== 1'b0) pwm = 1'bx;

endmodule
