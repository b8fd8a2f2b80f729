`timescale 1ns/1ps

module ronphase_ctrl #(
  parameter int SETTLE_CYCLES = 10,
  // CKP to branch-load delay less half a period, in LSB, from the top bench at typical (2.05 ns)
  parameter int LOAD_OFFSET = 105
) (
  input  logic        ckp,
  input  logic        ckn,
  input  logic        en,
  input  logic        lock,
  input  logic        bclk1,
  input  logic        bclk2,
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
  ronphase_branch #(.LOAD_OFFSET(LOAD_OFFSET)) branch1 (
    .bclk(bclk1), .en, .ready, .r0(r0[15:8]), .r1(r1[15:8]),
    .sel(sel1), .therm(therm1), .upd(upd1)
  );

  ronphase_branch #(.LOAD_OFFSET(LOAD_OFFSET)) branch2 (
    .bclk(bclk2), .en, .ready, .r0(r0[7:0]), .r1(r1[7:0]),
    .sel(sel2), .therm(therm2), .upd(upd2)
  );

endmodule

module ronphase_branch #(
  parameter int LOAD_OFFSET = 105
) (
  input  logic        bclk,
  input  logic        en,
  input  logic        ready,
  input  logic [7:0]  r0,
  input  logic [7:0]  r1,
  output logic [3:0]  sel,
  output logic [15:0] therm,
  output logic        upd
);

  logic [7:0] code;
  logic [3:0] fine;
  logic [7:0] load_phase;
  logic use_r0;
  logic load_clk;

  // load source
  // the load lands half a period after the current code's rising edge plus the path delay.
  // R0 changes at phase 0 and R1 at phase 128, and the copy that is a quarter period or more
  // away from its own update is taken.
  assign load_phase = code + 8'(128 + LOAD_OFFSET);
  assign use_r0 = load_phase[7] ^ load_phase[6];

  // ready cannot make a falling edge here, and when it falls EN is already resetting the flops
  assign load_clk = bclk & ready;

  always_ff @(negedge load_clk or negedge en)
    if (!en) begin
      code <= '0;
      upd  <= 1'b0;
    end else begin
      code <= use_r0 ? r0 : r1;
      upd  <= ~upd;
    end

  // decode
  assign sel  = code[7:4];
  assign fine = code[3:0];

  always_comb
    for (int i = 0; i < 16; i++)
      therm[i] = 4'(i) < fine;

endmodule
