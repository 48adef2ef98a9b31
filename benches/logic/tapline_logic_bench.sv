// Self-checking testbench of the control logic inside the model of line, mux and combiner.
`timescale 1ns/1fs

module tapline_logic_bench;

  localparam real PERIOD = 39.0625;
  localparam real LSB = PERIOD / 32;
  localparam int  TAPS = 32;
  localparam int  FRAME_CYCLES = 128;
  localparam int  CODE_MIN = 32;
  localparam int  CODE_MAX = 4063;
  localparam real EDGE_TOLERANCE = 0.001;        // ns, the model times edges to 1 fs
  localparam real WIDTH_TOLERANCE = 0.05 * LSB;
  localparam int  FRAMES = 400;                  // bound of the run
  localparam int  PLAN = 256;

  // WAKE SEQUENCE
  // Clock rises counted from the release of pd or rstb. The clock gate passes the first one.
  localparam int  WAKE_COUNT = 119;   // count held while asleep
  localparam int  SYNC_EDGES = 2;     // asleep falls at the second rise
  localparam int  BIAS_EDGE = 3;
  localparam int  LINE_EDGE = 4;      // line_en rises at the clock fall after this rise
  localparam int  PFD_EDGE = 8;
  localparam real PFD_DELAY = 2 * PERIOD;

  logic        clk = 1'b0, rstb = 1'bx, pd = 1'bx;  // unknown until power-up
  logic [11:0] code = 12'd2064;
  logic        frame, pwm;

  tapline_model model (
    .clk(clk), .rstb(rstb), .pd(pd), .code(code), .frame(frame), .pwm(pwm)
  );

  initial begin
    #(PERIOD) clk = 1'b1;
    forever #(PERIOD / 2) clk = !clk;
  end

  // FAILURES
  int failures = 0;

  function automatic void fail(input string text);
    failures++;
    $display("FAIL %.3f ns: %s", $realtime, text);
  endfunction

  function automatic int saturated(input int value);
    return value < CODE_MIN ? CODE_MIN : value > CODE_MAX ? CODE_MAX : value;
  endfunction

  function automatic real tap_time(input int tap, input real scale);
    return model.tap_delay[0] + scale * (model.tap_delay[tap] - model.tap_delay[0]);
  endfunction

  // BENCH STATE
  bit  held = 1'b1;        // pd high or rstb low
  bit  reset_done = 1'b0;  // outputs must be known from the first release of rstb
  int  wake_edge = -1;     // clock rises since the release, -1 while held
  real line_rise = -1.0;
  bit  counting = 1'b0;    // cycle follows the frame counter
  int  cycle = 0;
  bit  in_frame = 1'b0;
  int  frame_index = -1;
  int  frames_checked = 0;
  event cycle_started, frame_started;

  real frame_start [FRAMES];
  int  frame_code [FRAMES];
  real frame_scale [FRAMES];
  bit  frame_cut [FRAMES];
  bit  frame_done [FRAMES];
  int  pwm_rises [FRAMES];
  int  pwm_falls [FRAMES];
  int  set_windows [FRAMES];
  int  reset_windows [FRAMES];
  int  window_checks [FRAMES];  // four margins of each of the two windows

  function automatic bit holding();
    return pd !== 1'b0 || rstb !== 1'b1;
  endfunction

  // FRAMES
  task automatic start_frame();
    frame_index++;
    if (frame_index >= FRAMES) begin
      fail($sformatf("more than %0d frames", FRAMES));
      finish_run();
    end
    frame_start[frame_index] = $realtime;
    frame_code[frame_index] = saturated(code);
    frame_scale[frame_index] = model.line_scale;
    in_frame = 1'b1;
    -> frame_started;
  endtask

  task automatic check_frame(input int f);
    if (f < 0 || frame_cut[f] || frame_done[f]) return;
    frame_done[f] = 1'b1;
    frames_checked++;
    if (pwm_rises[f] != 1 || pwm_falls[f] != 1)
      fail($sformatf("frame %0d, code %0d: pwm rose %0d and fell %0d times, once each expected",
                     f, frame_code[f], pwm_rises[f], pwm_falls[f]));
    if (set_windows[f] != 1 || reset_windows[f] != 1)
      fail($sformatf("frame %0d, code %0d: %0d set and %0d reset windows, one of each expected",
                     f, frame_code[f], set_windows[f], reset_windows[f]));
    if (window_checks[f] != 8)
      fail($sformatf("frame %0d, code %0d: %0d of the 8 window margins taken",
                     f, frame_code[f], window_checks[f]));
  endtask

  always @(posedge clk)
    if (!held && wake_edge >= 0) begin
      if (wake_edge < 1000) wake_edge++;
      if (wake_edge == SYNC_EDGES + 1) begin
        counting = 1'b1;
        cycle = WAKE_COUNT;
      end
      if (counting) begin
        cycle = (cycle + 1) % FRAME_CYCLES;
        if (cycle == 0) start_frame();
        if (cycle == 2 && in_frame) check_frame(frame_index - 1);
        -> cycle_started;
      end
    end

  // HOLD AND WAKE
  int  set_frame = -1, reset_frame = -1;
  bit  set_next = 1'b0, reset_next = 1'b0;

  always @(pd or rstb)
    if (holding() && !held) begin
      held = 1'b1;
      if (in_frame) begin
        check_frame(frame_index - 1);
        frame_cut[frame_index] = 1'b1;
      end
      if (frame_index + 1 < FRAMES) begin
        set_windows[frame_index + 1] = 0;
        window_checks[frame_index + 1] = 0;
      end
      {counting, in_frame} = 2'b00;
      wake_edge = -1;
      set_frame = -1;
      reset_frame = -1;
      {set_next, reset_next} = 2'b00;
    end else if (!holding() && held) begin
      held = 1'b0;
      wake_edge = 0;
      line_rise = -1.0;
    end

  always @(posedge rstb) reset_done = 1'b1;

  always @(posedge held) begin
    #0.001;
    if (pwm !== 1'b0) fail("pwm is not low 1 ps after pd or rstb");
  end

  always @(model.line_en)
    if (reset_done) begin
      if (!holding() && clk !== 1'b0) fail("line_en moved while clk was high");
      if (model.line_en === 1'b1) line_rise = $realtime;
    end

  always @(posedge model.pfd_en)
    if (reset_done && !holding()) begin
      if (line_rise < 0.0) fail("pfd_en rose before line_en");
      else if ($realtime - line_rise < PFD_DELAY - EDGE_TOLERANCE)
        fail($sformatf("pfd_en rose %.3f ns after line_en, at least %.3f ns expected",
                       $realtime - line_rise, PFD_DELAY));
    end

  real clock_rise = -1.0;

  always @(posedge clk) clock_rise = $realtime;

  always @(frame)
    if (reset_done && !holding() && $realtime != clock_rise)
      fail($sformatf("frame moved %.3f ns after the clock rise", $realtime - clock_rise));

  // OUTPUT SAMPLES
  // Sampled a quarter period after each clock edge, once the flops of that edge have settled.
  task automatic check_known();
    if ($isunknown(model.bias_en)) fail("bias_en is unknown");
    if ($isunknown(model.line_en)) fail("line_en is unknown");
    if ($isunknown(model.pfd_en)) fail("pfd_en is unknown");
    if ($isunknown(model.set_win)) fail("set_win is unknown");
    if ($isunknown(model.rst_win)) fail("rst_win is unknown");
    if ($isunknown(model.slo)) fail("slo is unknown");
    if ($isunknown(model.shi)) fail("shi is unknown");
    if ($isunknown(frame)) fail("frame is unknown");
    if ($isunknown(pwm)) fail("pwm is unknown");
  endtask

  task automatic check_asleep();
    if ({model.bias_en, model.line_en, model.pfd_en} !== 3'b000)
      fail($sformatf("bias_en, line_en, pfd_en are %b%b%b while held, 000 expected",
                     model.bias_en, model.line_en, model.pfd_en));
    if ({model.set_win, model.rst_win} !== 2'b00)
      fail($sformatf("set_win, rst_win are %b%b while held, 00 expected", model.set_win, model.rst_win));
    if (model.slo !== 8'b0000_0001 || model.shi !== 4'b0001)
      fail($sformatf("selects %b %b while held, tap 0 expected", model.shi, model.slo));
    if (frame !== 1'b0) fail("frame is not low while held");
    if (pwm !== 1'b0) fail("pwm is not low while held");
  endtask

  task automatic check_awake(input bit high);
    int  tap;
    bit  line_expected;

    if (model.bias_en !== (wake_edge >= BIAS_EDGE))
      fail($sformatf("bias_en is %b at clock rise %0d of the wake", model.bias_en, wake_edge));
    line_expected = high ? wake_edge > LINE_EDGE : wake_edge >= LINE_EDGE;
    if (model.line_en !== line_expected)
      fail($sformatf("line_en is %b with clk %0d after rise %0d of the wake", model.line_en, high, wake_edge));
    if (model.pfd_en !== (wake_edge >= PFD_EDGE))
      fail($sformatf("pfd_en is %b at clock rise %0d of the wake", model.pfd_en, wake_edge));
    if (frame !== (counting && cycle == FRAME_CYCLES - 1))
      fail($sformatf("frame is %b in cycle %0d", frame, counting ? cycle : -1));

    // t8 of cycle 0 may come after the high sample
    if (in_frame && !(high && cycle == 0)) begin
      tap = frame_code[frame_index] % TAPS;
      if (model.slo !== 8'b1 << (tap % 8) || model.shi !== 4'b1 << (tap / 8))
        fail($sformatf("selects %b %b in cycle %0d, tap %0d expected", model.shi, model.slo, cycle, tap));
    end
  endtask

  always @(clk)
    if (reset_done) begin
      #(PERIOD / 4);
      check_known();
      if (held) check_asleep();
      else if (wake_edge >= 0) check_awake(clk);
    end

  // PWM PULSE
  int  pulse_frame = -1;
  real pulse_rise;

  always @(pwm)
    if (reset_done) begin
      if (pwm === 1'b1) begin
        if (holding() || !in_frame)
          fail("pwm rose outside a frame");
        else begin
          pulse_frame = frame_index;
          pulse_rise = $realtime;
          pwm_rises[frame_index]++;
          if ($realtime - frame_start[frame_index] - model.ref_delay - model.set_offset > EDGE_TOLERANCE
              || $realtime - frame_start[frame_index] - model.ref_delay - model.set_offset < -EDGE_TOLERANCE)
            fail($sformatf("frame %0d: pwm rose %.4f ns after the frame start, %.4f ns expected",
                           frame_index, $realtime - frame_start[frame_index],
                           model.ref_delay + model.set_offset));
        end
      end else if (pwm === 1'b0) begin
        if (pulse_frame >= 0 && !holding() && !frame_cut[pulse_frame])
          check_width(pulse_frame, $realtime - pulse_rise);
        if (pulse_frame >= 0) pwm_falls[pulse_frame]++;
        pulse_frame = -1;
      end else
        fail("pwm went unknown");
    end

  // The width is N periods plus the selected tap's delay past ref, through its mux path, less the
  // set offset. On a locked line with equal taps this is c LSB plus a fixed offset.
  task automatic check_width(input int f, input real width);
    int  coarse, tap;
    real expected;

    coarse = frame_code[f] / TAPS;
    tap = frame_code[f] % TAPS;
    expected = coarse * PERIOD + tap_time(tap, frame_scale[f]) + model.mux_delay[tap]
               + model.reset_offset - model.ref_delay - model.set_offset;
    if (width - expected > WIDTH_TOLERANCE || expected - width > WIDTH_TOLERANCE)
      fail($sformatf("frame %0d, code %0d at line scale %.2f: pwm %.4f ns wide (%.3f LSB), %.4f ns expected",
                     f, frame_code[f], frame_scale[f], width, width / LSB, expected));
  endtask

  // WINDOW MARGINS
  // Each window must hold exactly one rising edge of its own tap (ref for the set window), and
  // that edge and the neighbouring edges of the same tap lie at least a quarter of the line
  // delay from the window's edges. This is T/4 on a locked line and 2.73 ns at 0.28 T.
  real smallest_margin = 1.0e9, smallest_share = 1.0e9, smallest_scale = 0.0;

  task automatic check_margin(input int f, input real margin, input string what);
    real required;

    required = model.line_scale * PERIOD / 4 - EDGE_TOLERANCE;
    if (f >= 0 && f < FRAMES) window_checks[f]++;
    if (margin < smallest_margin) begin
      smallest_margin = margin;
      smallest_scale = model.line_scale;
    end
    if (margin / (model.line_scale * PERIOD) < smallest_share)
      smallest_share = margin / (model.line_scale * PERIOD);
    if (margin < required)
      fail($sformatf("frame %0d, code %0d at line scale %.2f: %s %.3f ns from the window edge, at least %.3f ns expected",
                     f, frame_code[f], model.line_scale, what, margin, required));
  endtask

  real set_open, set_close, set_inside, ref_rise = -1.0e9;
  int  set_edges = 0;

  always @(posedge model.line_ref) begin
    if (set_frame >= 0 && model.set_win === 1'b1) begin
      set_edges++;
      set_inside = $realtime;
      check_margin(set_frame, $realtime - set_open, "the ref edge taken is");
    end
    if (set_next) begin
      set_next = 1'b0;
      check_margin(set_frame, $realtime - set_close, "the ref edge after the set window is");
      set_frame = -1;
    end
    ref_rise = $realtime;
  end

  always @(model.set_win)
    if (reset_done && !holding()) begin
      if (model.set_win === 1'b1) begin
        if (!counting || cycle != FRAME_CYCLES - 1)
          fail($sformatf("set_win rose in cycle %0d", counting ? cycle : -1));
        else begin
          set_frame = frame_index + 1;
          set_open = $realtime;
          set_edges = 0;
          set_next = 1'b0;
          check_margin(set_frame, $realtime - ref_rise, "the ref edge before the set window is");
        end
      end else if (model.set_win === 1'b0 && set_frame >= 0) begin
        if (set_frame != frame_index)
          fail($sformatf("the set window of frame %0d closed in frame %0d", set_frame, frame_index));
        else if (set_edges != 1)
          fail($sformatf("frame %0d: the set window held %0d ref edges, one expected", set_frame, set_edges));
        else begin
          set_windows[set_frame]++;
          if ($realtime - set_inside < 0.0
              || (set_inside - frame_start[set_frame] - model.ref_delay) ** 2 > EDGE_TOLERANCE ** 2)
            fail($sformatf("frame %0d: the set window took a ref edge %.3f ns after the frame start",
                           set_frame, set_inside - frame_start[set_frame]));
          check_margin(set_frame, $realtime - set_inside, "the ref edge taken is");
        end
        set_close = $realtime;
        set_next = 1'b1;
      end
    end

  real reset_open, reset_close, reset_inside;
  real tap_rise [TAPS];
  int  reset_tap = 0, reset_edges = 0, reset_mux_rises = 0;

  initial
    for (int i = 0; i < TAPS; i++) tap_rise[i] = -1.0e9;

  task automatic tap_rose(input int tap);
    if (tap == reset_tap && reset_frame >= 0 && model.rst_win === 1'b1) begin
      reset_edges++;
      reset_inside = $realtime;
      check_margin(reset_frame, $realtime - reset_open, "the tap edge taken is");
    end
    if (tap == reset_tap && reset_next) begin
      reset_next = 1'b0;
      check_margin(reset_frame, $realtime - reset_close, "the tap edge after the reset window is");
      reset_frame = -1;
    end
    tap_rise[tap] = $realtime;
  endtask

  for (genvar i = 0; i < TAPS; i++) begin : tap_edges
    always @(posedge model.tap[i]) tap_rose(i);
  end

  always @(posedge model.mux_out)
    if (reset_frame >= 0 && model.rst_win === 1'b1) reset_mux_rises++;

  always @(model.rst_win)
    if (reset_done && !holding()) begin
      if (model.rst_win === 1'b1) begin
        if (!in_frame)
          fail($sformatf("rst_win rose outside a frame, count %0d", counting ? cycle : -1));
        else begin
          if (reset_next)
            fail($sformatf("frame %0d: rst_win rose again before the edge after its last window", frame_index));
          reset_frame = frame_index;
          reset_tap = frame_code[frame_index] % TAPS;
          reset_open = $realtime;
          reset_edges = 0;
          reset_mux_rises = 0;
          reset_next = 1'b0;
          reset_windows[frame_index]++;
          check_margin(reset_frame, $realtime - tap_rise[reset_tap], "the tap edge before the reset window is");
        end
      end else if (model.rst_win === 1'b0 && reset_frame >= 0) begin
        check_reset_window(reset_frame);
        reset_close = $realtime;
        reset_next = 1'b1;
      end
    end

  task automatic check_reset_window(input int f);
    int  coarse, taken;
    real expected;

    coarse = frame_code[f] / TAPS;
    expected = frame_start[f] + coarse * PERIOD + tap_time(reset_tap, frame_scale[f]);
    if (reset_edges != 1) begin
      fail($sformatf("frame %0d, code %0d: the reset window held %0d edges of tap %0d, one expected",
                     f, frame_code[f], reset_edges, reset_tap));
      return;
    end
    if ((reset_inside - expected) ** 2 > EDGE_TOLERANCE ** 2) begin
      taken = $rtoi((reset_inside - frame_start[f] - tap_time(reset_tap, frame_scale[f])) / PERIOD + 1000.5) - 1000;
      fail($sformatf("frame %0d, code %0d: the reset window took tap %0d of cycle %0d, cycle %0d expected",
                     f, frame_code[f], reset_tap, taken, coarse));
    end
    if (reset_mux_rises != 1)
      fail($sformatf("frame %0d, code %0d: mux_out rose %0d times in the reset window, once expected",
                     f, frame_code[f], reset_mux_rises));
    check_margin(f, $realtime - reset_inside, "the tap edge taken is");
  endtask

  // PLAN
  // One entry a frame, each code applied in the frame before. A sleep entry asserts pd or rstb
  // in the frame of the entry before, and the entry after it is applied during the wake.
  localparam int FRAME = 0, SLEEP = 1;

  int  plan_size = 0, frames_expected = 0;
  int  plan_kind [PLAN];
  int  plan_code [PLAN];
  real plan_scale [PLAN];
  int  plan_cycle [PLAN];     // cycle of the frame before in which the code is applied
  int  plan_decoy [PLAN];     // code applied earlier in that frame and overwritten, or -1
  int  plan_decoy_cycle [PLAN];
  bit  plan_by_reset [PLAN];
  real plan_cut [PLAN];       // ns after the clock rise of plan_cycle
  int  plan_hold [PLAN];      // clock rises held
  real plan_release [PLAN];   // ns after the last of them

  function automatic void add_frame(input int value, input real scale, input int apply, input int decoy,
                                    input int decoy_cycle);
    plan_kind[plan_size] = FRAME;
    plan_code[plan_size] = value;
    plan_scale[plan_size] = scale;
    plan_cycle[plan_size] = apply;
    plan_decoy[plan_size] = decoy;
    plan_decoy_cycle[plan_size] = decoy_cycle;
    plan_size++;
    frames_expected++;
  endfunction

  function automatic void add_sleep(input bit by_reset, input int cut_cycle, input real cut, input int hold,
                                    input real release_delay);
    plan_kind[plan_size] = SLEEP;
    plan_by_reset[plan_size] = by_reset;
    plan_cycle[plan_size] = cut_cycle;
    plan_cut[plan_size] = cut;
    plan_hold[plan_size] = hold;
    plan_release[plan_size] = release_delay;
    plan_size++;
    frames_expected--;
  endfunction

  // The line is swept from its start-up delay to lock. A new scale is applied in cycle 100 of a
  // frame whose windows have closed by then, so every window of a frame sees one scale.
  function automatic void build_plan();
    real scales [5];
    int  n;

    scales = '{0.28, 0.45, 0.61, 0.8, 1.0};
    for (int s = 0; s < 5; s++) begin
      add_frame(32, scales[s], 100, -1, 0);
      add_frame(63, scales[s], (7 + 53 * plan_size) % FRAME_CYCLES, -1, 0);
      add_frame(4032, scales[s], (7 + 53 * plan_size) % FRAME_CYCLES, -1, 0);
      add_frame(4063, scales[s], (7 + 53 * plan_size) % FRAME_CYCLES, -1, 0);
      for (int k = 0; k < TAPS; k++) begin
        n = 2 + (47 * k + 13 * s) % 123;
        add_frame(TAPS * n + k, scales[s], (7 + 53 * plan_size) % FRAME_CYCLES, -1, 0);
      end
      add_frame(2064, scales[s], (7 + 53 * plan_size) % FRAME_CYCLES, -1, 0);
    end

    // saturation at both ends
    add_frame(0, 1.0, 127, -1, 0);
    add_frame(31, 1.0, 0, -1, 0);
    add_frame(4064, 1.0, 64, -1, 0);
    add_frame(4095, 1.0, 126, -1, 0);

    // codes changed twice in a frame
    add_frame(3039, 1.0, 1, -1, 0);
    add_frame(2590, 1.0, 110, 1056, 10);
    add_frame(37, 1.0, 127, 4095, 1);
    add_frame(1056, 1.0, 50, 0, 0);

    // pd with pwm high and clk high, released with clk low
    add_frame(3039, 1.0, 64, -1, 0);
    add_sleep(1'b0, 50, 5.0, 20, 25.0);
    add_frame(2064, 1.0, 0, -1, 0);
    add_frame(1056, 1.0, 30, -1, 0);

    // pd inside an open reset window, released with clk high
    add_frame(2064, 1.0, 90, -1, 0);
    add_sleep(1'b0, 64, 15.0, 12, 5.0);
    add_frame(3039, 1.0, 0, -1, 0);
    add_frame(4063, 1.0, 70, -1, 0);

    // pd inside an open set window, so the next frame must never rise
    add_frame(1103, 1.0, 20, -1, 0);
    add_sleep(1'b0, 127, 35.0, 3, 30.0);
    add_frame(2064, 1.0, 0, -1, 0);

    // rstb with pwm high
    add_frame(3039, 1.0, 40, -1, 0);
    add_sleep(1'b1, 90, 12.0, 5, 28.0);
    add_frame(1056, 1.0, 0, -1, 0);
    add_frame(2064, 1.0, 99, -1, 0);
  endfunction

  // STIMULUS
  task automatic wait_fall(input int target);
    do @(negedge clk); while (!(counting && cycle == target));
  endtask

  // The stimulus waits on the bench counter, never on the clock edge that updates it.
  task automatic wait_rise(input int target);
    do @(cycle_started); while (cycle != target);
  endtask

  task automatic apply(input int i);
    if (plan_decoy[i] >= 0) begin
      wait_fall(plan_decoy_cycle[i]);
      code = plan_decoy[i];
    end
    wait_fall(plan_cycle[i]);
    code = plan_code[i];
    if (plan_scale[i] != model.line_scale) begin
      if (plan_code[i - 1] / TAPS > 98 || plan_cycle[i] != 100)
        $fatal(1, "tapline_logic_bench: plan entry %0d changes the line scale unsafely", i);
      model.line_scale = plan_scale[i];
    end
  endtask

  task automatic sleep(input int i);
    wait_rise(plan_cycle[i]);
    #(plan_cut[i]);
    if (plan_by_reset[i]) rstb = 1'b0;
    else                  pd = 1'b1;
    repeat (plan_hold[i]) @(posedge clk);
    #(plan_release[i]);
    if (plan_by_reset[i]) rstb = 1'b1;
    else                  pd = 1'b0;
  endtask

  initial begin : stimulus
    build_plan();
    #1;
    model.line_scale = plan_scale[0];
    code = plan_code[0];
    {pd, rstb} = 2'b11;
    #1 rstb = 1'b0;
    #10 rstb = 1'b1;
    repeat (3) @(posedge clk);
    #25 pd = 1'b0;
    @(frame_started);

    for (int i = 1; i < plan_size; i++)
      if (plan_kind[i] == SLEEP) begin
        sleep(i);
        i++;
        code = plan_code[i];
        @(frame_started);
      end else begin
        apply(i);
        @(frame_started);
      end

    @(frame_started);
    wait_rise(3);
    if (frames_checked != frames_expected)
      fail($sformatf("%0d frames checked, %0d planned", frames_checked, frames_expected));
    finish_run();
  end

  initial begin : watchdog
    #(FRAMES * FRAME_CYCLES * PERIOD);
    fail("the plan did not finish in time");
    finish_run();
  end

  task automatic finish_run();
    $display("checked %0d frames, smallest window margin %.3f ns at line scale %.2f, %.3f of the line delay",
             frames_checked, smallest_margin, smallest_scale, smallest_share);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
