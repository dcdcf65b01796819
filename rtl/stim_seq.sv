`timescale 1ns/1ps
// A start seen in idle latches range_sel and runs settle, dead, cathodic, gap, anodic, dead and
// short; busy falls after the short, and a start seen while busy is ignored. wake is high from
// the cycle after start until shorting begins, so the pixel sleeps through the short and idle.
// hold rises at the last settle cycle, two cycles before the cathodic edge, and falls with wake:
// its rising edge is the sampling instant of VIN, which the imaging pixel drives until then so
// that the charge a wake draws is refilled. start is sampled as a level, so a start held high
// repeats the pulse as soon as busy falls.
//
// rst_n, vddl_ok or clk_ok low turns the bridge off and shorting on at once, without a clock,
// through the clear of the reset synchroniser. Its release passes two flops, after which busy
// stays high for the 500 shorting cycles, so a pulse cut short by a reset, a VDDL sag or a
// stopped clock is never resumed.
//
// Every output is a flop loaded from the next state, so none can glitch, and every change
// between a bridge phase and shorting passes through an all-off cycle.
module stim_seq (
  input  logic clk,        // 1 MHz
  input  logic rst_n,      // asynchronous assert, synchronised release
  input  logic vddl_ok,    // supplies good, from the channel (VGOOD); a reset like rst_n
  input  logic clk_ok,     // clock present, from the watchdog; a reset like rst_n
  input  logic start,      // sampled in idle
  input  logic range_sel,  // 1: 100 uA range, sampled with start
  output logic pch,        // P switch, CH side (anodic)
  output logic pref,       // P switch, REF side (cathodic)
  output logic nch,        // N switch, CH side (cathodic)
  output logic nref,       // N switch, REF side (anodic)
  output logic shrt,       // electrode shorting
  output logic range_q,    // range in use, latched at start
  output logic busy,       // from start to the end of the shorting interval
  output logic wake,       // pixel awake, from start until shorting begins after the anodic phase
  output logic hold        // VIN sampled, from the last settle cycle until shorting begins
);

  // phase lengths in clock cycles
  localparam int unsigned NSettle = 20;    // shorting on while the loop settles on range_q
  localparam int unsigned NDead   = 1;
  localparam int unsigned NCath   = 100;
  localparam int unsigned NGap    = 10;
  localparam int unsigned NAnod   = 100;
  localparam int unsigned NShort  = 500;

  typedef enum logic [2:0] {
    Idle, Settle, DeadA, Cath, Gap, Anod, DeadB, Short
  } state_t;

  state_t     state, state_d;
  logic [8:0] left, left_d;    // cycles left in the state, less one; 9 bits hold 499
  logic [1:0] rst_sync;        // reset release synchroniser
  logic       rst_s_n;
  logic       rst_a_n;         // every asynchronous reset source

  assign rst_a_n = rst_n & vddl_ok & clk_ok;

  always_ff @(posedge clk or negedge rst_a_n) begin
    if (!rst_a_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_s_n = rst_sync[1];

  // Next state and its count.
  always_comb begin
    state_d = state;
    left_d  = left - 9'd1;
    case (state)
      Idle: begin
        left_d = 9'd0;
        if (start) begin
          state_d = Settle;
          left_d  = 9'(NSettle - 1);
        end
      end
      Settle: if (left == 9'd0) begin state_d = DeadA; left_d = 9'(NDead - 1);  end
      DeadA:  if (left == 9'd0) begin state_d = Cath;  left_d = 9'(NCath - 1);  end
      Cath:   if (left == 9'd0) begin state_d = Gap;   left_d = 9'(NGap - 1);   end
      Gap:    if (left == 9'd0) begin state_d = Anod;  left_d = 9'(NAnod - 1);  end
      Anod:   if (left == 9'd0) begin state_d = DeadB; left_d = 9'(NDead - 1);  end
      DeadB:  if (left == 9'd0) begin state_d = Short; left_d = 9'(NShort - 1); end
      Short:  if (left == 9'd0) begin state_d = Idle;  left_d = 9'd0;           end
      default: begin               // unused code: make safe
        state_d = Short;
        left_d  = 9'(NShort - 1);
      end
    endcase
  end

  // State, count and outputs, all on one edge; outputs from the next state.
  always_ff @(posedge clk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      state   <= Short;
      left    <= 9'(NShort - 1);
      pch     <= 1'b0;
      pref    <= 1'b0;
      nch     <= 1'b0;
      nref    <= 1'b0;
      shrt    <= 1'b1;
      range_q <= 1'b0;
      busy    <= 1'b1;
      wake    <= 1'b0;
      hold    <= 1'b0;
    end else begin
      state   <= state_d;
      left    <= left_d;
      pch     <= (state_d == Anod);
      nref    <= (state_d == Anod);
      // P_REF stays on through the gap: REF holds VDDH and CH settles to VDDH less the
      // double layer's voltage, so the anodic edge starts from levels like the cathodic one's
      pref    <= (state_d == Cath) || (state_d == Gap);
      nch     <= (state_d == Cath);
      shrt    <= (state_d == Idle) || (state_d == Settle) || (state_d == Short);
      busy    <= (state_d != Idle);
      wake    <= (state_d != Idle) && (state_d != Short);
      // hold from the settle cycle whose count is zero, the last
      hold    <= (state_d != Idle) && (state_d != Short) && !(state_d == Settle && left_d != 9'd0);
      if (state == Idle && start) range_q <= range_sel;
    end
  end

endmodule
