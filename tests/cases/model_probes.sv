// Probes of tapline_model, each a second top module beside tapline_model_frames.
`timescale 1ns/1fs

// Line at half its locked delay past node 0
module line_scale_half;
  initial tapline_model_frames.model.line_scale = 0.5;
endmodule

// Two tap selects at once from the middle of the second frame
module select_fault;
  initial begin
    #7000;
    force tapline_model_frames.model.slo = 8'b0000_0011;
  end
endmodule

// Power-down during the second frame, so the later frames never come
module early_sleep;
  initial begin
    #7000;
    tapline_model_frames.pd = 1'b1;
  end
endmodule
