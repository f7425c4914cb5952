// ----------------------------------------------------------------------
// dacite_cosim_pf.v   controller in the picofarad mode, M = 8
// ----------------------------------------------------------------------
// The same vectors as dacite_cosim.v, with pf tied high, stretch at 3 and
// amp added after rev. amp takes one bit of each count, so the counts
// leave here saturated to 9 bits (N below 511).

`timescale 1ns/1ps

module dacite_cosim_pf (
    input  wire [19:0] din,
    output wire [30:0] dout
);

  // din:  clk rst_n pd start cmp d_set[14:0], from bit 19 down
  // dout: pd_n s1 s2 s3 s4 step strb rev amp ready busy done err
  //       n_fwd[8:0] n_rev[8:0], from bit 30 down

  wire [14:0] n_fwd;
  wire [14:0] n_rev;

  dacite_ctrl u_ctrl (
    .clk     (din[19]),
    .rst_n   (din[18]),
    .pd      (din[17]),
    .start   (din[16]),
    .cmp     (din[15]),
    .d_set   (din[14:0]),
    .pf      (1'b1),
    .stretch (2'd3),
    .pd_n    (dout[30]),
    .s1      (dout[29]),
    .s2      (dout[28]),
    .s3      (dout[27]),
    .s4      (dout[26]),
    .step    (dout[25]),
    .strb    (dout[24]),
    .rev     (dout[23]),
    .amp     (dout[22]),
    .ready   (dout[21]),
    .busy    (dout[20]),
    .done    (dout[19]),
    .err     (dout[18]),
    .n_fwd   (n_fwd),
    .n_rev   (n_rev)
  );

  assign dout[17:9] = (n_fwd > 15'd511) ? 9'd511 : n_fwd[8:0];
  assign dout[8:0]  = (n_rev > 15'd511) ? 9'd511 : n_rev[8:0];

endmodule
