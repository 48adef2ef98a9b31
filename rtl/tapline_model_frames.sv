// Frame testbench of tapline_model, one code a frame and every pwm edge to a file.
`timescale 1ns/1fs

module tapline_model_frames;

  localparam real PERIOD = 39.0625;
  localparam int  FRAME_CYCLES = 128;
  localparam int  START_CYCLES = 11;  // clock edges before the first frame

  logic        clk = 1'b0, rstb = 1'b1, pd = 1'b0;
  logic [11:0] code;
  logic        frame, pwm;

  tapline_model model (
    .clk(clk), .rstb(rstb), .pd(pd), .code(code), .frame(frame), .pwm(pwm)
  );

  // PWM EDGES
  // pwm is written from the release of rstb, by when hold has cleared it.
  int    edges;
  string edges_path;

  initial begin
    if (!$value$plusargs("edges=%s", edges_path))
      $fatal(1, "tapline_model_frames: no +edges=FILE");
    edges = $fopen(edges_path, "w");
    if (edges == 0)
      $fatal(1, "tapline_model_frames: cannot write %s", edges_path);
    @(posedge rstb);
    if (pwm !== 1'b0) write_edge();
    forever @(pwm) write_edge();
  end

  task write_edge();
    case (pwm)
      1'b1:    $fdisplay(edges, "rise %.6f", $realtime);
      1'b0:    $fdisplay(edges, "fall %.6f", $realtime);
      default: $fdisplay(edges, "unknown %.6f", $realtime);
    endcase
  endtask

  // STIMULUS
  initial begin
    #2  rstb = 1'b0;
    #10 rstb = 1'b1;
  end

  initial begin
    #(PERIOD) clk = 1'b1;
    forever #(PERIOD / 2) clk = !clk;
  end

  // CODES
  // The code register has loaded at the fall of frame, so the next code is applied then.
  int codes [$];
  int frames_started = 0;

  always begin
    @(posedge frame);
    @(negedge frame);
    frames_started++;
    if (frames_started < codes.size())
      code = codes[frames_started];
  end

  // RUN
  // The run ends when the frame after the last code starts, or after two spare frames.
  initial begin : run
    string path, line, rest;
    int fd, fields, value, cycles;

    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "tapline_model_frames: no +codes=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "tapline_model_frames: cannot open %s", path);
    while ($fgets(line, fd)) begin
      rest = "";
      fields = $sscanf(line, "%d %s", value, rest);
      if (fields != 1 || value < 0 || value > 4095)
        $fatal(1, "tapline_model_frames: %s line %0d is no 12-bit code", path, codes.size() + 1);
      codes.push_back(value);
    end
    $fclose(fd);
    if (codes.size() == 0)
      $fatal(1, "tapline_model_frames: %s holds no code", path);
    code = codes[0];

    cycles = START_CYCLES + FRAME_CYCLES * (codes.size() + 2);
    for (int cycle = 0; cycle < cycles && frames_started <= codes.size(); cycle++)
      @(posedge clk);
    if (frames_started <= codes.size())
      $display("tapline_model_frames: %0d frames started in %0d cycles", frames_started, cycles);
    $fclose(edges);
    $finish;
  end

endmodule
