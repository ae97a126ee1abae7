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

`timescale 1ns/1ps

module lakra_ctrl #(
  parameter int RESET_CYCLES = 8,
  parameter int LATENCY      = 2
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous reset, active low
  input  logic       start,     // synchronous request for one conversion
  input  logic       cmp,       // comparator output, asynchronous
  output logic       ramp_rst,  // high: ramp capacitor shorted
  output logic [7:0] code,
  output logic       valid
);

  localparam int CW = 10;                          // count width: 256 + LATENCY fits
  localparam logic [CW-1:0] LAST = CW'(256 + LATENCY);

  typedef enum logic [1:0] {IDLE, RESET, COUNT, DONE} state_t;

  state_t        state;
  logic [CW-1:0] count;
  logic [2:0]    rcount;
  logic          sync1, sync2;

  // Two-flop synchroniser for the comparator.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= cmp;
      sync2 <= sync1;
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
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          ramp_rst <= 1'b1;
          if (start) begin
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
