`timescale 1ns / 1ps
`default_nettype none

// Behavioural stand-in for the analog neuron. The membrane is a charge on
// C(trim) = scale x (C0 + trim x Cu), filled by the selected synapses at
// w x 20 nA, and a comparator trip fires a spike and holds the membrane
// through the refractory time. The testbench sets the real-valued knobs.
module spf_neuron_model #(
    parameter real STEP_NS = 5.0
) (
    input  wire  [7:0] sel,
    input  wire  [3:0] code0,
    input  wire  [3:0] trim,
    input  wire  [2:0] leak_en,
    input  wire        clr,
    output logic       spike
);

  // Analog parameters
  real unit_na = 20.0;
  real leak_unit_na = 0.5;
  real base_pf = 3.2;
  real trim_unit_pf = 0.107;
  real cap_scale = 1.0;
  real threshold_v = 0.3;
  real delay_ns = 80.0;
  real pulse_ns = 500.0;
  real refractory_ns = 2000.0;
  int  weight[1:7] = '{1, 2, 3, 4, 5, 6, 7};

  // One trip can be made late: it waits for the end of delivery and then
  // late_after_ns, as a comparator deciding on a small overdrive would.
  bit  late_armed = 1'b0;
  real late_after_ns = 3500.0;

  // Membrane state
  real charge_fc = 0.0;
  real lost_fc = 0.0;
  real hold_until_ns = 0.0;
  bit  tripping = 1'b0;
  int  spikes = 0;

  function automatic real capacitance_pf(input int code);
    return cap_scale * (base_pf + code * trim_unit_pf);
  endfunction

  function automatic real membrane_v();
    return charge_fc * 1.0e-3 / capacitance_pf(int'(trim));
  endfunction

  function automatic bit held();
    return clr === 1'b1 || $realtime < hold_until_ns;
  endfunction

  function automatic real input_na();
    real total = 0.0;
    if (sel[0] === 1'b1) total += code0 * unit_na;
    for (int k = 1; k < 8; k++)
      if (sel[k] === 1'b1) total += weight[k] * unit_na;
    return total;
  endfunction

  task automatic fire(input real wait_ns, input bit late);
    if (late) begin
      wait (sel === 8'd0);
      #(late_after_ns);
    end else begin
      #(wait_ns);
    end
    spikes++;
    spike = 1'b1;
    charge_fc = 0.0;
    hold_until_ns = $realtime + refractory_ns;
    tripping = 1'b0;
    #(pulse_ns) spike = 1'b0;
  endtask

  initial begin
    real arriving_fc;
    spike = 1'b0;
    // Sample half a step off the 500 ns grid, away from every clock edge
    #(STEP_NS / 2.0);
    forever begin
      arriving_fc = input_na() * STEP_NS * 1.0e-3;
      if (held()) begin
        lost_fc += arriving_fc;
        charge_fc = 0.0;
      end else begin
        charge_fc += arriving_fc - leak_en * leak_unit_na * STEP_NS * 1.0e-3;
        if (charge_fc < 0.0) charge_fc = 0.0;
        if (!tripping && membrane_v() >= threshold_v) begin
          tripping = 1'b1;
          if (late_armed) begin
            late_armed = 1'b0;
            fork fire(0.0, 1'b1); join_none
          end else begin
            fork fire(delay_ns, 1'b0); join_none
          end
        end
      end
      #(STEP_NS);
    end
  end

endmodule

`default_nettype wire
