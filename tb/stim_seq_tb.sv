`timescale 1ns/1ps
// Outputs are sampled at each falling clock edge, where every flop has settled. Inputs change
// at least 10 ns away from a rising edge, so the edge that samples them is never in doubt.
module stim_seq_tb;

  localparam real Period = 1000.0;           // ns, 1 MHz

  // expected lengths in cycles
  localparam int NSettle = 20;
  localparam int NDead   = 1;
  localparam int NCath   = 100;
  localparam int NGap    = 10;
  localparam int NAnod   = 100;
  localparam int NShort  = 500;
  localparam int NSync   = 2;                // reset release synchroniser
  localparam int NRuns   = 8;
  localparam int NPulse  = NSettle + 2 * NDead + NCath + NGap + NAnod + NShort;

  // charge balance
  localparam real MaxImbalancePct = 0.5;
  localparam real FullScaleHi     = 100e-6;  // A per V of vin, range_q = 1
  localparam real FullScaleLo     = 25e-6;
  localparam real ChargeTolerance = 0.10;    // phase charge against vin / R x 100 us

  // output codes {hold, wake, busy, shrt, pch, pref, nch, nref}
  localparam logic [7:0] CodeIdle       = 8'b00010000;
  localparam logic [7:0] CodeSettle     = 8'b01110000;
  localparam logic [7:0] CodeSettleLast = 8'b11110000;
  localparam logic [7:0] CodeOff        = 8'b11100000;
  localparam logic [7:0] CodeCath       = 8'b11100110;
  localparam logic [7:0] CodeGap        = 8'b11100100;
  localparam logic [7:0] CodeAnod       = 8'b11101001;
  localparam logic [7:0] CodeShort      = 8'b00110000;

  typedef enum int { ModeIdle, ModePulse, ModeReset, ModeRecover } mode_t;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b1, vddl_ok = 1'b1, clk_ok = 1'b1;
  logic start = 1'b0, range_sel = 1'b0;
  logic pch, pref, nch, nref, shrt, range_q, busy, wake, hold;
  real  vin = 1.0;
  real  i_tissue, v_dl, q_tissue;

  stim_seq dut (
    .clk, .rst_n, .vddl_ok, .clk_ok, .start, .range_sel,
    .pch, .pref, .nch, .nref, .shrt, .range_q, .busy, .wake, .hold
  );

  stim_channel_model channel (
    .vin, .range_q, .pch, .pref, .nch, .nref, .shrt, .wake,
    .i_tissue, .v_dl, .q_tissue
  );

  // clock; a stopped clock rests low
  always begin
    #(Period / 2);
    clk = clk_run ? ~clk : 1'b0;
  end

  integer seed = 1;
  int     failures = 0;

  function automatic int random_range(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  function automatic string code_name(logic [7:0] code);
    case (code)
      CodeIdle:       return "idle";
      CodeSettle:     return "settle";
      CodeSettleLast: return "last settle";
      CodeShort:      return "short";
      CodeOff:        return "off";
      CodeCath:       return "cathodic";
      CodeGap:        return "gap";
      CodeAnod:       return "anodic";
      default:        return $sformatf("%b", code);
    endcase
  endfunction

  // charge imbalance in percent of the cathodic charge; q_cath is negative
  function automatic real imbalance_pct(real q_cath, real q_anod);
    real difference;
    difference = -q_cath - q_anod;
    if (difference < 0.0) difference = -difference;
    return 100.0 * difference / -q_cath;
  endfunction

  // ---------------------------------------------------------------------------------------
  // checker

  wire        rst_all_n = rst_n & vddl_ok & clk_ok;
  wire [7:0]  code      = {hold, wake, busy, shrt, pch, pref, nch, nref};

  mode_t      mode = ModeReset;
  int         edge_count = 0;
  int         release_edges = 0;
  logic       start_at_edge, range_at_edge;
  logic       range_expect = 1'b0;
  realtime    t_change = 0;
  realtime    t_reset = 0;

  int         pulses_done = 0, pulses_cut = 0, starts_ignored = 0, starts_in_short = 0;
  int         pulse_id = 0;
  logic [7:0] run_code [0:15];
  int         run_length [0:15];
  int         runs = 0;

  // the pulse, phase by phase
  logic [7:0] want_code [0:NRuns-1];
  int         want_length [0:NRuns-1];
  string      phase_names [0:NRuns-1];
  initial begin
    want_code[0] = CodeSettle;     want_length[0] = NSettle - 1; phase_names[0] = "settle";
    want_code[1] = CodeSettleLast; want_length[1] = 1;           phase_names[1] = "last settle";
    want_code[2] = CodeOff;        want_length[2] = NDead;       phase_names[2] = "dead before cathodic";
    want_code[3] = CodeCath;       want_length[3] = NCath;       phase_names[3] = "cathodic";
    want_code[4] = CodeGap;        want_length[4] = NGap;        phase_names[4] = "gap";
    want_code[5] = CodeAnod;       want_length[5] = NAnod;       phase_names[5] = "anodic";
    want_code[6] = CodeOff;        want_length[6] = NDead;       phase_names[6] = "dead after anodic";
    want_code[7] = CodeShort;      want_length[7] = NShort;      phase_names[7] = "short";
  end

  real        q_ring [0:63];                 // q_tissue at each rising edge
  real        q_shrt_fall, q_mid, q_shrt_rise;
  int         edge_nch_fall, middle;
  logic       have_start, have_mid, have_end;

  // reset coverage: source (rst_n, vddl_ok, clk_ok) by state
  localparam int NStates = 9;
  int         reset_seen [0:2][0:NStates-1];

  always @(pch or pref or nch or nref or shrt or busy or range_q or wake or hold) t_change = $realtime;

  always @(posedge clk) begin
    start_at_edge = start;
    range_at_edge = range_sel;
    edge_count++;
    q_ring[edge_count % 64] = q_tissue;
    if (mode == ModeRecover) release_edges++;
    if (busy === 1'b1 && start === 1'b1 && mode == ModePulse) starts_ignored++;
    if (start === 1'b1 && mode == ModePulse && code === CodeShort) starts_in_short++;
  end

  // Wake rises only with busy, at a start taken in idle, and outside a reset falls only with shrt,
  // as shorting begins. Each edge is checked 1 ps later against the other output's edge time.
  realtime    t_busy_rise = -1, t_shrt_rise = -1, t_wake_rise = -1, t_wake_fall = -1;
  always @(posedge busy) t_busy_rise = $realtime;
  always @(posedge wake) begin
    t_wake_rise = $realtime;
    #0.001;
    if (t_busy_rise != t_wake_rise) fail("wake rose without busy rising with it");
  end
  always @(negedge wake) begin
    t_wake_fall = $realtime;
    #0.001;
    if (rst_all_n === 1'b1 && t_shrt_rise != t_wake_fall) fail("wake fell without shorting beginning with it");
  end
  always @(posedge shrt) begin
    t_shrt_rise = $realtime;
    #0.001;
    if (rst_all_n === 1'b1 && (wake !== 1'b0 || t_wake_fall != t_shrt_rise))
      fail("shorting began without wake falling with it");
  end

  // Hold rises 19 cycles after wake and busy, two cycles before the cathodic edge, and falls
  // only with wake, whether shorting or a reset takes it down.
  realtime    t_hold_rise = -1, t_hold_fall = -1;
  always @(posedge hold) begin
    t_hold_rise = $realtime;
    #0.001;
    if (wake !== 1'b1 || t_hold_rise - t_wake_rise != (NSettle - 1) * Period)
      fail($sformatf("hold rose %0.0f ns after wake, expected %0d cycles", t_hold_rise - t_wake_rise, NSettle - 1));
    if (busy !== 1'b1 || t_hold_rise - t_busy_rise != (NSettle - 1) * Period)
      fail($sformatf("hold rose %0.0f ns after busy, expected %0d cycles", t_hold_rise - t_busy_rise, NSettle - 1));
  end
  always @(negedge hold) begin
    t_hold_fall = $realtime;
    #0.001;
    if (wake !== 1'b0 || t_wake_fall != t_hold_fall) fail("hold fell without wake falling with it");
  end
  always @(negedge wake) begin
    #0.001;
    if (hold !== 1'b0) fail("wake fell with hold still high");
  end
  realtime    t_nch_rise = -1;
  always @(posedge nch) begin
    t_nch_rise = $realtime;
    #0.001;
    if (hold !== 1'b1 || t_nch_rise - t_hold_rise != (NDead + 1) * Period)
      fail($sformatf("cathodic edge %0.0f ns after hold rose, expected %0d cycles", t_nch_rise - t_hold_rise, NDead + 1));
  end

  // Charge window edges. The model brings q_tissue up to date on the same switch change, so it
  // is read 1 ps later.
  always @(negedge shrt) if (mode == ModePulse) begin
    #0.001;
    q_shrt_fall = q_tissue;
    have_start  = 1'b1;
  end
  always @(posedge shrt) if (mode == ModePulse) begin
    #0.001;
    q_shrt_rise = q_tissue;
    have_end    = 1'b1;
  end
  always @(negedge nch) if (mode == ModePulse) edge_nch_fall = edge_count;
  // The middle of the gap falls on a rising edge, or between two for an odd gap.
  always @(posedge pch) if (mode == ModePulse && edge_count - edge_nch_fall < 32) begin
    middle   = edge_nch_fall + edge_count;
    q_mid    = (q_ring[(middle / 2) % 64] + q_ring[((middle + 1) / 2) % 64]) / 2.0;
    have_mid = 1'b1;
  end

  function automatic string source_name(int source);
    case (source)
      0:       return "rst_n";
      1:       return "vddl_ok";
      default: return "clk_ok";
    endcase
  endfunction

  function automatic string state_name(int state);
    if (state == 0) return "idle";
    return phase_names[state - 1];
  endfunction

  // the sequencer's state, from the outputs and the phases seen so far in the pulse
  function automatic int pulse_state();
    logic seen_cathodic;
    if (mode == ModeIdle)  return 0;
    if (mode != ModePulse) return -1;
    seen_cathodic = 1'b0;
    for (int k = 0; k <= runs; k++) if (run_code[k] == CodeCath) seen_cathodic = 1'b1;
    case (code)
      CodeSettle:     return 1;
      CodeSettleLast: return 2;
      CodeOff:        return seen_cathodic ? 7 : 3;
      CodeCath:       return 4;
      CodeGap:        return 5;
      CodeAnod:       return 6;
      CodeShort:      return 8;
      default:        return -1;
    endcase
  endfunction

  task automatic begin_pulse();
    pulse_id++;
    mode         = ModePulse;
    range_expect = range_at_edge;
    runs         = 0;
    run_code[0]  = code;
    run_length[0] = 1;
    have_start   = 1'b0;
    have_mid     = 1'b0;
    have_end     = 1'b0;
    edge_nch_fall = -1000;
  endtask

  task automatic check_runs();
    string      seen;
    if (runs + 1 != NRuns) begin
      seen = "";
      for (int k = 0; k <= runs; k++) seen = {seen, $sformatf(" %s %0d", code_name(run_code[k]), run_length[k])};
      fail($sformatf("pulse %0d: %0d phases, expected %0d; seen:%s", pulse_id, runs + 1, NRuns, seen));
      return;
    end
    for (int k = 0; k < NRuns; k++) begin
      if (run_code[k] !== want_code[k])
        fail($sformatf("pulse %0d: %s phase shows %s", pulse_id, phase_names[k], code_name(run_code[k])));
      else if (run_length[k] != want_length[k])
        fail($sformatf("pulse %0d: %s lasted %0d cycles, expected %0d", pulse_id, phase_names[k],
                       run_length[k], want_length[k]));
    end
  endtask

  task automatic check_charge();
    real q_cath, q_anod, full_scale, want, imbalance;
    if (!(have_start && have_mid && have_end)) begin
      fail($sformatf("pulse %0d: charge windows not found", pulse_id));
      return;
    end
    q_cath = q_mid - q_shrt_fall;
    q_anod = q_shrt_rise - q_mid;
    full_scale = range_expect ? FullScaleHi : FullScaleLo;
    want = vin * full_scale * NCath * Period * 1e-9;
    if (!(q_cath < 0.0) || !(q_anod > 0.0)) begin
      fail($sformatf("pulse %0d: cathodic charge %0.4f nC and anodic %0.4f nC, expected negative then positive",
                     pulse_id, q_cath * 1e9, q_anod * 1e9));
      return;
    end
    imbalance = imbalance_pct(q_cath, q_anod);
    $display("pulse %0d: range %0d, cathodic %0.4f nC, anodic %0.4f nC, imbalance %0.4f %%",
             pulse_id, range_expect, q_cath * 1e9, q_anod * 1e9, imbalance);
    if (-q_cath < want * (1.0 - ChargeTolerance) || -q_cath > want * (1.0 + ChargeTolerance))
      fail($sformatf("pulse %0d: cathodic charge %0.4f nC, expected %0.4f nC within %0.0f %%",
                     pulse_id, -q_cath * 1e9, want * 1e9, ChargeTolerance * 100));
    if (!(imbalance <= MaxImbalancePct))
      fail($sformatf("pulse %0d: imbalance %0.4f %%, limit %0.1f %%", pulse_id, imbalance, MaxImbalancePct));
  endtask

  // every cycle, at the falling edge
  always @(negedge clk) begin
    if ((^code) === 1'bx || range_q === 1'bx || range_q === 1'bz)
      fail($sformatf("unknown output: code %b range_q %b", code, range_q));
    if (pch && nch)   fail("pch and nch on together");
    if (pref && nref) fail("pref and nref on together");
    if (shrt && (pch || pref || nch || nref)) fail($sformatf("shorting with a bridge switch on (%s)", code_name(code)));

    case (mode)
      ModeIdle:
        if (start_at_edge === 1'b1) begin
          if (busy !== 1'b1) fail("start in idle not taken");
          else begin_pulse();
        end else if (code !== CodeIdle) begin
          fail($sformatf("idle without start shows %s", code_name(code)));
          if (busy === 1'b1) begin_pulse();
        end

      ModePulse:
        if (busy !== 1'b1) begin
          check_runs();
          if (runs + 1 == NRuns) check_charge();
          pulses_done++;
          mode = ModeIdle;
          if (code !== CodeIdle) fail($sformatf("after the pulse shows %s", code_name(code)));
        end else if (code === run_code[runs]) begin
          run_length[runs]++;
          if (run_length[runs] > 2 * NPulse) begin
            fail($sformatf("pulse %0d: %s for %0d cycles", pulse_id, code_name(code), run_length[runs]));
            mode = ModeIdle;
          end
        end else if (runs == 15) begin
          fail($sformatf("pulse %0d: more than 16 phases", pulse_id));
          mode = ModeIdle;
        end else begin
          runs++;
          run_code[runs]   = code;
          run_length[runs] = 1;
        end

      ModeReset:
        if (code !== CodeShort) fail($sformatf("in reset shows %s", code_name(code)));

      ModeRecover:
        if (busy === 1'b1) begin
          if (code !== CodeShort) fail($sformatf("after reset release shows %s", code_name(code)));
        end else begin
          if (release_edges != NSync + NShort)
            fail($sformatf("busy fell %0d cycles after reset release, expected %0d",
                           release_edges, NSync + NShort));
          if (code !== CodeIdle) fail($sformatf("after the reset's hold shows %s", code_name(code)));
          mode = ModeIdle;
        end
    endcase

    if (range_q !== range_expect) fail($sformatf("range_q %b, expected %b", range_q, range_expect));
  end

  // The outputs are read before the reset's own updates, then again 1 ps later: every change
  // must carry the time of the reset's edge.
  task automatic on_reset(input int source);
    int state;
    state = pulse_state();
    if (state >= 0 && state < NStates) reset_seen[source][state]++;
    if (mode == ModePulse) pulses_cut++;
    mode = ModeReset;
    range_expect = 1'b0;
    t_reset = $realtime;
    #0.001;
    if (code !== CodeShort) fail($sformatf("reset did not turn the bridge off and shorting on at once: %s",
                                           code_name(code)));
    if (t_change > t_reset) fail("outputs changed after the reset's edge");
  endtask

  always @(negedge rst_all_n) begin
    if (!rst_n)        on_reset(0);
    else if (!vddl_ok) on_reset(1);
    else               on_reset(2);
  end

  always @(posedge rst_all_n) begin
    mode          = ModeRecover;
    release_edges = 0;
  end

  // ---------------------------------------------------------------------------------------
  // stimulus

  // to a random point of the current cycle, 10 ns or more from either rising edge
  task automatic into_cycle();
    @(posedge clk);
    #(random_range(10, 990));
  endtask

  task automatic give_start(input logic range, input int width);
    into_cycle();
    start     = 1'b1;
    range_sel = range;
    repeat (width) @(posedge clk);
    #(random_range(10, 990));
    start = 1'b0;
  endtask

  task automatic wait_idle();
    while (busy !== 1'b0 || mode != ModeIdle) @(posedge clk);
    repeat (3) @(posedge clk);
  endtask

  // Assert one reset source for hold cycles. A clk_ok reset stops the clock first, as the
  // watchdog sees it, and is released three cycles after the clock returns.
  task automatic pulse_reset(input int source, input int hold);
    case (source)
      0: begin rst_n = 1'b0; repeat (hold) @(posedge clk); #(random_range(10, 990)); rst_n = 1'b1; end
      1: begin vddl_ok = 1'b0; repeat (hold) @(posedge clk); #(random_range(10, 990)); vddl_ok = 1'b1; end
      default: begin
        clk_run = 1'b0;
        #(random_range(3, 5) * Period);
        clk_ok = 1'b0;
        #(hold * Period + random_range(10, 990));
        clk_run = 1'b1;
        repeat (3) @(posedge clk);
        #(random_range(10, 990));
        clk_ok = 1'b1;
      end
    endcase
  endtask

  // Start a pulse and reset it after a given number of cycles from its start edge; state 0
  // resets from idle.
  function automatic int reset_at(int state);
    case (state)
      1:       return 10;
      2:       return NSettle - 1;
      3:       return NSettle;
      4:       return NSettle + NDead + 50;
      5:       return NSettle + NDead + NCath + 5;
      6:       return NSettle + NDead + NCath + NGap + 50;
      7:       return NSettle + NDead + NCath + NGap + NAnod;
      default: return NSettle + 2 * NDead + NCath + NGap + NAnod + 200;
    endcase
  endfunction

  task automatic reset_in_state(input int source, input int state, input logic hold_start);
    if (state > 0) begin
      into_cycle();
      start = 1'b1;
      range_sel = ~range_q;
      @(posedge clk);
      if (!hold_start) begin #(random_range(10, 990)); start = 1'b0; end
      repeat (reset_at(state)) @(posedge clk);
      #(random_range(10, 490));
    end else begin
      into_cycle();
      start = hold_start;
    end
    pulse_reset(source, random_range(1, 20));
    repeat (random_range(50, 200)) @(posedge clk);
    start = 1'b0;
    wait_idle();
  endtask

  initial begin
    int  pulses;
    int  source, state;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("pulses=%d", pulses)) pulses = 24;
    for (int s = 0; s < 3; s++) for (int k = 0; k < NStates; k++) reset_seen[s][k] = 0;

    // power-up: every flop unknown until the reset's edge
    #(Period / 4);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(Period / 4);
    rst_n = 1'b1;
    wait_idle();

    // directed pulses: both ranges, range_sel moved and start repeated while busy
    give_start(1'b1, 1);
    repeat (40) @(posedge clk);
    #(random_range(10, 990)) range_sel = 1'b0;
    repeat (100) @(posedge clk);
    #(random_range(10, 990)) start = 1'b1;
    repeat (5) @(posedge clk);
    #(random_range(10, 990)) start = 1'b0;
    wait_idle();
    give_start(1'b0, 3);
    repeat (300) @(posedge clk);
    #(random_range(10, 990)) range_sel = 1'b1;
    wait_idle();

    // start held high: one pulse after another, each latching range_sel afresh
    into_cycle();
    start = 1'b1;
    range_sel = 1'b1;
    repeat (NPulse + 100) @(posedge clk);
    #(random_range(10, 990)) range_sel = 1'b0;
    repeat (NPulse) @(posedge clk);
    #(random_range(10, 990)) start = 1'b0;
    wait_idle();

    // each reset source in each state, start held through the reset in every other case
    for (source = 0; source < 3; source++)
      for (state = 0; state < NStates; state++)
        reset_in_state(source, state, (source + state) % 2 == 1);

    // random pulses; a third of them cut by a random reset
    repeat (pulses) begin
      repeat (random_range(0, 40)) @(posedge clk);
      fork
        give_start(random_range(0, 1) == 1, random_range(1, 4));
        begin
          repeat (random_range(30, 600)) @(posedge clk);
          #(random_range(10, 990)) range_sel = ~range_sel;
        end
        begin
          repeat (random_range(30, 700)) @(posedge clk);
          #(random_range(10, 990)) start = 1'b1;
          @(posedge clk);
          #(random_range(10, 990)) start = 1'b0;
        end
        if (random_range(0, 2) == 0) begin
          repeat (random_range(0, NPulse)) @(posedge clk);
          #(random_range(10, 490));
          pulse_reset(random_range(0, 2), random_range(1, 30));
        end
      join
      wait_idle();
    end

    // coverage of the directed resets
    for (int s = 0; s < 3; s++)
      for (int k = 0; k < NStates; k++)
        if (reset_seen[s][k] == 0)
          fail($sformatf("no reset by %s seen in %s", source_name(s), state_name(k)));
    if (starts_in_short == 0) fail("no start seen while shorting after a pulse");

    $display("pulses %0d complete, %0d cut by a reset, %0d cycles with start ignored while busy, %0d of them shorting",
             pulses_done, pulses_cut, starts_ignored, starts_in_short);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
