`timescale 1ns/1ps

module ronphase_ctrl #(
  parameter int SETTLE_CYCLES = 10,
  // quadrants of the mux A edge, as {P0, P4} sampled: 10, 11, 01, 00, whose loads take R0
  parameter logic [3:0] QUADRANT_R0 = 4'b0011
) (
  input  logic        ckp,
  input  logic        ckn,
  input  logic        en,
  input  logic        lock,
  input  logic        bclk1,
  input  logic        bclk2,
  input  logic        a1,
  input  logic        a2,
  input  logic        q0_1,
  input  logic        q4_1,
  input  logic        q0_2,
  input  logic        q4_2,
  input  logic [7:0]  ph1,
  input  logic [7:0]  ph2,
  output logic        pd,
  output logic        lf_rst,
  output logic        acq,
  output logic        ready,
  output logic [3:0]  sel1,
  output logic [15:0] therm1,
  output logic        upd1,
  output logic [3:0]  sel2,
  output logic [15:0] therm2,
  output logic        upd2
);

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

  logic gate_clock, clock_on;
  logic ckp_run, ckn_run, sequencer_clock;
  logic [2:0] wake;
  logic lock_q, lock_seen;
  logic [SETTLE_WIDTH-1:0] settle;
  logic [15:0] r0, r1;

  // clock gate
  // the gate opens on a falling edge of CKP, so EN rising in the high phase cannot cut a runt
  // clock pulse. CKN shares it, and its first pulse is shortened by one clock-to-Q. The gate's
  // own clock is held high in power-down and once the gate is open, so it toggles only once.
  assign gate_clock = ckp | ~en | clock_on;

  always_ff @(negedge gate_clock or negedge en)
    if (!en) clock_on <= 1'b0;
    else     clock_on <= 1'b1;

  assign ckp_run = ckp & clock_on;
  assign ckn_run = ckn & clock_on;

  // wake-up sequencer
  // the sequencer stops once READY is set, because READY only falls with EN. The clock is cut
  // after READY has reached the flops' outputs, so the last pulse is whole.
  assign sequencer_clock = ckp_run & ~ready;

  always_ff @(posedge sequencer_clock or negedge en)
    if (!en) begin
      wake      <= '0;
      lock_q    <= 1'b0;
      lock_seen <= 1'b0;
      settle    <= '0;
      ready     <= 1'b0;
    end else begin
      wake <= {wake[1:0], 1'b1};
      if (wake[2]) begin
        lock_q    <= lock;
        lock_seen <= lock_seen | lock;
        if (settle == SETTLE_WIDTH'(SETTLE_CYCLES))
          ready <= 1'b1;
        else if (settle != '0 || (lock && lock_q))
          settle <= settle + 1'b1;
      end
    end

  assign pd     = ~en;
  assign lf_rst = ~wake[2];
  assign acq    = wake[2] & ~lock_seen;

  // code capture
  always_ff @(posedge ckp_run or negedge en)
    if (!en) r0 <= '0;
    else     r0 <= {ph1, ph2};

  always_ff @(posedge ckn_run or negedge en)
    if (!en) r1 <= '0;
    else     r1 <= r0;

  // branch registers
  ronphase_branch #(.QUADRANT_R0(QUADRANT_R0)) branch1 (
    .bclk(bclk1), .a(a1), .q0(q0_1), .q4(q4_1), .en, .ready, .r0(r0[15:8]), .r1(r1[15:8]),
    .sel(sel1), .therm(therm1), .upd(upd1)
  );

  ronphase_branch #(.QUADRANT_R0(QUADRANT_R0)) branch2 (
    .bclk(bclk2), .a(a2), .q0(q0_2), .q4(q4_2), .en, .ready, .r0(r0[7:0]), .r1(r1[7:0]),
    .sel(sel2), .therm(therm2), .upd(upd2)
  );

endmodule

module ronphase_branch #(
  parameter logic [3:0] QUADRANT_R0 = 4'b0011
) (
  input  logic        bclk,
  input  logic        a,
  input  logic        q0,
  input  logic        q4,
  input  logic        en,
  input  logic        ready,
  input  logic [7:0]  r0,
  input  logic [7:0]  r1,
  output logic [3:0]  sel,
  output logic [15:0] therm,
  output logic        upd
);

  logic [1:0] quadrant;
  logic [7:0] next, step, captured, code;
  logic [3:0] fine;
  logic [7:0] rise_part, fall_part;
  logic rise_toggle, fall_toggle;
  logic small_step, load_clk, rise_enable, fall_enable, rise_clk, fall_clk;

  // copy choice
  // the mux A edge comes 0.5 ns or more before the load, so the taps that it samples are settled
  // by the time the copy is chosen. R0 changes near P0 rising and R1 near P0 falling. A load on
  // the rising edge can glitch mux A's output and clock this flop again within the cycle, which is
  // harmless because that pulse makes no falling-edge load and the next mux A edge comes first.
  always_ff @(posedge a or negedge en)
    if (!en) quadrant <= '0;
    else     quadrant <= {~q0, ~(q0 ^ q4)};

  assign next = QUADRANT_R0[quadrant] ? r0 : r1;

  // the load registers are held in reset until READY, which rises between pulses of bclk. A reset
  // taken from READY also reaches a simulation in which EN is low from time zero.
  assign load_clk = bclk & ready;

  // load by the step's size
  // the applied code is the XOR of a part set on the rising edge and a part set on the falling
  // edge, so each select bit changes once and never glitches when the two edges alternate.
  // A step below zero or of +1 to +31 is applied on the rising edge, while the new taps are already
  // high, so arm re-arms long before the next edge. A larger step up waits for the falling edge,
  // because its new taps can rise after arm has re-armed at fast and pass a second edge.
  assign code = rise_part ^ fall_part;
  assign step = next - code;
  assign small_step = step[7:5] == 3'b000 && step != '0;

  // clock gates
  // each part is clocked only by the loads that change it. The enables are held by latches
  // while their clock is active, so a gated clock never glitches.
  always_latch
    if (!load_clk) rise_enable = step[7] || small_step;

  always_latch
    if (!load_clk) fall_enable = !step[7] && !small_step && step != '0;

  assign rise_clk = load_clk & rise_enable;
  assign fall_clk = load_clk & fall_enable;

  // only a falling-edge load reads captured, so captured loads on the rising edge of the fall
  // part's own gated clock
  always_ff @(posedge fall_clk or negedge ready)
    if (!ready) captured <= '0;
    else        captured <= next;

  always_ff @(posedge rise_clk or negedge ready)
    if (!ready) begin
      rise_part   <= '0;
      rise_toggle <= 1'b0;
    end else begin
      rise_part   <= next ^ fall_part;
      rise_toggle <= ~rise_toggle;
    end

  always_ff @(negedge fall_clk or negedge ready)
    if (!ready) begin
      fall_part   <= '0;
      fall_toggle <= 1'b0;
    end else begin
      fall_part   <= captured ^ rise_part;
      fall_toggle <= ~fall_toggle;
    end

  // upd toggles once for each change of the applied code
  assign upd = rise_toggle ^ fall_toggle;

  // decode
  assign sel  = code[7:4];
  assign fine = code[3:0];

  always_comb
    for (int i = 0; i < 16; i++)
      therm[i] = 4'(i) < fine;

endmodule
