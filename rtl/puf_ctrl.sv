// Offset search and cell read sequencing for the bakpuf sense amplifier.
`timescale 1ns / 1ps

module puf_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        RD,
  input  logic [3:0]  ADDR,
  input  logic [1:0]  SKEW,
  input  logic        SA,
  output logic        NORM,
  output logic        SKP,
  output logic        SKN,
  output logic [15:0] WL,
  output logic        WLR,
  output logic [4:0]  CODE,
  output logic        CAL,
  output logic        LCLK,
  output logic        DOUT,
  output logic        DVALID,
  output logic        CAL_DONE,
  output logic [4:0]  TRIM
);

  localparam int SETTLE_CYCLES = 16;
  localparam int READS_PER_BIT = 3;

  typedef enum logic [1:0] {
    START  = 2'd0,
    SETTLE = 2'd1,
    SEARCH = 2'd2,
    DONE   = 2'd3
  } phase_t;

  // INPUT CLOCK GATE
  // EN low stops every clock in the block, so power-down draws no switching current. An edge
  // made by EN rising while CLK is high meets the reset release, and the synchroniser below
  // absorbs it.
  logic clk_run;

  assign clk_run = CLK & EN;

  // RESET SYNCHRONISER
  // EN low asserts the reset at once, and release waits two CLK edges.
  logic async_reset_n;
  logic sync_first;
  logic run;

  assign async_reset_n = RST_N & EN;

  always_ff @(posedge clk_run or negedge async_reset_n) begin
    if (!async_reset_n) begin
      sync_first <= 1'b0;
      run        <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run        <= sync_first;
    end
  end

  // CORE CLOCK GATE
  logic core_enable;
  logic core_clk;

  always_latch begin
    if (!async_reset_n)
      core_enable = 1'b0;
    else if (!clk_run)
      core_enable = run;
  end

  assign core_clk = clk_run & core_enable;

  // SEARCH AND READ STATE
  phase_t     phase;
  logic [3:0] count;        // settling cycles, then read steps of one bit
  logic [2:0] bit_index;
  logic [2:0] ones;         // reads of 1 for the bit under test
  logic       cal_read;     // latch evaluates in this cycle for the search
  logic       read_first;   // first cycle of a cell read, latch in reset
  logic       user_read;    // latch evaluates in this cycle for a cell read
  logic       accept;
  logic [2:0] vote;

  assign accept = RD && CAL_DONE && (SKEW != 2'b11) && !read_first;
  assign vote   = ones + {2'b00, SA};

  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      phase     <= START;
      count     <= '0;
      bit_index <= 3'd4;
      ones      <= '0;
      cal_read  <= 1'b0;
      CODE      <= '0;
      WLR       <= 1'b0;
      CAL       <= 1'b0;
      CAL_DONE  <= 1'b0;
    end else begin
      case (phase)
        START: begin
          phase <= SETTLE;
          count <= '0;
          WLR   <= 1'b1;
          CAL   <= 1'b1;
          CODE  <= 5'b10000;
        end

        SETTLE: begin
          count <= count + 4'd1;
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            phase           <= SEARCH;
            count           <= '0;
            bit_index       <= 3'd4;
            ones            <= '0;
            CODE[3'd4]      <= 1'b1;
          end
        end

        SEARCH: begin
          // A search read takes two cycles, as a cell read does, so both decide 75 ns after
          // the bit lines are released: an idle cycle (even count) and a read cycle (odd).
          if (count == 4'(2 * READS_PER_BIT - 1)) begin
            // SA = 1 means side A carries too much, so a majority of 1 clears the bit.
            if (vote >= 3'(READS_PER_BIT / 2 + 1))
              CODE[bit_index] <= 1'b0;
            count    <= '0;
            ones     <= '0;
            cal_read <= 1'b0;
            if (bit_index == 3'd0) begin
              phase    <= DONE;
              WLR      <= 1'b0;
              CAL      <= 1'b0;
              CAL_DONE <= 1'b1;
            end else begin
              bit_index           <= bit_index - 3'd1;
              CODE[bit_index - 1] <= 1'b1;
            end
          end else begin
            count    <= count + 4'd1;
            cal_read <= ~count[0];
            if (count[0])
              ones <= vote;
          end
        end

        default: ;
      endcase
    end
  end

  // CELL READS
  // A read holds its word line for two cycles and the latch decides in the second, 75 ns
  // after the word line rises, because the bit lines settle in about four time constants of
  // their 100 fF. A request in the second cycle is ignored. NORM parks the gate lines on GL
  // between reads once the block is running.
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      WL         <= '0;
      NORM       <= 1'b0;
      SKP        <= 1'b0;
      SKN        <= 1'b0;
      read_first <= 1'b0;
      user_read  <= 1'b0;
      DOUT       <= 1'b0;
      DVALID     <= 1'b0;
    end else begin
      read_first <= accept;
      user_read  <= read_first;
      DVALID     <= user_read;
      if (user_read)
        DOUT <= SA;

      if (accept) begin
        WL   <= 16'd1 << ADDR;
        NORM <= (SKEW == 2'b00);
        SKP  <= (SKEW == 2'b01);
        SKN  <= (SKEW == 2'b10);
      end else if (!read_first) begin
        WL   <= '0;
        NORM <= 1'b1;
        SKP  <= 1'b0;
        SKN  <= 1'b0;
      end
    end
  end

  // LATCH CLOCK GATE
  // The enable is held while CLK is low, and LCLK = CLK | !enable, so an idle
  // latch sits in reset (LCLK high) and only a read cycle has a low phase.
  logic latch_enable;

  always_latch begin
    if (!async_reset_n)
      latch_enable = 1'b0;
    else if (clk_run)
      latch_enable = cal_read | user_read;
  end

  assign LCLK = clk_run | ~latch_enable;

  assign TRIM = CODE;

endmodule
