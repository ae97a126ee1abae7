// lakra_ctrl: conversion controller of the Lakra single-slope ADC channel.
//
// Idle: ramp_rst held high (the ramp capacitor is shorted).
// start (sampled on clk): ramp_rst stays high for RESET_CYCLES more cycles, then falls; the
// counter runs at the clock (50 MHz, 20 ns a count) from the falling edge of ramp_rst.
// cmp is asynchronous: two flops synchronise it. The first synchronised high at count c means
// the comparator tripped in count c - LATENCY, so code = c - LATENCY, floored at 0 (cmp already
// high when ramp_rst fell gives 0, never a wrap to the top), and 255 when no trip has been seen
// after 256 + LATENCY counts (over-range). valid pulses for one cycle with the code, and the
// controller returns to idle.
//
// Timing of the latency (edges numbered from the one that releases ramp_rst, n = 0):
// a trip between edges m-1 and m (ideal code m-1) is in sync1 after edge m, in sync2 after
// edge m+1, and seen by the state machine at edge m+2, when count = m+1. So LATENCY = 2.
//
// Power-down (Lakra architecture, "Beyond the specification", "Power-down").
// enable is asynchronous: two flops (esync1, esync2) synchronise it, and en is esync2 retimed
// by one more flop. The state machine acts on esync2, the value en takes at the same edge, so
// en, ready, ramp_rst and an abort all change together just after one rising edge: a glitch
// on enable either misses the synchroniser and changes nothing, or turns en off for whole
// cycles, aborts and clears ready. EN never falls while ready stays high or a conversion
// carries on.
//   en low: ramp_rst high, ready low, the wake count cleared, start ignored; a conversion in
//     progress ends without valid (code keeps its last value; only valid qualifies it).
//   ready: rises at the WAKE_CYCLES-th rising clock edge after the edge at which en rose, so
//     ready's rise follows en's by exactly WAKE_CYCLES clock periods (both are flops on clk).
//     It stays high through conversions until en falls. start is taken only at an edge where
//     ready is already high (the first is the edge after ready rose); earlier it is ignored,
//     not queued.
//   From reset: enable high reaches en at the third rising edge after rst_n rises, enable low
//   keeps the channel off.
//
// rst_n low (asynchronous): en, ready, valid low, ramp_rst high, code 0.

`timescale 1ns/1ps

module lakra_ctrl #(
  parameter int RESET_CYCLES = 8,
  parameter int LATENCY      = 2,
  // clock cycles from en's rise to ready's: the wake budget over 20 ns (200 us for now)
  parameter int WAKE_CYCLES  = 10000
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous reset, active low
  input  logic       enable,    // high: channel on; asynchronous
  input  logic       start,     // synchronous request for one conversion
  input  logic       cmp,       // comparator output, asynchronous
  output logic       en,        // to the channel's EN: high on, low off
  output logic       ready,     // the channel has had its wake time since en rose
  output logic       ramp_rst,  // high: ramp capacitor shorted
  output logic [7:0] code,
  output logic       valid
);

  localparam int CW = 10;                          // count width: 256 + LATENCY fits
  localparam logic [CW-1:0] LAST = CW'(256 + LATENCY);
  // wake count width: holds 0 .. WAKE_CYCLES - 1
  localparam int WW = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;
  localparam logic [WW-1:0] WAKE_LAST = WW'(WAKE_CYCLES - 1);

  if (WAKE_CYCLES < 1) begin : g_wake_check
    $error("lakra_ctrl: WAKE_CYCLES must be at least 1");
  end

  typedef enum logic [1:0] {IDLE, RESET, COUNT, DONE} state_t;

  state_t        state;
  logic [CW-1:0] count;
  logic [2:0]    rcount;
  logic [WW-1:0] wcount;
  logic          sync1, sync2;
  logic          esync1, esync2;

  // Two-flop synchronisers for the comparator and for enable.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1  <= 1'b0;
      sync2  <= 1'b0;
      esync1 <= 1'b0;
      esync2 <= 1'b0;
    end else begin
      sync1  <= cmp;
      sync2  <= sync1;
      esync1 <= enable;
      esync2 <= esync1;
    end
  end

  // en and the wake count. Counting edges with en already high: at the k-th such edge wcount
  // holds k - 1, so ready is set at the WAKE_CYCLES-th.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b0;
      ready  <= 1'b0;
      wcount <= '0;
    end else begin
      en <= esync2;
      if (!esync2) begin
        ready  <= 1'b0;
        wcount <= '0;
      end else if (en && !ready) begin
        if (wcount == WAKE_LAST) ready  <= 1'b1;
        else                     wcount <= wcount + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      rcount   <= '0;
      ramp_rst <= 1'b1;
      code     <= 8'd0;
      valid    <= 1'b0;
    end else if (!esync2) begin
      // en falls (or stays low) at this edge: abort, no valid
      state    <= IDLE;
      ramp_rst <= 1'b1;
      valid    <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          ramp_rst <= 1'b1;
          if (start && ready) begin
            state  <= RESET;
            rcount <= '0;
          end
        end
        RESET: begin
          ramp_rst <= 1'b1;
          if (rcount == 3'(RESET_CYCLES - 1)) begin
            state    <= COUNT;
            ramp_rst <= 1'b0;
            count    <= '0;
          end else begin
            rcount <= rcount + 3'd1;
          end
        end
        COUNT: begin
          if (sync2) begin
            // Floor at 0: a trip seen within the latency is code 0. Ceiling at 255: a trip
            // in the last count (seen at count 256 + LATENCY) must not wrap to 0.
            if (count < CW'(LATENCY))            code <= 8'd0;
            else if (count - CW'(LATENCY) > 255) code <= 8'd255;
            else                                 code <= 8'(count - CW'(LATENCY));
            state <= DONE;
          end else if (count == LAST) begin
            code  <= 8'd255;                      // over-range
            state <= DONE;
          end else begin
            count <= count + 1'b1;
          end
        end
        DONE: begin
          valid    <= 1'b1;
          ramp_rst <= 1'b1;
          state    <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
