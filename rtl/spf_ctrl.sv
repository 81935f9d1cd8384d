`timescale 1ns / 1ps
`default_nettype none

// Control logic of the spenfire neuron. After reset it waits until spike has
// been low for four cycles, then trims the membrane capacitor by a binary
// search, delivering a fixed reference charge through synapse 0 for each trial
// and keeping the bit under test whenever the neuron fires, unless trim_load
// asks for trim_in instead. Once ready it passes events and the leak setting
// to the analog core. Spikes arrive asynchronously and set a flag that the
// clock domain clears and reads through two flops.

module spf_ctrl #(
    parameter int N_REF = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] ev,
    input  logic [3:0] w0,
    input  logic [2:0] leak,
    input  logic [3:0] trim_in,
    input  logic       trim_load,
    input  logic       spike,
    output logic [7:0] sel,
    output logic [3:0] code0,
    output logic [3:0] trim,
    output logic [2:0] leak_en,
    output logic       clr,
    output logic       ready
);

  // Trial timing in clock cycles
  localparam int CLR_CYCLES = 4;
  localparam int WAIT_CYCLES = 4;
  localparam int TRIAL_CYCLES = CLR_CYCLES + N_REF + WAIT_CYCLES;
  localparam int COUNT_BITS = $clog2(TRIAL_CYCLES);
  localparam int QUIET_CYCLES = 4;

  localparam logic [COUNT_BITS-1:0] DELIVER_START = COUNT_BITS'(CLR_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] DELIVER_END = COUNT_BITS'(CLR_CYCLES + N_REF - 1);
  localparam logic [COUNT_BITS-1:0] DECIDE = COUNT_BITS'(TRIAL_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] SETTLE_END = COUNT_BITS'(CLR_CYCLES - 1);

  typedef enum logic [2:0] {
    START,
    GUARD,
    TRIAL,
    SETTLE,
    RUN
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0] bit_index;
  logic [3:0] bit_mask;
  logic [3:0] kept;
  logic flag_clear;
  logic capture_clear;
  logic spike_seen;
  logic [1:0] spike_sync;
  logic fired;
  logic reset;
  logic [1:0] spike_level;
  logic [2:0] quiet_count;
  logic quiet;
  logic loading;

  // Reset polarity
  // The flops reset on the rising edge of an inverted copy of rst_n. Icarus
  // under d_cosim sets rst_n low at time 0 without a negedge, and only a net
  // driven by an assignment produces the edge that clears them at once.
  assign reset = ~rst_n;

  // Spike capture
  // The flag is set by the spike's own edge, so no pulse width or phase
  // against clk can be missed. Its clear comes straight from a flop or the
  // reset pin, never through logic that could glitch.
  assign capture_clear = flag_clear | reset;

  always_ff @(posedge spike or posedge capture_clear) begin
    if (capture_clear) spike_seen <= 1'b0;
    else spike_seen <= 1'b1;
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) spike_sync <= '0;
    else spike_sync <= {spike_sync[0], spike_seen};
  end

  assign fired = spike_sync[1];

  // Power-up guard
  // The pulse generator holds spike high for some microseconds after the
  // supply comes up. Its level is synchronised by two flops reset high, so a
  // spike still high at release counts as not quiet.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      spike_level <= 2'b11;
      quiet_count <= '0;
    end else begin
      spike_level <= {spike_level[0], spike};
      if (spike_level[1]) quiet_count <= '0;
      else if (!quiet) quiet_count <= quiet_count + 1'b1;
    end
  end

  assign quiet = quiet_count == 3'(QUIET_CYCLES);

  // Search decision
  assign bit_mask = 4'b0001 << bit_index;
  assign kept = fired ? trim : (trim & ~bit_mask);

  // Sequencer
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state <= START;
      count <= '0;
      bit_index <= 2'd3;
      trim <= '0;
      clr <= 1'b1;
      ready <= 1'b0;
      sel <= '0;
      flag_clear <= 1'b0;
      loading <= 1'b0;
    end else begin
      flag_clear <= 1'b0;

      case (state)
        // trim_in and trim_load are taken at the first edge after release
        START: begin
          count <= '0;
          bit_index <= 2'd3;
          state <= GUARD;
          if (trim_load) begin
            trim <= trim_in;
            loading <= 1'b1;
          end else begin
            trim <= 4'b1000;
            loading <= 1'b0;
          end
        end

        GUARD: begin
          if (quiet && loading) state <= SETTLE;
          else if (quiet) state <= TRIAL;
        end

        TRIAL: begin
          count <= count + 1'b1;

          // Clearing the flag as delivery starts drops a late spike of the
          // previous trial, which can arrive while clr is still high.
          if (count == DELIVER_START) begin
            clr <= 1'b0;
            sel <= 8'b0000_0001;
            flag_clear <= 1'b1;
          end

          if (count == DELIVER_END) sel <= '0;

          if (count == DECIDE) begin
            count <= '0;
            clr <= 1'b1;
            if (bit_index == 2'd0) begin
              trim <= kept;
              state <= SETTLE;
            end else begin
              trim <= kept | (bit_mask >> 1);
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (count == SETTLE_END) begin
            clr <= 1'b0;
            ready <= 1'b1;
            state <= RUN;
          end
        end

        RUN: sel <= ev;

        default: state <= START;
      endcase
    end
  end

  // Synapse 0 code and leak
  // code0 stays at full scale for the whole search rather than only during
  // delivery, so it never changes on the same edge as sel[0].
  assign code0 = ready ? w0 : 4'd15;
  assign leak_en = ready ? leak : '0;

endmodule

`default_nettype wire
