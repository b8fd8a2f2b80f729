`timescale 1ns/1ps

// ronphase_ctrl started as after wake-up, for runs that begin near lock
module ronphase_ctrl_ready (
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

  ronphase_ctrl dut (.*);

  // Every flop is forced at time zero to its state after wake-up, with EN high from the start, and then
  // released, so the outputs never pass through reset and the loop filter keeps its .ic value.
  initial begin
    force dut.wake = 3'b111;
    force dut.lock_seen = 1'b1;
    force dut.lock_q = 1'b1;
    force dut.settle = dut.SETTLE_CYCLES;
    force dut.ready = 1'b1;
    force dut.r0 = '0;
    force dut.r1 = '0;
    force dut.branch1.quadrant = '0;
    force dut.branch1.captured = '0;
    force dut.branch1.rise_part = '0;
    force dut.branch1.fall_part = '0;
    force dut.branch1.rise_toggle = 1'b0;
    force dut.branch1.fall_toggle = 1'b0;
    force dut.branch2.quadrant = '0;
    force dut.branch2.captured = '0;
    force dut.branch2.rise_part = '0;
    force dut.branch2.fall_part = '0;
    force dut.branch2.rise_toggle = 1'b0;
    force dut.branch2.fall_toggle = 1'b0;
    #0.01;
    release dut.wake;
    release dut.lock_seen;
    release dut.lock_q;
    release dut.settle;
    release dut.ready;
    release dut.r0;
    release dut.r1;
    release dut.branch1.quadrant;
    release dut.branch1.captured;
    release dut.branch1.rise_part;
    release dut.branch1.fall_part;
    release dut.branch1.rise_toggle;
    release dut.branch1.fall_toggle;
    release dut.branch2.quadrant;
    release dut.branch2.captured;
    release dut.branch2.rise_part;
    release dut.branch2.fall_part;
    release dut.branch2.rise_toggle;
    release dut.branch2.fall_toggle;
  end

endmodule
