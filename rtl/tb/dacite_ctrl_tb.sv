// ----------------------------------------------------------------------
// dacite_ctrl_tb.sv   self-checking testbench of the controller
// ----------------------------------------------------------------------
// A charge-level integrator stands in for the macro: VL moves by
// C*V_P/C_INT on each integrated edge, S3 and S4 together short it to
// V_R, and the comparator samples VL on STRB's rising edge.

`timescale 1ns/1ps

module dacite_ctrl_tb;

  // ----------------------------------------------------------------------
  // Macro stand-in
  // ----------------------------------------------------------------------

  localparam real C_O   = 200.0;   // fF
  localparam real C_INT = 2000.0;  // fF
  localparam real V_P   = 0.2;     // V
  localparam real V_CM  = 0.6;
  localparam real V_TF  = 0.59;
  localparam real V_TR  = 0.61;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        start = 1'b0;
  logic [14:0] d_set = 15'd2;
  logic        pf = 1'b0;
  logic [1:0]  stretch = 2'd3;
  logic        cmp = 1'b0;
  logic        pd_n, s1, s2, s3, s4, step, strb, rev, amp;
  logic [14:0] n_fwd, n_rev;
  logic        ready, busy, done, err;

  dacite_ctrl dut (.*);

  always #62.5 clk = !clk;

  real c_x = 20.0;       // fF
  real v_r = V_CM;       // OTA virtual ground after reset
  real vl  = V_CM;
  int  failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s", $time, what);
  endtask

  // reset, integration and comparison
  always @(posedge step or negedge step) begin
    real sign;
    sign = step ? -1.0 : 1.0;
    if (s4 && !s3) begin
      if (s1) vl = vl + sign * c_x * V_P / C_INT;
      if (s2) vl = vl + sign * C_O * V_P / C_INT;
    end
  end

  always @(posedge clk or negedge clk) if (s3 && s4) vl = v_r;

  always @(posedge strb) cmp <= (vl > (rev ? V_TR : V_TF));

  // ----------------------------------------------------------------------
  // Timing checks
  // ----------------------------------------------------------------------

  realtime s3_closed_at = 0;
  always @(posedge s3) s3_closed_at = $realtime;

  // selection moves only after S3 has held NF for 50 ns
  always @(s1 or s2) begin
    if (pd_n && rst_n && (!s3 || $realtime - s3_closed_at < 50.0))
      fail($sformatf("s1/s2 changed %0.1f ns after S3 closed (s3=%b)",
                     $realtime - s3_closed_at, s3));
  end

  // S3 and S4 together only in the integrator reset
  always @(posedge clk or negedge clk) begin
    #1;
    if (s3 && s4 && !(dut.state inside {dut.WAKE, dut.IDLE, dut.ZERO}))
      fail("s3 and s4 closed together outside the integrator reset");
    if ((s1 || s2 || step || strb) && s3 && s4)
      fail("coupling activity with the integrator shorted");
  end

  // the femtofarad mode ignores stretch and keeps AMP low
  always @(posedge amp) fail("amp rose with pf low");

  // one strobe a cycle, while S4 is closed
  int strobes = 0;
  always @(posedge strb) begin
    strobes++;
    if (!s4 || s3) fail("strobe with S4 open");
  end

  // counted at each cycle start, for the cycle that just ended
  logic was_active = 1'b0;
  always @(posedge clk) begin
    #1;
    if (dut.phase == 2'd0) begin
      if (was_active && strobes != 1)
        fail($sformatf("%0d strobes in a cycle", strobes));
      strobes = 0;
      was_active = (dut.kind != dut.NONE);
    end
  end

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  task automatic power_up();
    pd = 1'b1;
    repeat (4) @(posedge clk);
    pd = 1'b0;
    wait (ready);
  endtask

  task automatic convert(input real cx, input real vr, input int d,
                         output int nf, output int nr, output logic e);
    c_x   = cx;
    v_r   = vr;
    d_set = 15'(d);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk);
    wait (!busy);
    @(negedge clk);
    nf = n_fwd;
    nr = n_rev;
    e  = err;
  endtask

  task automatic check_counts(input real cx, input real vr, input int d);
    int nf, nr;
    logic e;
    real ideal;
    convert(cx, vr, d, nf, nr, e);
    ideal = d * C_O / cx;
    $display("case c_x=%0.2f fF v_r-V_CM=%0.1f mV d=%0d: n_fwd=%0d n_rev=%0d ideal=%0.2f err=%b",
             cx, (vr - V_CM) * 1e3, d, nf, nr, ideal, e);
    if (e || !done) fail("conversion ended without done");
    if (nf - ideal > 1.0 || ideal - nf > 1.0) fail("forward count more than one count off");
    if (nr - ideal > 1.0 || ideal - nr > 1.0) fail("reverse count more than one count off");
  endtask

  int nf, nr;
  logic e;
  realtime t_pd;

  initial begin
    #200 rst_n = 1'b1;

    // wake: ready 24 periods after pd falls, integrator shorted meanwhile
    repeat (2) @(posedge clk);
    pd = 1'b0;
    t_pd = $realtime;
    @(posedge clk) #1;
    if (!(s3 && s4 && pd_n)) fail("integrator not shorted at wake");
    wait (ready);
    if ($realtime - t_pd < 2900.0 || $realtime - t_pd > 3100.0)
      fail($sformatf("ready %0.1f ns after pd fell", $realtime - t_pd));

    // VL after reset on either side of the forward and reverse trip points
    check_counts(20.0, V_CM,          2);
    check_counts(20.0, V_TF - 0.004,  2);
    check_counts(20.0, V_TF + 0.004,  2);
    check_counts(20.0, V_TR - 0.004,  2);
    check_counts(20.0, V_TR + 0.004,  2);
    check_counts(20.0, V_TF - 0.025,  2);
    check_counts(20.0, V_TR + 0.025,  2);
    check_counts(10.0, V_CM,          2);
    check_counts(2.0,  V_CM,          2);
    check_counts(17.3, V_CM + 0.0013, 7);

    // d_set = 0 raises err
    convert(20.0, V_CM, 0, nf, nr, e);
    if (!e) fail("d_set = 0 did not raise err");
    if (done) fail("done rose with d_set = 0");

    // no C_X charge: the search never ends
    convert(0.0, V_CM, 2, nf, nr, e);
    if (!e) fail("a search past 256 cycles did not raise err");

    // N past 32767
    convert(0.25, V_CM, 50, nf, nr, e);
    if (!e) fail("N past 32767 did not raise err");

    // power-down opens every switch
    pd = 1'b1;
    @(posedge clk) #1;
    if (pd_n || s1 || s2 || s3 || s4 || step || strb)
      fail("outputs active in power-down");

    $display("controller test: %0d failed", failures);
    if (failures != 0) $fatal(1, "controller test failed");
    $finish;
  end

  initial begin
    #200ms;
    $fatal(1, "controller test did not finish");
  end

endmodule
