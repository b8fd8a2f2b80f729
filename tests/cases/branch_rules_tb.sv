`timescale 1ns/1ps

module branch_rules_tb;

  parameter logic [3:0] TABLE = 4'b0011;
  parameter int LOADS = 400;
  parameter int SEED = 11;

  logic bclk = 1'b0, a = 1'b0, q0 = 1'b0, q4 = 1'b0, en = 1'b1, ready = 1'b1;
  logic [7:0] r0 = '0, r1 = '0;
  logic [3:0] sel;
  logic [15:0] therm;
  logic upd;

  ronphase_branch #(.QUADRANT_R0(TABLE)) dut (.*);

  int passed = 0, failed = 0, loads = 0;
  int seed = SEED;
  int quadrant_loads[4] = '{0, 0, 0, 0};

  // output changes since the last bclk edge
  wire [19:0] outputs = {therm, sel};
  int changes[20];
  int upd_changes;

  for (genvar bit_index = 0; bit_index < 20; bit_index++) begin : watch
    always @(outputs[bit_index]) changes[bit_index]++;
  end

  always @(upd) upd_changes++;

  task automatic clear_changes();
    foreach (changes[i]) changes[i] = 0;
    upd_changes = 0;
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_outputs(input logic [7:0] expected, input string when);
    logic [15:0] fine_mask = (16'd1 << expected[3:0]) - 16'd1;
    check(sel === expected[7:4] && therm === fine_mask,
          $sformatf("%s: sel %h therm %h, expected code %h", when, sel, therm, expected));
  endtask

  task automatic check_half(input int toggles, input string when);
    int worst = 0;
    foreach (changes[i]) if (changes[i] > worst) worst = changes[i];
    check(worst <= 1, $sformatf("%s: an output bit changed %0d times", when, worst));
    check(upd_changes == toggles, $sformatf("%s: upd toggled %0d times, expected %0d", when, upd_changes, toggles));
  endtask

  // {P0, P4} in the quadrant order 10, 11, 01, 00
  function automatic logic [1:0] taps_of(input int quadrant);
    taps_of = {quadrant < 2, quadrant == 1 || quadrant == 2};
  endfunction

  function automatic logic [7:0] random_code();
    random_code = 8'($random(seed));
  endfunction

  // directed steps around the sign and size boundaries, else a random code
  function automatic logic [7:0] next_code(input logic [7:0] applied);
    int choice;
    logic [7:0] steps[9] = '{8'd0, 8'd0, 8'd1, 8'd31, 8'd32, 8'd255, 8'd127, 8'd128, 8'd129};
    choice = $unsigned($random(seed)) % 12;
    next_code = choice < 9 ? applied + steps[choice] : random_code();
  endfunction

  logic [7:0] applied = '0;
  int pending_fall_toggles = 0;

  // one pass: taps and copies set, mux A edge, taps move on, pass pulse
  task automatic pass_cycle(input bit loading);
    int quadrant = $unsigned($random(seed)) % 4;
    int other = (quadrant + 1 + $unsigned($random(seed)) % 3) % 4;
    logic [7:0] chosen, unused, rise_code;
    bit from_r0 = TABLE[quadrant];
    bit rising;

    {q0, q4} = taps_of(quadrant);
    chosen = next_code(applied);
    do unused = random_code(); while (unused == chosen);
    r0 = from_r0 ? chosen : unused;
    r1 = from_r0 ? unused : chosen;
    #1.0 a = 1'b1;
    #0.3 {q0, q4} = taps_of(other);

    #0.2 check_half(pending_fall_toggles, "falling half");
    check_outputs(applied, "before the rising edge");
    clear_changes();
    if (!loading) chosen = applied;
    // below zero or +1 to +31 on the rising edge, the rest on the falling edge
    rising = 8'(chosen - applied) >= 8'd128 || (chosen != applied && 8'(chosen - applied) < 8'd32);
    rise_code = rising ? chosen : applied;

    #0.1 bclk = 1'b1;
    #0.1 check_outputs(rise_code, $sformatf("after the rising edge, %h to %h", applied, chosen));
    #0.3 a = 1'b0;
    #0.2 r0 = random_code();
    r1 = random_code();
    #1.3 check_half(rising, "rising half");
    clear_changes();

    #0.1 bclk = 1'b0;
    #0.1 check_outputs(chosen, $sformatf("after the falling edge, %h to %h", applied, chosen));
    pending_fall_toggles = !rising && chosen != applied;
    if (loading) begin
      loads++;
      quadrant_loads[quadrant]++;
    end
    applied = chosen;
    #1.3;
  endtask

  initial begin
    // ctrl clears READY with EN
    #0.2 {en, ready} = 2'b00;
    #0.3 en = 1'b1;
    clear_changes();
    check(upd === 1'b0, "upd after reset");
    check_outputs(8'h00, "after reset");

    // no load before READY
    repeat (3) pass_cycle(1'b0);
    ready = 1'b1;
    repeat (LOADS) pass_cycle(1'b1);

    for (int quadrant = 0; quadrant < 4; quadrant++)
      check(quadrant_loads[quadrant] >= LOADS / 8, $sformatf("quadrant %0d has %0d loads", quadrant, quadrant_loads[quadrant]));
    $display("loads: %0d", loads);
    $display("loads by quadrant: %0d %0d %0d %0d", quadrant_loads[0], quadrant_loads[1], quadrant_loads[2], quadrant_loads[3]);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
