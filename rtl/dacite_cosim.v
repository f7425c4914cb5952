// ----------------------------------------------------------------------
// dacite_cosim.v   controller behind one input and one output vector
// ----------------------------------------------------------------------
// vlnggen reorders separate ports, so every input shares one vector and
// every output another. ngspice's Verilator shim forms each bit with a
// 32-bit shift, so no vector may be wider than 32 bits: the counts leave
// here saturated to 10 bits, which covers every bench (N below 1023).

`timescale 1ns/1ps

module dacite_cosim (
    input  wire [19:0] din,
    output wire [31:0] dout
);

  // din:  clk rst_n pd start cmp d_set[14:0], from bit 19 down
  // dout: pd_n s1 s2 s3 s4 step strb rev ready busy done err
  //       n_fwd[9:0] n_rev[9:0], from bit 31 down

  wire [14:0] n_fwd;
  wire [14:0] n_rev;

  dacite_ctrl u_ctrl (
    .clk     (din[19]),
    .rst_n   (din[18]),
    .pd      (din[17]),
    .start   (din[16]),
    .cmp     (din[15]),
    .d_set   (din[14:0]),
    .pf      (1'b0),
    .stretch (2'd0),
    .pd_n    (dout[31]),
    .s1      (dout[30]),
    .s2      (dout[29]),
    .s3      (dout[28]),
    .s4      (dout[27]),
    .step    (dout[26]),
    .strb    (dout[25]),
    .rev     (dout[24]),
    .amp     (),
    .ready   (dout[23]),
    .busy    (dout[22]),
    .done    (dout[21]),
    .err     (dout[20]),
    .n_fwd   (n_fwd),
    .n_rev   (n_rev)
  );

  assign dout[19:10] = (n_fwd > 15'd1023) ? 10'd1023 : n_fwd[9:0];
  assign dout[9:0]   = (n_rev > 15'd1023) ? 10'd1023 : n_rev[9:0];

endmodule
