// Test sequencer of the Enaquil readout channel.
//
// The sequencer runs a production test through the channel's test mode. For each of LEVELS levels it
// asks the tester for injection level LEVEL, waits for LEVEL_READY, raises INJ and injects one step per
// period, then counts the ones that DOUT gives for CONVERSIONS steps after two uncounted periods. A cycle
// counter locked to PERIOD puts every edge on the 20 ns grid, and each jot's decision is taken at 360 ns
// two periods after its step, in the middle of the microsecond in which DOUT holds it.

module test_sequencer #(
    parameter LEVEL_BITS = 8,
    parameter CONVERSION_BITS = 12
) (
    input  logic                       CLK,
    input  logic                       RST_N,
    input  logic                       PERIOD,
    input  logic                       START,
    input  logic [LEVEL_BITS-1:0]      LEVELS,
    input  logic [CONVERSION_BITS-1:0] CONVERSIONS,
    output logic                       LEVEL_REQ,
    output logic [LEVEL_BITS-1:0]      LEVEL,
    input  logic                       LEVEL_READY,
    output logic                       INJ,
    output logic                       ISTEP,
    input  logic                       DOUT,
    output logic [CONVERSION_BITS-1:0] COUNT,
    output logic                       COUNT_VALID,
    output logic                       BUSY,
    output logic                       DONE
);

  // cycle (value before the edge) at which each edge is made
  localparam [5:0] LAST_CYCLE = 6'd49;
  localparam [5:0] INJ_CYCLE = 6'd3;      // INJ, ISTEP fall and INJ rise at 80 ns
  localparam [5:0] STEP_CYCLE = 6'd23;    // ISTEP rises at 480 ns
  localparam [5:0] SAMPLE_CYCLE = 6'd17;  // DOUT taken at 360 ns
  localparam [5:0] TALLY_CYCLE = 6'd18;   // and added up at 380 ns

  localparam [2:0] IDLE = 3'd0;
  localparam [2:0] REQUEST = 3'd1;
  localparam [2:0] WAIT_READY = 3'd2;
  localparam [2:0] ARM = 3'd3;
  localparam [2:0] INJECT = 3'd4;
  localparam [2:0] DRAIN = 3'd5;

  // reset, asserted at once and released on the clock
  logic [1:0] reset_sync;
  wire        reset_n = reset_sync[1];

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // period phase
  logic [5:0] cycle;
  logic       locked;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      cycle  <= 6'd0;
      locked <= 1'b0;
    end else if (PERIOD) begin
      cycle  <= 6'd1;
      locked <= 1'b1;
    end else begin
      cycle <= (cycle == LAST_CYCLE) ? 6'd0 : cycle + 6'd1;
    end
  end

  wire inj_edge = locked && cycle == INJ_CYCLE;
  wire step_edge = locked && cycle == STEP_CYCLE;
  wire sample_edge = locked && cycle == SAMPLE_CYCLE;
  wire tally_edge = locked && cycle == TALLY_CYCLE;

  // tester inputs
  // START and LEVEL_READY come from the tester, which need not run on CLK, so each passes two flops.
  // The two cycles they add only delay the start of a level, which waits for 80 ns of a period anyway.
  logic [1:0] start_sync;
  logic [1:0] ready_sync;
  logic       start_last;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      start_sync <= 2'b00;
      ready_sync <= 2'b00;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], START};
      ready_sync <= {ready_sync[0], LEVEL_READY};
      start_last <= start_sync[1];
    end
  end

  wire start_rise = start_sync[1] && !start_last;
  wire ready = ready_sync[1];

  // DOUT register
  // DOUT needs no synchroniser. It changes only on STROBE's fall at 860 ns, an edge of the same timing
  // bus, and dout_sample is taken at 360 ns, 500 ns clear of any change on either side.
  logic dout_sample;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) dout_sample <= 1'b0;
    else if (sample_edge) dout_sample <= DOUT;
  end

  // level and injection control
  logic [2:0]                 state;
  logic [LEVEL_BITS-1:0]      next_level;
  logic [CONVERSION_BITS:0]   steps;
  logic [CONVERSION_BITS:0]   steps_per_level;
  logic                       counted_step;
  logic                       last_step;

  assign steps_per_level = CONVERSIONS + 2'd2;
  assign counted_step = steps >= 2;
  assign last_step = steps == steps_per_level - 1'b1;

  // steps in flight, each added up two periods after it
  logic [1:0] pipe_counted;
  logic [1:0] pipe_last;
  logic [CONVERSION_BITS-1:0] ones;
  wire jot_one = pipe_counted[1] && dout_sample;
  wire level_done = tally_edge && pipe_last[1];

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      next_level <= '0;
      steps      <= '0;
      LEVEL_REQ  <= 1'b0;
      LEVEL      <= '0;
      INJ        <= 1'b0;
      ISTEP      <= 1'b0;
      BUSY       <= 1'b0;
      DONE       <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_rise) begin
            next_level <= '0;
            DONE       <= LEVELS == 0;
            BUSY       <= LEVELS != 0;
            state      <= (LEVELS == 0) ? IDLE : REQUEST;
          end

        // A READY left high from the last level must fall before the next request.
        REQUEST:
          if (!ready) begin
            LEVEL_REQ  <= 1'b1;
            LEVEL      <= next_level;
            next_level <= next_level + 1'b1;
            state      <= WAIT_READY;
          end

        WAIT_READY:
          if (ready) begin
            LEVEL_REQ <= 1'b0;
            state     <= ARM;
          end

        ARM:
          if (inj_edge) begin
            INJ   <= 1'b1;
            steps <= '0;
            state <= INJECT;
          end

        INJECT:
          if (step_edge) begin
            ISTEP <= 1'b1;
            steps <= steps + 1'b1;
          end else if (inj_edge) begin
            ISTEP <= 1'b0;
            if (steps == steps_per_level) begin
              INJ   <= 1'b0;
              state <= (next_level == LEVELS) ? DRAIN : REQUEST;
            end
          end

        DRAIN:
          if (level_done) begin
            BUSY  <= 1'b0;
            DONE  <= 1'b1;
            state <= IDLE;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // counting
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      pipe_counted <= 2'b00;
      pipe_last    <= 2'b00;
      ones         <= '0;
      COUNT        <= '0;
      COUNT_VALID  <= 1'b0;
    end else begin
      if (step_edge) begin
        pipe_counted <= {pipe_counted[0], state == INJECT && counted_step};
        pipe_last    <= {pipe_last[0], state == INJECT && last_step};
      end

      if (tally_edge) begin
        COUNT_VALID <= pipe_last[1];
        if (pipe_last[1]) begin
          COUNT <= ones + jot_one;
          ones  <= '0;
        end else begin
          ones <= ones + jot_one;
        end
      end
    end
  end

endmodule
