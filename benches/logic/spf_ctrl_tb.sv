`timescale 1ns / 1ps
`default_nettype none

// Self-checking testbench of spf_ctrl around the neuron model
module spf_ctrl_tb;

  localparam int N_REF = 4;
  localparam int GUARD_CYCLES = 6;
  localparam real PERIOD_NS = 1000.0;
  localparam real Q_REF_FC = N_REF * 15 * 20.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [7:0] ev = '0;
  logic [3:0] w0 = 4'd5;
  logic [2:0] leak = 3'd7;
  logic [3:0] trim_in = '0;
  logic       trim_load = 1'b0;
  wire        spike;
  logic [7:0] sel;
  logic [3:0] code0;
  logic [3:0] trim;
  logic [2:0] leak_en;
  logic       clr;
  logic       ready;

  spf_ctrl #(.N_REF(N_REF)) dut (.*);

  spf_neuron_model neuron (
      .sel(sel),
      .code0(code0),
      .trim(trim),
      .leak_en(leak_en),
      .clr(clr),
      .spike(spike)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Unknown outputs
  always @(negedge clk)
    if ((^{sel, code0, trim, leak_en, clr, ready}) === 1'bx)
      fail($sformatf("unknown output sel=%b code0=%b trim=%b leak_en=%b clr=%b ready=%b", sel,
                     code0, trim, leak_en, clr, ready));

  // Every delivery of the search must find the membrane empty and released
  always @(posedge sel[0]) begin
    if (!ready) begin
      #1;
      if ($realtime < neuron.hold_until_ns)
        fail($sformatf("refractory hold runs %0.0f ns into the delivery",
                       neuron.hold_until_ns - $realtime));
      if (neuron.charge_fc != 0.0)
        fail($sformatf("delivery starts on %0.1f fC", neuron.charge_fc));
    end
  end

  // Arithmetic of the search
  function automatic bit fires(input int code);
    return neuron.capacitance_pf(code) * neuron.threshold_v * 1.0e3 <= Q_REF_FC;
  endfunction

  function automatic int arithmetic_code();
    int code = 0;
    for (int c = 0; c < 16; c++) if (fires(c)) code = c;
    return code;
  endfunction

  // Scale of the capacitance that puts the firing point at x trim units
  function automatic real scale_for(input real x);
    return Q_REF_FC * 1.0e-3 / (neuron.threshold_v * (neuron.base_pf + x * neuron.trim_unit_pf));
  endfunction

  // Reset and release, away from the clock edges
  task automatic assert_reset();
    @(negedge clk);
    #200 rst_n = 1'b0;
  endtask

  task automatic release_reset(input bit load);
    trim_load = load;
    repeat (3) @(posedge clk);
    #250 rst_n = 1'b1;
  endtask

  task automatic check_reset_outputs(input string context_name);
    if (sel !== '0 || code0 !== 4'd15 || trim !== '0 || leak_en !== '0 || clr !== 1'b1
        || ready !== 1'b0)
      fail($sformatf("%s: sel=%b code0=%0d trim=%0d leak_en=%0d clr=%b ready=%b, not reset",
                     context_name, sel, code0, trim, leak_en, clr, ready));
  endtask

  task automatic check_cycle(input int n, input int code, input bit clearing, input bit delivering);
    if (trim !== 4'(code)) fail($sformatf("cycle %0d: trim %0d, expected %0d", n, trim, code));
    if (clr !== clearing) fail($sformatf("cycle %0d: clr %b, expected %b", n, clr, clearing));
    if (sel !== {7'b0, delivering})
      fail($sformatf("cycle %0d: sel %b, expected %b", n, sel, {7'b0, delivering}));
    if (code0 !== 4'd15) fail($sformatf("cycle %0d: code0 %0d before ready", n, code0));
    if (ready !== 1'b0 || leak_en !== '0)
      fail($sformatf("cycle %0d: ready %b leak_en %0d before ready", n, ready, leak_en));
  endtask

  // One search from reset
  // The late trial's trip waits for late_after_ns after delivery, and counts
  // for its own decision only if late_counts is set. Trials in miss_mask trip
  // too late through the comparator delay itself.
  int reached[16];

  task automatic run_search(input real scale, input int late_trial, input bit late_counts,
                            input bit [3:0] miss_mask, input string label);
    int kept = 0;
    int code;
    int expected_spikes = 0;
    int first_spikes;
    bit fired;

    neuron.cap_scale = scale;
    if (rst_n) assert_reset();
    ev = 8'hff;
    leak = 3'd7;
    w0 = 4'd5;
    release_reset(1'b0);
    first_spikes = neuron.spikes;

    @(negedge clk);
    check_reset_outputs("cycle 0 of the search");

    // spike low since release: two synchroniser cycles and four quiet ones
    for (int n = 1; n <= GUARD_CYCLES; n++) begin
      @(negedge clk);
      check_cycle(n, 8, 1'b1, 1'b0);
    end

    for (int t = 0; t < 4; t++) begin
      code = kept | (8 >> t);
      fired = fires(code);
      if (fired) expected_spikes++;
      for (int p = 0; p < 12; p++) begin
        @(negedge clk);
        if (t == late_trial && p == 4) neuron.late_armed = 1'b1;
        check_cycle(1 + GUARD_CYCLES + 12 * t + p, code, p < 4, p >= 4 && p < 4 + N_REF);
      end
      if (t == late_trial) begin
        if (neuron.late_armed) fail($sformatf("%s: trial %0d never tripped", label, t));
        neuron.late_armed = 1'b0;
      end
      if (fired && (t != late_trial || late_counts) && !miss_mask[t]) kept = code;
    end

    for (int n = 49 + GUARD_CYCLES; n < 53 + GUARD_CYCLES; n++) begin
      @(negedge clk);
      if (clr !== 1'b1 || ready !== 1'b0 || sel !== '0 || trim !== 4'(kept))
        fail($sformatf("cycle %0d: clr %b ready %b sel %b trim %0d after the search", n, clr,
                       ready, sel, trim));
    end

    @(negedge clk);
    if (ready !== 1'b1 || clr !== 1'b0 || sel !== '0 || code0 !== w0 || leak_en !== leak)
      fail($sformatf("cycle %0d: ready %b clr %b sel %b code0 %0d leak_en %0d", 53 + GUARD_CYCLES,
                     ready, clr, sel, code0, leak_en));
    if ($realtime < neuron.hold_until_ns) fail("membrane still held when ready rises");

    if (late_trial < 0 && miss_mask == 0 && kept != arithmetic_code())
      fail($sformatf("%s: bench search gives %0d, arithmetic %0d", label, kept, arithmetic_code()));
    if (neuron.spikes - first_spikes != expected_spikes)
      fail($sformatf("%s: %0d spikes, expected %0d", label, neuron.spikes - first_spikes,
                     expected_spikes));
    if (trim !== 4'(kept))
      fail($sformatf("%s: scale %0.4f gives trim %0d, expected %0d", label, scale, trim, kept));
    else begin
      reached[kept]++;
      $display("%s: C(8) = %0.3f pF, trim %2d", label, neuron.capacitance_pf(8), trim);
    end
    ev = '0;
  endtask

  // Loaded trim
  task automatic run_load(input int code);
    int first_spikes;
    int ready_cycle = -1;
    assert_reset();
    ev = 8'hff;
    leak = 3'd5;
    trim_in = 4'(code);
    release_reset(1'b1);
    first_spikes = neuron.spikes;

    @(negedge clk);
    check_reset_outputs("cycle 0 of the load");
    for (int n = 1; n <= 8 + GUARD_CYCLES; n++) begin
      @(negedge clk);
      if (n == 1) trim_load = 1'b0;
      if (n == 4) ev = '0;
      if (ready_cycle < 0 && ready === 1'b1) ready_cycle = n;
      if (trim !== 4'(code))
        fail($sformatf("load cycle %0d: trim %0d, expected %0d", n, trim, code));
      if (clr !== (n <= 4 + GUARD_CYCLES)) fail($sformatf("load cycle %0d: clr %b", n, clr));
      if (n <= 4 + GUARD_CYCLES && (sel !== '0 || leak_en !== '0 || code0 !== 4'd15))
        fail($sformatf("load cycle %0d: sel %b leak_en %0d code0 %0d before ready", n, sel,
                       leak_en, code0));
    end
    if (ready_cycle != 5 + GUARD_CYCLES)
      fail($sformatf("load of %0d: ready at cycle %0d, expected %0d", code, ready_cycle,
                     5 + GUARD_CYCLES));
    if (neuron.spikes != first_spikes) fail("the load delivered charge and fired the neuron");
    $display("trim_load %2d: trim %2d, ready at cycle %0d", code, trim, ready_cycle);
    ev = '0;
  endtask

  // Spike held high at release
  // The first delivery, or ready with trim_load, must wait until spike has
  // been low for the guard after it falls. A spike that rises again during
  // the guard (blip_cycle > 0) restarts the count.
  task automatic run_held_spike(input bit load, input int high_cycles, input int blip_cycle);
    int low_from;
    int start_cycle = -1;
    int expected;
    string what = load ? "ready" : "delivery";
    string blip = blip_cycle > 0 ? ", then a blip" : "";
    assert_reset();
    force spike = 1'b1;
    ev = 8'hff;
    trim_in = 4'd6;
    release_reset(load);
    low_from = high_cycles;
    @(negedge clk);
    for (int n = 1; n <= high_cycles + 3 * GUARD_CYCLES + 8; n++) begin
      @(negedge clk);
      if (n == 1) trim_load = 1'b0;
      if (n == high_cycles) release spike;
      if (blip_cycle > 0 && n == high_cycles + blip_cycle) begin
        force spike = 1'b1;
        #700 release spike;
        low_from = n + 1;
      end
      if (start_cycle < 0 && (load ? ready === 1'b1 : sel[0] === 1'b1)) start_cycle = n;
      if (start_cycle < 0 && (clr !== 1'b1 || ready !== 1'b0 || sel !== '0))
        fail($sformatf("held spike, cycle %0d: clr %b ready %b sel %b before the %s", n, clr,
                       ready, sel, what));
    end
    expected = low_from + GUARD_CYCLES + 5;
    if (start_cycle != expected)
      fail($sformatf("spike held %0d cycles%s: %s at cycle %0d, expected %0d", high_cycles, blip,
                     what, start_cycle, expected));
    else
      $display("spike held %0d cycles%s: %s at cycle %0d", high_cycles, blip, what, start_cycle);
    ev = '0;
  endtask

  // Event timing
  // In run mode every change of sel must fall on a rising clock edge, and
  // an event held for one period must steer for exactly one period.
  bit  event_phase = 1'b0;
  real rise_ns[8];

  always @(sel) begin
    if (ready === 1'b1 && rst_n === 1'b1) begin
      if ($realtime - PERIOD_NS * $floor($realtime / PERIOD_NS) != PERIOD_NS / 2.0)
        fail($sformatf("sel changed to %b away from a rising clock edge", sel));
    end
    for (int k = 0; k < 8; k++) begin
      if (sel[k] === 1'b1 && rise_ns[k] < 0.0) rise_ns[k] = $realtime;
      if (sel[k] !== 1'b1 && rise_ns[k] >= 0.0) begin
        if (event_phase && $realtime - rise_ns[k] != PERIOD_NS)
          fail($sformatf("sel[%0d] steered for %0.1f ns", k, $realtime - rise_ns[k]));
        rise_ns[k] = -1.0;
      end
    end
  end

  task automatic send_event(input logic [7:0] pattern);
    real before_fc;
    real expected_fc = 0.0;
    logic [7:0] sel_before;

    @(negedge clk);
    before_fc = neuron.charge_fc;
    sel_before = sel;
    ev = pattern;
    #(PERIOD_NS / 2.0 - 1.0);
    if (sel !== sel_before) fail($sformatf("sel moved to %b before the clock edge", sel));
    @(posedge clk);
    #1;
    if (sel !== pattern) fail($sformatf("sel %b one edge after ev %b", sel, pattern));
    @(negedge clk);
    ev = '0;
    @(posedge clk);
    #1;
    if (sel !== '0) fail($sformatf("sel %b one edge after the event ended", sel));

    for (int k = 0; k < 8; k++)
      if (pattern[k]) expected_fc += (k == 0 ? w0 : neuron.weight[k]) * neuron.unit_na;
    @(negedge clk);
    if (neuron.charge_fc - before_fc > expected_fc + 0.01
        || neuron.charge_fc - before_fc < expected_fc - 0.01)
      fail($sformatf("event %b delivered %0.2f fC, expected %0.2f", pattern,
                     neuron.charge_fc - before_fc, expected_fc));
  endtask

  task automatic run_events();
    for (int k = 0; k < 8; k++) rise_ns[k] = -1.0;
    neuron.cap_scale = 1.0;
    run_load(9);
    leak = 3'd0;
    w0 = 4'd5;
    event_phase = 1'b1;
    send_event(8'b0000_0001);
    send_event(8'b1000_0100);
    send_event(8'b0100_0010);
    event_phase = 1'b0;

    // Code and leak pass straight through once ready
    for (int value = 0; value < 8; value++) begin
      @(negedge clk);
      w0 = 4'(2 * value + 1);
      leak = 3'(value);
      #1;
      if (code0 !== w0 || leak_en !== leak)
        fail($sformatf("run mode: code0 %0d for w0 %0d, leak_en %0d for leak %0d", code0, w0,
                       leak_en, leak));
    end
    leak = 3'd0;
    $display("events: one period each, on the edge after ev");
  endtask

  // Reset in the middle of a run
  task automatic reset_now(input string context_name);
    #1 rst_n = 1'b0;
    #1 check_reset_outputs(context_name);
    repeat (2) begin
      @(negedge clk);
      check_reset_outputs({context_name, ", held"});
    end
  endtask

  initial begin
    real scale;

    // Power-up
    rst_n = 1'b0;
    #1 check_reset_outputs("power-up");

    // Trim search over a range of capacitances
    // Every other search uses a 1.8 us comparator delay, which still lands
    // inside the decision window for a trip at the very end of delivery.
    for (int k = -1; k <= 16; k++) begin
      for (int half = 0; half < 2; half++) begin
        scale = scale_for(k + 0.3 + 0.4 * half);
        neuron.delay_ns = half ? 1800.0 : 80.0;
        neuron.pulse_ns = (k % 2 == 0) ? 200.0 : 1000.0;
        neuron.refractory_ns = (k % 2 == 0) ? 1200.0 : 3000.0;
        run_search(scale, -1, 1'b0, 4'b0000,
                   $sformatf("search x = %0.1f", k + 0.3 + 0.4 * half));
      end
    end
    for (int c = 0; c < 16; c++)
      if (reached[c] == 0) fail($sformatf("no capacitance gave trim %0d", c));

    // Late trip of a trial, 3.5 us after delivery with a 3 us hold
    neuron.delay_ns = 80.0;
    neuron.pulse_ns = 1000.0;
    neuron.refractory_ns = 3000.0;
    neuron.late_after_ns = 3500.0;
    for (int t = 0; t < 4; t++)
      run_search(scale_for(15.5), t, 1'b0, 4'b0000, $sformatf("late trip in trial %0d", t));

    // Edges of the decision window
    // The two-flop synchroniser closes the window a little after 2 us, so a
    // trip at 1.9 us still counts and one at 2.2 us is a miss.
    neuron.late_after_ns = 1900.0;
    run_search(scale_for(15.5), 1, 1'b1, 4'b0000, "trip 1.9 us after delivery");
    neuron.late_after_ns = 2200.0;
    run_search(scale_for(15.5), 1, 1'b0, 4'b0000, "trip 2.2 us after delivery");

    // Trips too late for every trial
    neuron.delay_ns = 4000.0;
    run_search(scale_for(9.5), -1, 1'b0, 4'b1111, "every trip late");
    neuron.delay_ns = 80.0;

    // Loaded trim
    for (int code = 0; code < 16; code += 5) run_load(code);

    // Spike still high from power-up when rst_n rises
    run_held_spike(1'b0, 10, 0);
    run_held_spike(1'b1, 10, 0);
    run_held_spike(1'b1, 7, 3);
    run_held_spike(1'b0, 7, 2);

    run_events();

    // Reset during the search, once in clr and once in delivery
    neuron.refractory_ns = 2000.0;
    run_search(scale_for(10.5), -1, 1'b0, 4'b0000, "before the reset");
    assert_reset();
    release_reset(1'b0);
    repeat (14 + GUARD_CYCLES) @(posedge clk);
    #300 reset_now("reset during clr");
    run_search(scale_for(10.5), -1, 1'b0, 4'b0000, "search after reset in clr");
    ev = 8'hff;
    assert_reset();
    release_reset(1'b0);
    repeat (18 + GUARD_CYCLES) @(posedge clk);
    #300;
    if (sel !== 8'd1) fail("reset test did not land in a delivery");
    reset_now("reset during delivery");
    run_search(scale_for(3.5), -1, 1'b0, 4'b0000, "search after reset in delivery");

    // Reset in run mode with events on every synapse
    ev = 8'hff;
    leak = 3'd6;
    repeat (3) @(posedge clk);
    #300;
    if (sel !== 8'hff || leak_en !== 3'd6) fail("run mode before the reset is not steering");
    reset_now("reset in run mode");
    run_search(scale_for(12.5), -1, 1'b0, 4'b0000, "search after reset in run mode");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
