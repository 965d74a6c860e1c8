// VGA calibration controller

`timescale 1ns / 1ps

module vga_ctrl #(
  parameter int SYNC_CYCLES = 2,
  parameter int WAIT_CYCLES = 4,
  parameter int SETTLE_CYCLES = 8,
  parameter bit CMP_KEEP_LEVEL = 1'b1
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [1:0] gain,
  input  logic       cmp,
  output logic       cal,
  output logic       crst,
  output logic       rounding,
  output logic [5:0] trim,
  output logic [3:0] seg,
  output logic       ready
);

  localparam int COUNT_MAX = (WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam logic [COUNT_WIDTH-1:0] WAIT_LAST = COUNT_WIDTH'(WAIT_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);

  typedef enum logic [2:0] {
    WAIT,
    SEARCH,
    PARK,
    SETTLE,
    DONE
  } state_t;

  logic [SYNC_CYCLES-1:0] sync;
  logic                   reset;
  logic [1:0]             gain_meta;
  logic [1:0]             gain_sync;
  logic [1:0]             gain_last;
  logic [3:0]             seg_decoded;
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             bit_index;
  logic                   first_cycle;
  logic                   half_done;
  logic                   keep;
  logic [5:0]             trial_mask;
  logic [5:0]             next_mask;
  logic [5:0]             trim_decided;

  // reset synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[SYNC_CYCLES-2:0], 1'b1};

  assign reset = ~sync[SYNC_CYCLES-1];

  // gain decode
  always_comb
    case (gain_sync)
      2'b00:   seg_decoded = 4'b0001;
      2'b01:   seg_decoded = 4'b0011;
      2'b10:   seg_decoded = 4'b0111;
      default: seg_decoded = 4'b1111;
    endcase

  // synchronise the gain pins
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      gain_meta <= '0;
      gain_sync <= '0;
      gain_last <= '0;
    end else begin
      gain_meta <= gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
    end

  // Take a new gain only after two equal reads, because the two pins of one change can
  // resolve on different cycles and pass through a third code for one cycle.
  always_ff @(posedge clk or posedge reset)
    if (reset)                       seg <= '0;
    else if (gain_sync == gain_last) seg <= seg_decoded;

  // decision of the current bit
  assign keep         = (cmp == CMP_KEEP_LEVEL);
  assign trial_mask   = 6'b000001 << bit_index;
  assign next_mask    = trial_mask >> 1;
  assign trim_decided = keep ? trim : (trim & ~trial_mask);

  // sequence
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state       <= WAIT;
      count       <= '0;
      bit_index   <= 3'd5;
      first_cycle <= 1'b0;
      trim        <= MID_CODE;
      // Calibration holds from reset, so the hold amplifier brings in to ref during the wait.
      cal         <= 1'b1;
      rounding    <= 1'b0;
      ready       <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (count == WAIT_LAST) begin
            state       <= SEARCH;
            count       <= '0;
            bit_index   <= 3'd5;
            first_cycle <= 1'b1;
            trim        <= MID_CODE;
            rounding    <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        SEARCH:
          if (first_cycle) begin
            first_cycle <= 1'b0;
          end else if (bit_index == 3'd0) begin
            state       <= PARK;
            trim        <= trim_decided;
            first_cycle <= 1'b1;
          end else begin
            bit_index   <= bit_index - 1'b1;
            first_cycle <= 1'b1;
            trim        <= trim_decided | next_mask;
          end

        // Reset the comparator once more before the loop closes, so node 1 meets Cc near its run level.
        PARK: begin
          state       <= SETTLE;
          first_cycle <= 1'b0;
          cal         <= 1'b0;
          rounding    <= 1'b0;
        end

        SETTLE:
          if (count == SETTLE_LAST) begin
            state <= DONE;
            ready <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        default: ;
      endcase
    end

  // end comparator reset at the falling edge
  always_ff @(negedge clk or posedge reset)
    if (reset) half_done <= 1'b0;
    else       half_done <= first_cycle;

  // Both terms change on opposite clock edges, so the product cannot glitch.
  assign crst = first_cycle & ~half_done;

endmodule
