`timescale 1ns / 1ps
`default_nettype none

// Reset test of spf_ctrl: no output may be unknown once reset is applied
module spf_ctrl_reset_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam real CHECK_NS = 50.0;

  logic       clk;
  logic       rst_n;
  logic [7:0] ev;
  logic [3:0] w0;
  logic [2:0] leak;
  logic [3:0] trim_in;
  logic       trim_load;
  logic       spike;
  logic [7:0] sel;
  logic [3:0] code0;
  logic [3:0] trim;
  logic [2:0] leak_en;
  logic       clr;
  logic       ready;

  spf_ctrl dut (.*);

  int unknown_outputs = 0;
  int check_points = 0;
  int cycle = 0;
  bit clock_running = 1'b0;

  always @(posedge clk) cycle++;

  task automatic check_known(input string where);
    check_points++;
    if ((^sel) === 1'bx) report_unknown(where, "sel", $sformatf("%b", sel));
    if ((^code0) === 1'bx) report_unknown(where, "code0", $sformatf("%b", code0));
    if ((^trim) === 1'bx) report_unknown(where, "trim", $sformatf("%b", trim));
    if ((^leak_en) === 1'bx) report_unknown(where, "leak_en", $sformatf("%b", leak_en));
    if ((^clr) === 1'bx) report_unknown(where, "clr", $sformatf("%b", clr));
    if ((^ready) === 1'bx) report_unknown(where, "ready", $sformatf("%b", ready));
  endtask

  task automatic report_unknown(input string where, input string name, input string value);
    unknown_outputs++;
    $display("UNKNOWN at %0.3f us (%s): %s = %s", $realtime / 1000.0, where, name, value);
  endtask

  // Clock, unknown until it starts
  initial begin
    clk = 1'bx;
    wait (clock_running);
    clk = 1'b0;
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  // Check points every 50 ns from 1 ns after power-up, off the clock edges
  initial begin
    #1;
    forever begin
      check_known("periodic");
      #(CHECK_NS);
    end
  end

  // Floating inputs
  // We leave an input unknown only where a user may fairly do so. clk, spike
  // and trim_load may float while rst_n is low. trim_in may float except at
  // the first clock edge after a release with trim_load high. ev, w0 and leak
  // may float while rst_n is low and until the cycle before ready, because
  // sel, code0 and leak_en follow them once ready is high.
  task automatic float_user_inputs();
    ev = 'x;
    w0 = 'x;
    leak = 'x;
    trim_in = 'x;
  endtask

  task automatic drive_user_inputs();
    ev = 8'b1010_0101;
    w0 = 4'd9;
    leak = 3'd3;
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    float_user_inputs();
    trim_load = 1'bx;
    spike = 1'bx;
    #1 check_known(where);
  endtask

  // Release half a cycle after a rising edge
  task automatic release_reset(input bit load, input logic [3:0] code);
    trim_load = load;
    spike = 1'b0;
    if (load) trim_in = code;
    @(posedge clk);
    #250 rst_n = 1'b1;
    cycle = 0;
    #1 check_known("release");
    @(posedge clk);
    #1 trim_in = 'x;
  endtask

  // Spike pulses during a search, one in each trial's delivery
  task automatic spike_pulses(input int count);
    repeat (6) @(posedge clk);
    repeat (count) begin
      repeat (12) @(posedge clk);
      #300 spike = 1'b1;
      #400 spike = 1'b0;
    end
  endtask

  // The user inputs become known in the cycle before ready
  task automatic run_until_ready(input int ready_cycle);
    wait (cycle == ready_cycle - 1);
    @(negedge clk);
    drive_user_inputs();
    wait (ready === 1'b1);
    repeat (4) @(negedge clk);
  endtask

  initial begin
    // Power-up with rst_n low and every other input unknown
    rst_n = 1'b0;
    float_user_inputs();
    trim_load = 1'bx;
    spike = 1'bx;
    #2000 clock_running = 1'b1;
    #3000 spike = 1'b1;
    #400 spike = 1'bx;
    #2000;

    // Search with the user inputs left floating
    release_reset(1'b0, 4'd0);
    fork
      spike_pulses(3);
      run_until_ready(59);
    join

    // Reset in run mode, then a loaded trim
    #300 assert_reset("reset in run mode");
    repeat (5) @(posedge clk);
    release_reset(1'b1, 4'd6);
    run_until_ready(11);

    // Short reset pulse between two clock edges
    @(posedge clk);
    #300 assert_reset("short reset");
    trim_load = 1'b0;
    spike = 1'b0;
    #100 rst_n = 1'b1;
    #1 check_known("release after the short reset");

    // Reset during the search's delivery, then a full search
    repeat (18) @(posedge clk);
    #300 assert_reset("reset during delivery");
    repeat (3) @(posedge clk);
    release_reset(1'b0, 4'd0);
    fork
      spike_pulses(2);
      run_until_ready(59);
    join

    $display("check points = %0d", check_points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`default_nettype wire
