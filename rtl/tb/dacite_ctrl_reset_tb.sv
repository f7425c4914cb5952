// ----------------------------------------------------------------------
// dacite_ctrl_reset_tb.sv   unknown controller outputs after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module dacite_ctrl_reset_tb;

  // Every input starts unknown, the clock included. Only pd, start, pf and
  // stretch are given levels before reset is released, because the
  // controller reads d_set and cmp only inside a conversion.
  logic        clk;
  logic        rst_n;
  logic        pd;
  logic        start;
  logic [14:0] d_set;
  logic        pf;
  logic [1:0]  stretch;
  logic        cmp;
  logic        pd_n, s1, s2, s3, s4, step, strb, rev, amp;
  logic [14:0] n_fwd, n_rev;
  logic        ready, busy, done, err;

  dacite_ctrl dut (.*);

  localparam int BITS = 43;

  // ----------------------------------------------------------------------
  // Output bits
  // ----------------------------------------------------------------------

  function automatic logic [BITS-1:0] levels();
    return {pd_n, s1, s2, s3, s4, step, strb, rev, amp, n_fwd, n_rev, ready, busy, done, err};
  endfunction

  // name of bit i of levels(), counted from the left
  function automatic string bit_name(input int i);
    case (i)
      0:       return "pd_n";
      1:       return "s1";
      2:       return "s2";
      3:       return "s3";
      4:       return "s4";
      5:       return "step";
      6:       return "strb";
      7:       return "rev";
      8:       return "amp";
      39:      return "ready";
      40:      return "busy";
      41:      return "done";
      42:      return "err";
    endcase
    if (i < 24) return $sformatf("n_fwd[%0d]", 23 - i);
    return $sformatf("n_rev[%0d]", 38 - i);
  endfunction

  logic [BITS-1:0] seen = '0;
  int              unknown;

  task automatic check(input string label);
    logic [BITS-1:0] now;
    int count;
    now   = levels();
    count = 0;
    for (int i = 0; i < BITS; i++) begin
      if (now[BITS-1-i] === 1'bx || now[BITS-1-i] === 1'bz) begin
        $display("unknown %s: %s", label, bit_name(i));
        seen[BITS-1-i] = 1'b1;
        count++;
      end
    end
    $display("check %s: %0d unknown", label, count);
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  logic running = 1'b0;
  always #62.5 if (running) clk = !clk;

  initial begin
    // clock stopped at x: the reset alone must set every output
    #100 rst_n = 1'b0;
    #100 check("clock stopped, reset asserted");
    #100 rst_n = 1'b1;
    #500 check("clock stopped, reset released");

    // clock running, inputs unknown under reset
    rst_n = 1'b0;
    #100 clk = 1'b0;
    running = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("clock running, reset asserted");

    // released into power-down, then woken to idle
    pd      = 1'b1;
    start   = 1'b0;
    pf      = 1'b1;
    stretch = 2'd3;
    @(negedge clk) rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("clock running, powered down");
    pd = 1'b0;
    repeat (40) @(posedge clk);
    #1 check("clock running, idle");

    // clock stopped again, high
    @(posedge clk) running = 1'b0;
    #2000 check("clock stopped, idle");

    unknown = 0;
    for (int i = 0; i < BITS; i++) unknown += seen[i];
    $display("x_after_reset = %0d", unknown);
    $finish;
  end

endmodule
