// Calibration of the DCO code against the 32.768 kHz reference, run on lo_div8.
module cal_fsm #(
    parameter int TARGET = 1530,
    parameter int TOLERANCE = 3,
    parameter int CAL_CYCLES = 64
) (
    input  logic       clk,       // lo_div8
    input  logic       rst_n,
    input  logic       ref_32k,
    input  logic       wake,
    output logic [5:0] coarse,
    output logic [4:0] fine,
    output logic       div_en,
    output logic       settle,
    output logic       cal_done,
    output logic       cal_error,
    output logic       wake_out
);

  localparam int WAIT_PERIODS = 2;
  localparam logic [11:0] COUNT_MAX = 12'hfff;
  localparam logic [11:0] GOAL = 12'(TARGET);
  localparam logic [10:0] FIRST_PROBE = 11'b100_0000_0000;  // coarse bit 5

  typedef enum logic [2:0] {
    WAIT,
    BITS,
    NEIGHBOUR,
    RECOUNT,
    SETTLE,
    DONE,
    FAILED
  } state_t;

  state_t state;
  logic   finished;

  assign finished = (state == DONE) || (state == FAILED);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REFERENCE SYNCHRONISER AND EDGE
  // The stages reset high, so a reference that is high at release gives no edge until it has been low.
  logic [2:0] ref_sync;
  logic       ref_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ref_sync <= 3'b111;
    else if (!finished) ref_sync <= {ref_sync[1:0], ref_32k};

  assign ref_rise = ref_sync[1] && !ref_sync[2];

  // TRIAL COUNT AND ITS DISTANCE FROM THE TARGET
  // The counter starts at 1 on the edge that opens a trial, so on the closing edge it holds the number of
  // lo_div8 periods between the two edges. The distance |counter - TARGET| and the side of the target are
  // kept beside it, step by step, so that no subtractor lies on the decision path.
  logic [11:0] counter;
  logic [11:0] distance;
  logic        over;          // counter above the target
  logic        open_trial;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      counter  <= '0;
      distance <= GOAL;
      over     <= 1'b0;
    end else if (open_trial) begin
      counter  <= 12'd1;
      distance <= GOAL - 12'd1;
      over     <= 1'b0;
    end else if (!finished && counter != COUNT_MAX) begin
      counter <= counter + 12'd1;
      if (over) distance <= distance + 12'd1;
      else if (distance == 12'd0) begin
        distance <= 12'd1;
        over     <= 1'b1;
      end else distance <= distance - 12'd1;
    end

  // SEARCH
  // probe marks the code bit under trial: bits 10 to 5 are coarse 5 to 0, bits 4 to 0 fine 4 to 0.
  logic [10:0] probe;
  logic [10:0] code_kept;
  logic [11:0] kept_distance;  // distance of the last trial that kept its bit
  logic [1:0]  waited;
  logic        restarted;      // one restart at most

  assign code_kept = over ? {coarse, fine} & ~probe : {coarse, fine};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= WAIT;
      coarse        <= 6'b100000;  // the first trial's code, so that the first count starts on a steady clock
      fine          <= '0;
      probe         <= FIRST_PROBE;
      kept_distance <= GOAL;
      waited        <= '0;
      restarted     <= 1'b0;
      div_en        <= 1'b1;
      settle        <= 1'b1;
      cal_done      <= 1'b0;
      cal_error     <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (ref_rise) begin
            waited <= waited + 2'd1;
            if (waited == 2'(WAIT_PERIODS)) state <= BITS;
          end

        BITS:
          if (ref_rise) begin
            if (!over) kept_distance <= distance;
            probe <= probe >> 1;
            if (!probe[0]) {coarse, fine} <= code_kept | (probe >> 1);
            else if (code_kept[4:0] != 5'd31) begin
              {coarse, fine} <= code_kept + 11'd1;
              state          <= NEIGHBOUR;
            end else begin
              {coarse, fine} <= code_kept;
              state          <= RECOUNT;
            end
          end

        // NEAREST OF TWO, A TIE KEEPING THE LOWER CODE
        NEIGHBOUR:
          if (ref_rise) begin
            if (distance < kept_distance) kept_distance <= distance;
            else fine <= fine - 5'd1;
            state <= RECOUNT;
          end

        RECOUNT:
          if (ref_rise) begin
            if (distance <= 12'(TOLERANCE)) begin
              state  <= SETTLE;
              settle <= 1'b0;
            end else if (restarted) begin
              state     <= FAILED;
              div_en    <= 1'b0;
              cal_error <= 1'b1;
            end else begin
              state         <= BITS;
              restarted     <= 1'b1;
              coarse        <= 6'b100000;
              fine          <= '0;
              probe         <= FIRST_PROBE;
              kept_distance <= GOAL;
            end
          end

        // The settle switches open here; the clock runs for CAL_CYCLES more edges before it stops.
        SETTLE:
          if (counter == 12'(CAL_CYCLES)) begin
            state    <= DONE;
            div_en   <= 1'b0;
            cal_done <= 1'b1;
          end

        default: ;
      endcase
    end

  // Every search edge opens a trial, and the fall of settle opens the settling count.
  assign open_trial = ref_rise && (state == BITS || state == NEIGHBOUR || state == RECOUNT ||
                                   (state == WAIT && waited == 2'(WAIT_PERIODS)));

  assign wake_out = wake && cal_done;

endmodule
