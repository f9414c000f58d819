// Offset search, cell reads, enrolment and key read-out for the bakpuf sense amplifier.
`timescale 1ns / 1ps

module puf_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        RD,
  input  logic [3:0]  ADDR,
  input  logic [1:0]  SKEW,
  input  logic        ENROL,
  input  logic        KEYRD,
  input  logic        LOCK,
  input  logic [15:0] MASK_IN,
  input  logic        SA,
  output logic        NORM,
  output logic        SKP,
  output logic        SKN,
  output logic [15:0] WL,
  output logic        WLR,
  output logic        WLX,
  output logic [4:0]  CODE,
  output logic        CAL,
  output logic        END,
  output logic        LCLK,
  output logic        DOUT,
  output logic        DVALID,
  output logic        CAL_DONE,
  output logic [4:0]  TRIM,
  output logic [15:0] MASK,
  output logic        ENROL_DONE,
  output logic [15:0] KEY,
  output logic        KEY_VALID,
  output logic        REFUSED,
  output logic        CAL_FAIL
);

  localparam int SETTLE_CYCLES = 16;
  localparam int VOTED_BITS    = 2;    // low bits decided by three reads, the rest by one

  typedef enum logic [2:0] {
    START  = 3'd0,
    SETTLE = 3'd1,
    SEARCH = 3'd2,
    CHECK  = 3'd3,
    DONE   = 3'd4
  } phase_t;

  // INPUT CLOCK GATE
  // EN is a static power-down control, so a plain AND stops every clock in the block and the
  // clock-gate cells below see no edge in power-down. An edge made by EN rising while CLK is
  // high meets the reset release, and the synchroniser absorbs it.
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

  // STATE
  phase_t      phase;
  logic [3:0]  count;         // settling cycles, then read steps of one bit
  logic [2:0]  bit_index;
  logic [2:0]  ones;          // reads of 1 for the bit under test
  logic        exchanged;     // second search, reference pair read exchanged
  logic [4:0]  straight_code; // result of the first search
  logic        cal_read;      // latch evaluates in this cycle for the search
  logic        read_first;    // first cycle of a cell read, latch in reset
  logic        user_read;     // latch evaluates in this cycle for a cell read
  logic        busy;          // enrolment or key read under way
  logic        enrolling;     // the command under way is an enrolment
  logic [4:0]  cell_index;    // next cell of the command, 16 once every cell is taken
  logic        minus;         // next enrolment read is the one at -s
  logic        plus_bit;      // result of the read at +s

  // REQUESTS
  // A raw read is taken while RD is high, and ENROL or KEYRD only at its rising edge, seen
  // against a copy of the pin from the last core clock edge, so a held request runs once.
  // Either needs the read engine free. A raw read accepted in the same cycle wins, a command
  // edge with the other command pin high is refused, and LOCK refuses raw reads and ENROL.
  logic       enrol_last;
  logic       keyrd_last;
  logic       enrol_rise;
  logic       keyrd_rise;
  logic       ready;
  logic       accept;
  logic       command;
  logic       refuse;
  logic       advance;
  logic       issue;
  logic       finish;
  logic       engine_read;
  logic [3:0] read_cell;
  logic [1:0] read_skew;
  logic [2:0] vote;
  logic       voted;
  logic [3:0] last_count;
  logic       majority;
  logic [4:0] decided_code;
  logic [5:0] code_sum;
  logic       at_end;

  assign enrol_rise = ENROL && !enrol_last;
  assign keyrd_rise = KEYRD && !keyrd_last;
  assign ready      = CAL_DONE && !CAL_FAIL && !read_first && !busy;

  assign accept  = RD && ready && (SKEW != 2'b11) && !LOCK;
  assign command = ready && !accept && ((enrol_rise && !KEYRD && !LOCK) || (keyrd_rise && !ENROL));
  assign refuse  = (RD && (LOCK || CAL_FAIL || SKEW == 2'b11)) || ((enrol_rise || keyrd_rise) && !command);

  // Enrolment reads follow each other every two cycles. A key read waits for each result,
  // which is shifted into KEY, before it looks at the next cell's bit in KEY[0].
  assign advance = busy && !cell_index[4] && !read_first && (enrolling || !user_read);
  assign issue   = advance && (enrolling || KEY[0]);
  assign finish  = busy && cell_index[4] && !read_first && !user_read;

  assign engine_read = accept || issue;
  assign read_cell   = busy ? cell_index[3:0] : ADDR;
  assign read_skew   = busy ? (enrolling ? {minus, !minus} : 2'b00) : SKEW;

  // SEARCH ARITHMETIC
  // The two codes are added in six bits. Their mean is the sum shifted right, rounded up, with
  // CAL as its half LSB, so an odd sum falls exactly half-way through CAL's unit.
  assign vote           = ones + {2'b00, SA};
  assign voted          = (phase == CHECK) || (bit_index < 3'(VOTED_BITS));
  assign last_count     = voted ? 4'd5 : 4'd1;
  assign majority       = voted ? (vote >= 3'd2) : (vote >= 3'd1);
  assign code_sum       = {1'b0, straight_code} + {1'b0, decided_code};
  assign at_end         = (code_sum == 6'd0) || (code_sum == 6'd62);

  always_comb begin
    decided_code = CODE;
    // SA = 1 means side A carries too much, so a majority of 1 clears the bit.
    if (majority)
      decided_code[bit_index] = 1'b0;
  end

  // CORE CLOCK GATE
  // The core clock runs only while a search, a command or a read is pending, RD is high, or
  // ENROL or KEYRD differs from its copy. The last keeps the clock running until the copy has
  // followed a request's fall as well as its rise, or the next rise would be missed. The cell
  // latches the enable while CLK is low.
  logic core_enable;
  logic core_clk;

  assign core_enable = run && ((phase != DONE) || read_first || user_read || DVALID || busy
                               || RD || (ENROL != enrol_last) || (KEYRD != keyrd_last));

  sky130_fd_sc_hd__dlclkp_1 core_gate (.CLK(clk_run), .GATE(core_enable), .GCLK(core_clk));

  // SEARCH
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      phase         <= START;
      count         <= '0;
      bit_index     <= 3'd4;
      ones          <= '0;
      cal_read      <= 1'b0;
      exchanged     <= 1'b0;
      straight_code <= '0;
      CODE          <= '0;
      WLR           <= 1'b0;
      WLX           <= 1'b0;
      CAL           <= 1'b0;
      END           <= 1'b0;
      CAL_DONE      <= 1'b0;
      CAL_FAIL      <= 1'b0;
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
            phase     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd4;
            ones      <= '0;
          end
        end

        SEARCH: begin
          // A search read takes two cycles, as a cell read does, so both decide 75 ns after
          // the bit lines are released: an idle cycle (even count) and a read cycle (odd).
          if (count == last_count) begin
            CODE     <= decided_code;
            count    <= '0;
            ones     <= '0;
            cal_read <= 1'b0;
            if (bit_index != 3'd0) begin
              bit_index           <= bit_index - 3'd1;
              CODE[bit_index - 1] <= 1'b1;
            end else if (!exchanged) begin
              // The exchanged search starts at once. The bit lines settle in its first read's
              // idle cycle, as they do for a cell read.
              exchanged     <= 1'b1;
              straight_code <= decided_code;
              bit_index     <= 3'd4;
              CODE          <= 5'b10000;
              WLR           <= 1'b0;
              WLX           <= 1'b1;
            end else begin
              CODE <= 5'((code_sum + 6'd1) >> 1);
              CAL  <= code_sum[0];
              if (at_end) begin
                phase <= CHECK;
                END   <= 1'b1;
              end else begin
                phase    <= DONE;
                WLX      <= 1'b0;
                CAL_DONE <= 1'b1;
              end
            end
          end else begin
            count    <= count + 4'd1;
            cal_read <= ~count[0];
            if (count[0])
              ones <= vote;
          end
        end

        CHECK: begin
          // END moves the trim one LSB past the end in use. A majority that still reads the
          // wrong way (0 at code 31, 1 at code 0) leaves an offset outside the trim range.
          if (count == last_count) begin
            phase    <= DONE;
            count    <= '0;
            ones     <= '0;
            cal_read <= 1'b0;
            WLX      <= 1'b0;
            END      <= 1'b0;
            CAL_DONE <= 1'b1;
            CAL_FAIL <= majority != CODE[4];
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

  // REQUEST EDGES AND REFUSAL
  // A refusal in the same cycle as an accepted request still sets REFUSED.
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      enrol_last <= 1'b0;
      keyrd_last <= 1'b0;
      REFUSED    <= 1'b0;
    end else begin
      enrol_last <= ENROL;
      keyrd_last <= KEYRD;
      if (refuse)
        REFUSED <= 1'b1;
      else if (accept || command)
        REFUSED <= 1'b0;
    end
  end

  // CELL READS
  // A read holds its word line for two cycles and the latch decides in the second, 75 ns
  // after the word line rises, because the bit lines settle in about four time constants of
  // their 100 fF. A request in the second cycle is ignored. NORM parks the gate lines on GL
  // between reads once the block is running. Reads made for a command give no DVALID.
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      read_first <= 1'b0;
      user_read  <= 1'b0;
      DOUT       <= 1'b0;
      DVALID     <= 1'b0;
    end else begin
      read_first <= engine_read;
      user_read  <= read_first;
      DVALID     <= user_read && !busy;
      if (user_read && !busy)
        DOUT <= SA;
    end
  end

  // WORD LINES AND GATE SELECTS
  // These hold through a read's second cycle, so their clock is gated off there.
  logic select_clk;

  sky130_fd_sc_hd__dlclkp_1 select_gate (.CLK(core_clk), .GATE(!read_first), .GCLK(select_clk));

  always_ff @(posedge select_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      WL   <= '0;
      NORM <= 1'b0;
      SKP  <= 1'b0;
      SKN  <= 1'b0;
    end else begin
      WL   <= engine_read ? 16'd1 << read_cell : '0;
      NORM <= !engine_read || (read_skew == 2'b00);
      SKP  <= engine_read && (read_skew == 2'b01);
      SKN  <= engine_read && (read_skew == 2'b10);
    end
  end

  // COMMANDS
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      busy        <= 1'b0;
      enrolling   <= 1'b0;
      cell_index  <= '0;
      minus       <= 1'b0;
      plus_bit    <= 1'b0;
      ENROL_DONE  <= 1'b0;
      KEY_VALID   <= 1'b0;
    end else begin
      if (command) begin
        busy        <= 1'b1;
        enrolling   <= ENROL;
        cell_index  <= '0;
        minus       <= 1'b0;
        if (ENROL)
          ENROL_DONE <= 1'b0;
        else
          KEY_VALID <= 1'b0;
      end

      if (finish) begin
        busy <= 1'b0;
        if (enrolling)
          ENROL_DONE <= 1'b1;
        else
          KEY_VALID <= 1'b1;
      end

      if (advance) begin
        if (enrolling && !minus) begin
          minus <= 1'b1;
        end else begin
          minus      <= 1'b0;
          cell_index <= cell_index + 5'd1;
        end
      end

      // the read at +s decides in its second cycle, and SKP stays set until its result is taken
      if (SKP)
        plus_bit <= SA;
    end
  end

  // MASK AND KEY REGISTERS
  // Both shift down from bit 15, MASK once for each cell's read at -s with 1 when the two
  // reads agree, KEY once for each cell with its result or with 0 for a dropped cell. A key
  // read first loads KEY with MASK_IN. Each has its own clock-gate cell, so neither needs a
  // hold path.
  logic mask_shift;
  logic key_shift;
  logic mask_clk;
  logic key_clk;

  assign mask_shift = busy && enrolling && user_read && SKN;
  assign key_shift  = (command && KEYRD) || (busy && !enrolling && (user_read || (advance && !KEY[0])));

  sky130_fd_sc_hd__dlclkp_1 mask_gate (.CLK(core_clk), .GATE(mask_shift), .GCLK(mask_clk));
  sky130_fd_sc_hd__dlclkp_1 key_gate (.CLK(core_clk), .GATE(key_shift), .GCLK(key_clk));

  always_ff @(posedge mask_clk or negedge async_reset_n) begin
    if (!async_reset_n)
      MASK <= '0;
    else
      MASK <= {plus_bit ~^ SA, MASK[15:1]};
  end

  always_ff @(posedge key_clk or negedge async_reset_n) begin
    if (!async_reset_n)
      KEY <= '0;
    else if (!busy)
      KEY <= MASK_IN;
    else
      KEY <= {user_read & SA, KEY[15:1]};
  end

  // LATCH CLOCK GATE
  // LCLK is low only in the low phase of a read cycle. The clock-gate cell runs on the
  // inverted clock, so it takes its enable while CLK is high. It has no reset, and if EN
  // falls while CLK is low with the enable set it holds GCLK high through power-down. The
  // NAND forces LCLK high from the synchroniser's first stage, which is cleared at once by
  // the reset and set only at the first clock edge after release, when GCLK is already low.
  // EN goes straight into the NAND as well. EN falling while CLK is high in a read's second
  // cycle raises GCLK at once, before the reset has cleared the first stage, and without
  // this input LCLK would give the latch a runt decision.
  logic latch_enable;
  logic clk_run_n;
  logic latch_gclk;

  assign latch_enable = cal_read | user_read;
  assign clk_run_n    = ~clk_run;

  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk_run_n), .GATE(latch_enable), .GCLK(latch_gclk));

  assign LCLK = ~(latch_gclk & sync_first & EN);

  assign TRIM = CODE;

endmodule
