// ----------------------------------------------------------------------
// dacite_ctrl.sv   conversion controller of dacite-ratio
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module dacite_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [14:0] d_set,
    input  logic        pf,
    input  logic [1:0]  stretch,
    input  logic        cmp,
    output logic        pd_n,
    output logic        s1,
    output logic        s2,
    output logic        s3,
    output logic        s4,
    output logic        step,
    output logic        strb,
    output logic        rev,
    output logic        amp,
    output logic [14:0] n_fwd,
    output logic [14:0] n_rev,
    output logic        ready,
    output logic        busy,
    output logic        done,
    output logic        err
);

  localparam logic [4:0]  WAKE_LAST   = 5'd23;   // ready 24 periods after pd falls
  localparam logic [1:0]  ZERO_LAST   = 2'd1;    // two shorted cycles before a mode
  localparam logic [8:0]  SEARCH_LAST = 9'd255;  // 256 search cycles at most
  localparam logic [14:0] N_MAX       = 15'h7fff;

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------

  typedef enum logic [2:0] {
    OFF,      // powered down
    WAKE,     // bias settling, integrator shorted
    IDLE,     // integrator shorted, waiting for start
    ZERO,     // integrator reset before a mode
    SEARCH,   // uncounted cycles up to the trip point
    COUNT     // counted cycles of one mode
  } state_t;

  typedef enum logic [1:0] {
    NONE,     // integrator shorted, no coupling
    PROBE,    // strobe only, both plates held at V_LO
    COUPLE_X, // C_X coupling
    COUPLE_O  // C_O coupling
  } cycle_t;

  state_t      state, state_d;
  cycle_t      kind, kind_d;
  logic [1:0]  phase, phase_d;         // period of the cycle, P1 to P4
  logic [2:0]  tick, tick_d;           // clock period inside a stretched period
  logic [2:0]  tick_last;              // M - 1
  logic        pf_q;                   // picofarad mode of the conversion
  logic        tail, tail_d;           // next cycle's selection already made
  logic        call_q;                 // decision that made it
  logic [4:0]  timer, timer_d;
  logic [8:0]  searched, searched_d;   // search cycles run
  logic        found_x, found_x_d;     // a C_X coupling was made in this search
  logic [14:0] d_count, d_count_d;
  logic [14:0] n_count, n_count_d;
  logic        rev_d;
  logic [14:0] n_fwd_d, n_rev_d;
  logic        ready_d, busy_d, done_d, err_d;
  logic        abort;

  // The strobe of a cycle comes at least 125 ns before the cycle's last
  // rising edge, where cmp is read, so every decision below is fresh. In
  // the picofarad mode cmp is read earlier, where the selection moves, and
  // the cycle's end acts on that same decision.
  wire       call_x     = tail ? call_q : (cmp ^ rev);
  wire       period_end = (tick == tick_last);
  wire       cycle_end  = (phase == 2'd3) && period_end;
  wire [2:0] tick_mid   = {1'b0, tick_last[2:1]} + 3'd1;

  // ----------------------------------------------------------------------
  // Next coupling
  // ----------------------------------------------------------------------

  // kind of the next cycle, from this cycle's decision
  function automatic cycle_t upcoming(input state_t st, input logic call, input logic found,
                                      input logic search_full, input logic d_full,
                                      input logic n_full);
    if (st == SEARCH) begin
      if (found && !call) return COUPLE_O;
      if (search_full)    return NONE;
      if (call)           return COUPLE_X;
      return COUPLE_O;
    end
    if (st == COUNT) begin
      if (!call && d_full) return NONE;
      if (!call)           return COUPLE_O;
      if (n_full)          return NONE;
      return COUPLE_X;
    end
    return NONE;
  endfunction

  // a probe runs the rising-edge pattern
  function automatic logic rising_edge(input cycle_t kd, input logic rv);
    if (kd == COUPLE_X) return !rv;
    if (kd == COUPLE_O) return rv;
    return 1'b1;
  endfunction

  wire cycle_t next_kind = upcoming(state, call_x, found_x, searched == SEARCH_LAST,
                                    d_count == d_set, n_count == N_MAX);

  // In the picofarad mode the selection moves one clock period after the
  // later of S3 closing and VP falling, which leaves the rest of the reset
  // for the buffer's offset step on the new plate to settle. With M = 1 it
  // stays at the start of P1, because after a falling coupling that point
  // would be S3's next opening.
  wire select_now = pf_q && !tail && !cycle_end && (kind != NONE) && (tick == tick_mid)
                    && (phase == (rising_edge(kind, rev) ? 2'd2 : 2'd3));

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  always_comb begin
    state_d    = state;
    kind_d     = kind;
    phase_d    = period_end ? phase + 2'd1 : phase;
    tick_d     = period_end ? 3'd0 : tick + 3'd1;
    tail_d     = tail;
    timer_d    = timer;
    searched_d = searched;
    found_x_d  = found_x;
    d_count_d  = d_count;
    n_count_d  = n_count;
    rev_d      = rev;
    n_fwd_d    = n_fwd;
    n_rev_d    = n_rev;
    ready_d    = ready;
    busy_d     = busy;
    done_d     = done;
    err_d      = err;
    abort      = 1'b0;

    if (pd) begin
      state_d = OFF;
      kind_d  = NONE;
      phase_d = 2'd0;
      tick_d  = '0;
      tail_d  = 1'b0;
      ready_d = 1'b0;
      busy_d  = 1'b0;
      rev_d   = 1'b0;
    end else begin
      case (state)
        OFF: begin
          state_d = WAKE;
          phase_d = 2'd0;
          tick_d  = '0;
          timer_d = '0;
        end

        WAKE: begin
          timer_d = timer + 5'd1;
          if (timer == WAKE_LAST) begin
            state_d = IDLE;
            ready_d = 1'b1;
          end
        end

        IDLE: begin
          phase_d = 2'd0;
          tick_d  = '0;
          if (start) begin
            done_d  = 1'b0;
            n_fwd_d = '0;
            n_rev_d = '0;
            if (d_set == '0) begin
              err_d = 1'b1;
            end else begin
              err_d   = 1'b0;
              busy_d  = 1'b1;
              state_d = ZERO;
              timer_d = '0;
            end
          end
        end

        ZERO: begin
          if (cycle_end) begin
            timer_d = timer + 5'd1;
            if (timer[1:0] == ZERO_LAST) begin
              state_d    = SEARCH;
              kind_d     = PROBE;
              searched_d = '0;
              found_x_d  = 1'b0;
            end
          end
        end

        // The search opens with a probe, so that it never acts on the
        // previous mode's last decision, and ends at the first call for C_O
        // after a C_X coupling: VL then lies within one C_X packet of the
        // trip point.
        SEARCH: begin
          if (cycle_end) begin
            searched_d = searched + 9'd1;
            kind_d     = next_kind;
            if (found_x && !call_x) begin
              state_d   = COUNT;
              d_count_d = 15'd1;
              n_count_d = '0;
            end else if (searched == SEARCH_LAST) begin
              abort = 1'b1;
            end else if (call_x) begin
              found_x_d = 1'b1;
            end
          end
        end

        COUNT: begin
          if (cycle_end) begin
            kind_d = next_kind;
            if (!call_x && d_count == d_set) begin
              state_d = ZERO;
              timer_d = '0;
              if (!rev) begin
                n_fwd_d = n_count;
                rev_d   = 1'b1;
              end else begin
                n_rev_d = n_count;
                rev_d   = 1'b0;
                state_d = IDLE;
                busy_d  = 1'b0;
                done_d  = 1'b1;
              end
            end else if (!call_x) begin
              d_count_d = d_count + 15'd1;
            end else if (n_count == N_MAX) begin
              abort = 1'b1;
            end else begin
              n_count_d = n_count + 15'd1;
            end
          end
        end

        default: state_d = OFF;
      endcase

      if (select_now) tail_d = 1'b1;
      if (cycle_end)  tail_d = 1'b0;

      // search overflow or N overflow ends the conversion with err
      if (abort) begin
        state_d = IDLE;
        kind_d  = NONE;
        busy_d  = 1'b0;
        err_d   = 1'b1;
        rev_d   = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= OFF;
      kind     <= NONE;
      phase    <= 2'd0;
      tick     <= '0;
      tail     <= 1'b0;
      call_q   <= 1'b0;
      timer    <= '0;
      searched <= '0;
      found_x  <= 1'b0;
      d_count  <= '0;
      n_count  <= '0;
      rev      <= 1'b0;
      n_fwd    <= '0;
      n_rev    <= '0;
      ready    <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      err      <= 1'b0;
    end else begin
      state    <= state_d;
      kind     <= kind_d;
      phase    <= phase_d;
      tick     <= tick_d;
      tail     <= tail_d;
      timer    <= timer_d;
      searched <= searched_d;
      found_x  <= found_x_d;
      d_count  <= d_count_d;
      n_count  <= n_count_d;
      rev      <= rev_d;
      n_fwd    <= n_fwd_d;
      n_rev    <= n_rev_d;
      ready    <= ready_d;
      busy     <= busy_d;
      done     <= done_d;
      err      <= err_d;
      if (select_now) call_q <= call_x;
    end
  end

  // mode, sampled only while idle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pf_q      <= 1'b0;
      tick_last <= '0;
    end else if (state == IDLE) begin
      pf_q <= pf;
      if (!pf) tick_last <= 3'd0;
      else case (stretch)
        2'd0: tick_last <= 3'd0;
        2'd1: tick_last <= 3'd1;
        2'd2: tick_last <= 3'd3;
        default: tick_last <= 3'd7;
      endcase
    end
  end

  // ----------------------------------------------------------------------
  // Switch pattern
  // ----------------------------------------------------------------------
  // slot counts half periods of the cycle from the start of P1. A
  // rising-edge cycle integrates VP's rise at slot 2, a falling-edge cycle
  // its fall at slot 5; VP's other edge lands while S3 holds NF. A probe
  // runs the rising-edge pattern with both plates held at V_LO. sel is the
  // selection, which runs ahead of kd in the picofarad mode.

  typedef struct packed {
    logic s1;
    logic s2;
    logic s3;
    logic s4;
    logic step;
    logic strb;
    logic amp;
  } drive_t;

  function automatic drive_t pattern(input state_t st, input cycle_t kd, input cycle_t sel,
                                     input logic rv, input logic pf_mode,
                                     input logic [2:0] slot);
    drive_t d;
    d = '0;
    if (st == OFF) return d;

    if (kd == NONE) begin
      d.s3 = 1'b1;
      d.s4 = 1'b1;
      return d;
    end

    d.s1   = (sel == COUPLE_X);
    d.s2   = (sel == COUPLE_O);
    d.amp  = pf_mode && (sel == COUPLE_X);
    d.step = (slot >= 3'd2) && (slot <= 3'd4);
    if (rising_edge(kd, rv)) begin
      d.s4   = (slot >= 3'd1) && (slot <= 3'd3);
      d.strb = (slot == 3'd3);
    end else begin
      d.s4   = (slot >= 3'd4) && (slot <= 3'd6);
      d.strb = (slot == 3'd6);
    end
    d.s3 = !d.s4;
    return d;
  endfunction

  // A stretched period of M clock periods holds its first half slot for
  // the first M half periods, so with M of 2 or more every event falls on
  // a rising edge.
  function automatic logic late_half(input logic [2:0] at_tick, input logic falling,
                                     input logic [2:0] last);
    return {at_tick, falling} > {1'b0, last};
  endfunction

  // ----------------------------------------------------------------------
  // Outputs on both clock edges
  // ----------------------------------------------------------------------
  // Each output is the exclusive-or of a rising-edge and a falling-edge
  // register, so it can move at either edge and only one input of the
  // gate changes at a time. The rising edge takes the pattern of the state
  // being registered at that edge.

  drive_t rise_q, fall_q, drive;
  logic   power_q;

  cycle_t sel, sel_d;

  always_comb begin
    sel   = kind;
    sel_d = kind_d;
    if (tail)   sel   = next_kind;
    if (tail_d) sel_d = next_kind;
  end

  wire drive_t rise_want = pattern(state_d, kind_d, sel_d, rev_d, pf_q,
                                   {phase_d, late_half(tick_d, 1'b0, tick_last)});
  wire drive_t fall_want = pattern(state, kind, sel, rev, pf_q,
                                   {phase, late_half(tick, 1'b1, tick_last)});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_q  <= '0;
      power_q <= 1'b0;
    end else begin
      rise_q  <= rise_want ^ fall_q;
      power_q <= (state_d != OFF);
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_q <= '0;
    else        fall_q <= fall_want ^ rise_q;
  end

  assign drive = rise_q ^ fall_q;
  assign s1    = drive.s1;
  assign s2    = drive.s2;
  assign s3    = drive.s3;
  assign s4    = drive.s4;
  assign step  = drive.step;
  assign strb  = drive.strb;
  assign amp   = drive.amp;
  assign pd_n  = power_q;

endmodule
