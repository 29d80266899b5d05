// SAR trim search and fuse mux

`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       cmp,
    input  logic [4:0] fuse,
    output logic [4:0] trim,
    output logic       half,
    output logic [4:0] code,
    output logic       done,
    output logic       cmp_clk,
    output logic       cmp_en
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] enable_sync;
  logic       settled;
  logic [1:0] settle_count;
  logic [4:0] bit_mask;
  logic       clock_gate;

  // Synchronise the tester's enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], trim_en};
  end

  // Step the search, one decision per clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      code         <= 5'd0;
      bit_mask     <= 5'd0;
      settled <= 1'b0;
      settle_count <= 2'd0;
      half         <= 1'b0;
      done         <= 1'b0;
      cmp_en       <= 1'b0;
    end else if (!enable_sync[1]) begin
      state  <= IDLE;
      half   <= 1'b0;
      done   <= 1'b0;
      cmp_en <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state        <= SETTLE;
          code         <= 5'b10000;
          bit_mask     <= 5'b10000;
          settled <= 1'b0;
          settle_count <= 2'd0;
          half         <= 1'b1;
          cmp_en       <= 1'b1;
        end

        // Wait three clocks: one for the comparator tail to charge, one for the input
        // switch to close and one for the strobe after it, which is discarded
        SETTLE: begin
          settle_count <= settle_count + 2'd1;
          if (settle_count == 2'd2) begin
            state   <= SEARCH;
            settled <= 1'b1;
          end
        end

        // Give VREF a clock and a half to settle on each trial code, because half a
        // period left the trim stage 1.5 mV short of its final value at fast_hot.
        SEARCH: begin
          settled <= ~settled;
          if (settled) begin

            // Clear the bit under test when VREF is above VTRIM, then try the next
            code <= (cmp ? (code & ~bit_mask) : code) | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
            if (bit_mask == 5'b00001) begin
              state  <= FINISHED;
              half   <= 1'b0;
              done   <= 1'b1;
              cmp_en <= 1'b0;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Gate the comparator clock with an enable that moves while clk is low. Hold the first
  // comparator clock back by one period after CMP_EN, because the preamplifier tail takes
  // about 10 us to charge at slow_cold and kicked VREF by 18% when the input closed sooner.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) clock_gate <= 1'b0;
    else clock_gate <= cmp_en && (settle_count != 2'd0 || state == SEARCH);
  end

  assign cmp_clk = clk & clock_gate;
  assign trim    = (enable_sync[1] && state != IDLE) ? code : fuse;

endmodule
