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
      sync_first <= async_reset_n;   // high whenever it clocks, and needs no tie cell
      run        <= sync_first;
    end
  end

  // STATE
  // The calibration phase is read from the outputs: WLR in the settle and the straight search,
  // WLX in the exchanged search and the end check, END in the end check and CAL_DONE after.
  logic [2:1]  count;         // read cycles of one bit, above user_read as bit 0
  logic        last_read;     // result of the last read
  logic        user_read;     // latch evaluates in this cycle
  logic        read_first;    // first cycle of a cell read, latch in reset
  logic        busy;          // enrolment or key read under way
  logic        enrolling;     // the command under way is an enrolment
  logic [4:0]  index;         // settle cycles, then the straight code, then the next cell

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

  assign enrol_rise = ENROL && !enrol_last;
  assign keyrd_rise = KEYRD && !keyrd_last;
  assign ready      = !(!CAL_DONE || CAL_FAIL || read_first || busy);

  assign accept  = RD && ready && (SKEW != 2'b11) && !LOCK;
  assign command = ready && !(RD && (SKEW != 2'b11) && !LOCK)
                   && ((enrol_rise && !KEYRD && !LOCK) || (keyrd_rise && !ENROL));
  assign refuse  = (RD && (LOCK || CAL_FAIL || SKEW == 2'b11)) || ((enrol_rise || keyrd_rise) && !command);

  // Enrolment reads follow each other every two cycles. A key read waits for each result,
  // which is shifted into KEY, before it looks at the next cell's bit in KEY[0]. SKP holds
  // from an enrolment's read at +s until its read at -s is issued, so it marks that read.
  assign advance = busy && !index[4] && !read_first && (enrolling || !user_read);
  assign issue   = advance && (enrolling || KEY[0]);
  assign finish  = busy && index[4] && !(read_first || user_read);

  assign engine_read = accept || issue;
  assign read_cell   = busy ? index[3:0] : ADDR;   // unused, but removing it moves the mapped count from 300 to 305 cells
  assign read_skew   = busy ? (enrolling ? {SKP, !SKP} : 2'b00) : SKEW;

  // SEARCH CONTROL
  // The bit under test is the lowest set bit of CODE. Bits 1 and 0 and the end check are
  // decided by three reads, the rest by one. A search read takes an idle cycle and a read
  // cycle with user_read set, as a cell read does, so both decide 75 ns after the bit lines
  // are released.
  logic       starting;
  logic       settling;
  logic       searching;
  logic       voted;
  logic       decide;
  logic       majority;
  logic [4:0] probe;
  logic [4:0] decided_code;
  logic       empty;

  assign starting  = !WLR && !WLX && !CAL_DONE;
  assign settling  = WLR && !index[4];
  assign searching = !starting && !settling && !CAL_DONE;
  assign voted     = END || (CODE[1:0] != 2'b00);
  assign decide    = user_read && searching && (count[2] || !voted);

  // SA = 1 means side A carries too much, so a majority of 1 clears the bit. The count skips
  // from 3 to 6 when the first two reads agree, and the second read is then the majority.
  assign majority     = (count[2] && count[1]) ? last_read : SA;
  assign probe        = CODE & ~(CODE - 5'd1);
  assign empty        = CODE == 5'd0;
  assign decided_code = CODE & ~(probe & {5{majority}});

  // MEAN OF THE TWO CODES
  // The straight code waits in index. The mean is their sum shifted right, rounded up, with
  // CAL as its half LSB, so an odd sum falls exactly half-way through CAL's unit. The last
  // decision has CODE[0] set, so the exchanged code's LSB is !majority.
  logic [4:0] mean;
  logic [5:0] sum;
  logic       at_end;

  assign sum    = index + {CODE[4:1], !majority} + 6'd1;
  assign mean   = sum[5:1];
  assign at_end = (index == 5'd0 && CODE[4:1] == 4'd0 && majority)
                  || (index == 5'd31 && CODE[4:1] == 4'hf && !majority);

  // CORE CLOCK GATE
  // The core clock runs only while a search, a command or a read is pending, RD is high, or
  // ENROL or KEYRD differs from its copy. The last keeps the clock running until the copy has
  // followed a request's fall as well as its rise, or the next rise would be missed. The cell
  // latches the enable while CLK is low.
  logic core_enable;
  logic core_clk;

  assign core_enable = run && (!CAL_DONE || read_first || user_read || DVALID || busy
                               || RD || (ENROL != enrol_last) || (KEYRD != keyrd_last));

  sky130_fd_sc_hd__dlclkp_1 core_gate (.CLK(clk_run), .GATE(core_enable), .GCLK(core_clk));

  // SEARCH
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      count      <= '0;
      last_read  <= 1'b0;
      CODE       <= '0;
      WLR        <= 1'b0;
      WLX        <= 1'b0;
      CAL        <= 1'b0;
      END        <= 1'b0;
      CAL_DONE   <= 1'b0;
      CAL_FAIL   <= 1'b0;
    end else begin
      if (searching && !decide)
        count <= (count + {1'b0, user_read}) | {1'b0, count[1] && last_read == SA};
      else
        count <= '0;

      // an enrolment's read at -s finds the result of its read at +s here
      if (user_read)
        last_read <= SA;

      if (starting) begin
        WLR  <= 1'b1;
        CAL  <= 1'b1;
      end

      // a clear CODE takes its first trial code here as well
      if (starting || (decide && !END && !CODE[0]))
        CODE <= decided_code | {empty, probe[4:1]};

      if (decide) begin
        if (END) begin
          // END moves the trim one LSB past the end in use. A majority that still reads the
          // wrong way (0 at code 31, 1 at code 0) leaves an offset outside the trim range.
          WLX      <= 1'b0;
          END      <= 1'b0;
          CAL_DONE <= 1'b1;
          CAL_FAIL <= majority != CODE[4];
        end else if (!CODE[0]) begin
          // the next trial code is set above
        end else if (!WLX) begin
          // The exchanged search starts at once. The bit lines settle in its first read's
          // idle cycle, as they do for a cell read.
          CODE <= 5'b10000;
          WLR  <= 1'b0;
          WLX  <= 1'b1;
        end else begin
          CODE <= mean;
          CAL  <= index[0] == majority;
          if (at_end) begin
            END <= 1'b1;
          end else begin
            WLX      <= 1'b0;
            CAL_DONE <= 1'b1;
          end
        end
      end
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
      REFUSED    <= refuse || (REFUSED && !accept && !command);
    end
  end

  // CELL READS
  // A read holds its word line for two cycles and the latch decides in the second, 75 ns
  // after the word line rises, because the bit lines settle in about four time constants of
  // their 100 fF. A request in the second cycle is ignored. NORM parks the gate lines on GL
  // between reads once the block is running. Reads for a command or a search give no DVALID.
  always_ff @(posedge core_clk or negedge async_reset_n) begin
    if (!async_reset_n) begin
      read_first <= 1'b0;
      user_read  <= 1'b0;
      DOUT       <= 1'b0;
      DVALID     <= 1'b0;
    end else begin
      read_first <= engine_read;
      user_read  <= read_first || (searching && !decide && !user_read);
      DVALID     <= user_read && !busy && !searching;
      if (user_read && !busy && !searching)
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
      WL   <= busy ? (issue ? 16'd1 << index[3:0] : '0) : (accept ? 16'd1 << ADDR : '0);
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
      index       <= '0;
      ENROL_DONE  <= 1'b0;
      KEY_VALID   <= 1'b0;
    end else begin
      if (command) begin
        busy        <= 1'b1;
        enrolling   <= ENROL;
        index       <= '0;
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

      if (advance && !(enrolling && !SKP))
        index <= index + 5'd1;

      // the settle counts in index, which then holds the straight code until a command
      if (settling)
        index <= index + 5'd1;
      if (decide && CODE[0] && !WLX)
        index <= {CODE[4:1], !majority};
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

  assign mask_shift = busy && user_read && SKN;
  assign key_shift  = (command && !ENROL) || (busy && !enrolling && (user_read || (advance && !KEY[0])));

  sky130_fd_sc_hd__dlclkp_1 mask_gate (.CLK(core_clk), .GATE(mask_shift), .GCLK(mask_clk));
  sky130_fd_sc_hd__dlclkp_1 key_gate (.CLK(core_clk), .GATE(key_shift), .GCLK(key_clk));

  always_ff @(posedge mask_clk or negedge async_reset_n) begin
    if (!async_reset_n)
      MASK <= '0;
    else
      MASK <= {last_read ~^ SA, MASK[15:1]};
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

  assign latch_enable = user_read;
  assign clk_run_n    = ~clk_run;

  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk_run_n), .GATE(latch_enable), .GCLK(latch_gclk));

  assign LCLK = ~(latch_gclk & sync_first & EN);

  assign TRIM = CODE;

endmodule
