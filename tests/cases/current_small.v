(* top =  1  *)
module small(clk, rstb, data, q, ready, low);
  input clk;
  wire clk;
  input rstb;
  wire rstb;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] q;
  wire [1:0] q;
  output ready;
  wire ready;
  output low;
  wire low;
  wire _0_;
  wire _1_;
  (* src = "small.sv:3.1" *)
  wire \state[0] ;
  wire [1:0] spare;  // bit 0 is unused
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(data[1]),
    .B(\state[0] ),
    .Y(_0_)
  );
  /* the tie cell's LO output is left open */
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(_1_)
  );
  (* src = "small.sv:7.3" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(_1_)
  );
  sky130_fd_sc_hd__ha_1 _4_ (
    .A(data[0]),
    .B(rstb),
    .COUT(),
    .SUM(spare[1])
  );
  assign q = { spare[1], \state[0]  };
  assign ready = _1_;
  assign low = 1'b0;
endmodule
