// Small testbenches that end in the ways the logic command must tell apart.
`timescale 1ns/1ps

// Two described failures and their count
module logic_counts;
  initial begin
    $display("FAIL 1.000 ns: first");
    $display("FAIL 2.000 ns: second");
    $display("failures = 2");
    $finish;
  end
endmodule

// A run stopped by a fatal check
module logic_fatal;
  initial $fatal(1, "logic_fatal: stopped");
endmodule

// A run that ends without its count
module logic_silent;
  initial begin
    $display("checked 0 frames");
    $finish;
  end
endmodule

// A run that never ends
module logic_endless;
  initial forever #1;
endmodule
