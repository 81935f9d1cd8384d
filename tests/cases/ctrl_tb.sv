`timescale 1ns / 1ps

// Self-checking testbench for spf_ctrl, run by hand in Icarus.
module ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [7:0] ev = '0;
  logic [3:0] w0 = 4'd5;
  logic [2:0] leak = 3'd7;
  logic [3:0] trim_in = '0;
  logic       trim_load = 1'b0;
  logic       spike = 1'b0;
  logic [7:0] sel;
  logic [3:0] code0;
  logic [3:0] trim;
  logic [2:0] leak_en;
  logic       clr;
  logic       ready;

  spf_ctrl dut (.*);

  always #500 clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Neuron stand-in
  // It fires when the code under test is at or below threshold_code, a chosen
  // delay after delivery ends, with a 500 ns pulse. With late_spike set, every
  // fire is followed by a second spike during the next trial's clr.
  int  threshold_code = 7;
  int  spike_delay = 500;
  bit  late_spike = 1'b0;

  task automatic pulse_spike(input int delay);
    #(delay) spike = 1'b1;
    #500 spike = 1'b0;
  endtask

  always @(negedge sel[0]) begin
    if (!ready && int'(trim) <= threshold_code) begin
      fork
        pulse_spike(spike_delay);
        if (late_spike) pulse_spike(5000);
      join_none
    end
  end

  // Cycle trace
  // Outputs are sampled at the falling edge, n rising edges after release.
  localparam int TRACE_CYCLES = 64;
  logic [7:0] sel_trace[TRACE_CYCLES];
  logic [3:0] code0_trace[TRACE_CYCLES];
  logic [3:0] trim_trace[TRACE_CYCLES];
  logic [2:0] leak_trace[TRACE_CYCLES];
  logic       clr_trace[TRACE_CYCLES];
  logic       ready_trace[TRACE_CYCLES];
  int cycle = -1;

  always @(posedge clk) if (rst_n && cycle >= 0) cycle++;

  always @(negedge clk) begin
    if (rst_n && cycle >= 0 && cycle < TRACE_CYCLES) begin
      sel_trace[cycle] = sel;
      code0_trace[cycle] = code0;
      trim_trace[cycle] = trim;
      leak_trace[cycle] = leak_en;
      clr_trace[cycle] = clr;
      ready_trace[cycle] = ready;
    end
    if ((^{sel, code0, trim, leak_en, clr, ready}) === 1'bx)
      fail("unknown output");
  end

  task automatic reset_and_release(input bit load);
    rst_n = 1'b0;
    trim_load = load;
    cycle = -1;
    #1;
    if (sel !== '0 || leak_en !== '0 || clr !== 1'b1 || ready !== 1'b0 || trim !== '0)
      fail($sformatf("reset values sel=%b leak_en=%b clr=%b ready=%b trim=%b",
                     sel, leak_en, clr, ready, trim));
    repeat (3) @(posedge clk);
    #250 rst_n = 1'b1;
    cycle = 0;
  endtask

  // Expected search result and per-cycle sequence
  function automatic int expected_code(input int threshold);
    int code = 0;
    for (int b = 3; b >= 0; b--)
      if ((code | (1 << b)) <= threshold) code |= 1 << b;
    return code;
  endfunction

  task automatic check_search(input int threshold);
    int kept = 0;
    int code;
    int start;
    for (int t = 0; t < 4; t++) begin
      code = kept | (8 >> t);
      start = 1 + 12 * t;
      for (int n = start; n < start + 12; n++) begin
        bit delivering = n >= start + 4 && n < start + 8;
        if (trim_trace[n] !== 4'(code))
          fail($sformatf("cycle %0d trim %0d, expected %0d", n, trim_trace[n], code));
        if (clr_trace[n] !== (n < start + 4))
          fail($sformatf("cycle %0d clr %b", n, clr_trace[n]));
        if (sel_trace[n] !== {7'b0, delivering})
          fail($sformatf("cycle %0d sel %b", n, sel_trace[n]));
        if (delivering && code0_trace[n] !== 4'd15)
          fail($sformatf("cycle %0d code0 %0d during delivery", n, code0_trace[n]));
        if (ready_trace[n] !== 1'b0 || leak_trace[n] !== '0)
          fail($sformatf("cycle %0d ready %b leak_en %b", n, ready_trace[n], leak_trace[n]));
      end
      if (code <= threshold) kept = code;
    end
    for (int n = 49; n < 53; n++)
      if (clr_trace[n] !== 1'b1 || ready_trace[n] !== 1'b0 || sel_trace[n] !== '0
          || trim_trace[n] !== 4'(kept))
        fail($sformatf("cycle %0d final clr %b ready %b trim %0d", n, clr_trace[n],
                       ready_trace[n], trim_trace[n]));
    if (ready_trace[53] !== 1'b1 || clr_trace[53] !== 1'b0)
      fail($sformatf("cycle 53 ready %b clr %b", ready_trace[53], clr_trace[53]));
  endtask

  // Spikes that come too late count for no trial, so effective names the
  // highest code the logic should see fire.
  task automatic run_search(input int threshold, input int delay, input bit late,
                            input int effective);
    int expected = expected_code(effective);
    threshold_code = threshold;
    spike_delay = delay;
    late_spike = late;
    ev = 8'hff;
    reset_and_release(1'b0);
    wait (cycle == 56);
    check_search(effective);
    if (trim !== 4'(expected))
      fail($sformatf("threshold %0d delay %0d late %b: trim %0d, expected %0d",
                     threshold, delay, late, trim, expected));
    else
      $display("search threshold %2d spike delay %4d ns late %b: trim %2d", threshold, delay,
               late, trim);
    ev = '0;
  endtask

  int ready_cycle;

  initial begin
    // Search over every threshold, spikes early and near the window's end
    for (int threshold = -1; threshold <= 15; threshold++) begin
      run_search(threshold, 500, 1'b0, threshold);
      run_search(threshold, 1800, 1'b0, threshold);
    end

    // A spike after the decision window counts for no trial
    run_search(7, 2600, 1'b0, -1);

    // Late spike of a firing trial lands in the next trial's clr
    run_search(4, 500, 1'b1, 4);
    run_search(8, 500, 1'b1, 8);

    // Loaded trim
    threshold_code = 7;
    spike_delay = 500;
    late_spike = 1'b0;
    trim_in = 4'd11;
    reset_and_release(1'b1);
    wait (cycle == 8);
    trim_load = 1'b0;
    ready_cycle = -1;
    for (int n = 1; n < 8; n++) begin
      if (ready_cycle < 0 && ready_trace[n] === 1'b1) ready_cycle = n;
      if (trim_trace[n] !== 4'd11 || sel_trace[n] !== '0)
        fail($sformatf("load cycle %0d trim %0d sel %b", n, trim_trace[n], sel_trace[n]));
      if (clr_trace[n] !== (n < 5))
        fail($sformatf("load cycle %0d clr %b", n, clr_trace[n]));
    end
    if (ready_cycle != 5) fail($sformatf("load ready at cycle %0d", ready_cycle));
    else $display("trim_load: trim 11, clr cycles 1 to 4, ready at cycle %0d", ready_cycle);

    // Run mode
    @(negedge clk);
    if (code0 !== w0 || leak_en !== leak)
      fail($sformatf("run code0 %0d leak_en %0d", code0, leak_en));
    ev = 8'b1000_0100;
    @(negedge clk);
    if (sel !== 8'b1000_0100) fail($sformatf("event sel %b", sel));
    ev = 8'b0000_0001;
    @(negedge clk);
    if (sel !== 8'b0000_0001) fail($sformatf("event sel %b", sel));
    ev = '0;
    @(negedge clk);
    if (sel !== '0) fail($sformatf("sel after events %b", sel));
    $display("run mode: events one cycle each, code0 %0d, leak_en %0d", code0, leak_en);

    // Reset in the middle of a cycle
    ev = 8'hff;
    @(negedge clk);
    #200 rst_n = 1'b0;
    #1;
    if (sel !== '0 || leak_en !== '0 || clr !== 1'b1 || ready !== 1'b0 || trim !== '0)
      fail("asynchronous reset in run mode");
    else $display("asynchronous reset in run mode: outputs at reset values");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
