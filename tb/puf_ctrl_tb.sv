// Self-checking testbench of puf_ctrl around a behavioural column and sense amplifier.
`timescale 1ns / 1ps

module puf_ctrl_tb;

  localparam real PERIOD_NS   = 50.0;
  localparam real LSB_MV      = 1.0;    // one code step at the cell gates
  localparam real SKEW_MV     = 30.0;
  localparam int  CAL_LIMIT   = 49;

  // DUT PORTS
  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        rd;
  logic [3:0]  addr;
  logic [1:0]  skew;
  logic        sa;
  logic        norm, skp, skn, wlr, cal, lclk, dout, dvalid, cal_done;
  logic [15:0] wl;
  logic [4:0]  code, trim;

  puf_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .RD(rd), .ADDR(addr), .SKEW(skew), .SA(sa),
    .NORM(norm), .SKP(skp), .SKN(skn), .WL(wl), .WLR(wlr), .CODE(code), .CAL(cal),
    .LCLK(lclk), .DOUT(dout), .DVALID(dvalid), .CAL_DONE(cal_done), .TRIM(trim)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // COLUMN AND AMPLIFIER MODEL
  real cell_mv [16];
  real ref_mv;              // reference pair offset
  real amp_mv;              // amplifier offset before trim
  real noise_mv;            // rms noise of one decision
  int  noise_seed;
  int  failures = 0;
  int  unknown_after_reset = 0;
  int  evaluations = 0;

  function automatic real dac_mv(input logic [4:0] value, input logic cal_on);
    dac_mv = (real'(value) - 15.5) * LSB_MV - (cal_on ? 0.5 * LSB_MV : 0.0);
  endfunction

  function automatic real skew_of(input logic [1:0] value);
    case (value)
      2'b01:   skew_of = SKEW_MV;
      2'b10:   skew_of = -SKEW_MV;
      default: skew_of = 0.0;
    endcase
  endfunction

  function automatic int ideal_code(input real offset_mv);
    real target;
    target = 15.5 - offset_mv / LSB_MV;
    if (target < 0.0) ideal_code = 0;
    else if (target > 31.0) ideal_code = 31;
    else ideal_code = $rtoi(target + 0.5);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // The latch decides on the falling edge of LCLK and holds until the next one.
  initial sa = 1'bx;

  always @(negedge lclk) begin
    real gate_mv, total_mv;
    int  lines;
    evaluations++;
    lines = $countones(wl) + (wlr ? 1 : 0);
    if (lines != 1)
      fail($sformatf("latch evaluated with %0d word lines on", lines));
    if ((norm + skp + skn) != 1)
      fail($sformatf("latch evaluated with mux selects %b%b%b", norm, skp, skn));
    gate_mv = norm ? 0.0 : (skp ? SKEW_MV : -SKEW_MV);
    if (wlr)
      total_mv = ref_mv;
    else
      total_mv = cell_mv[$clog2(wl)];
    total_mv = total_mv + amp_mv + gate_mv + dac_mv(code, cal);
    if (noise_mv > 0.0)
      total_mv = total_mv + noise_mv * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
    #3 sa = (total_mv > 0.0);
  end

  // PROTOCOL MONITORS
  always @(wl or wlr) begin
    #0;
    if (($countones(wl) + (wlr ? 1 : 0)) > 1)
      fail($sformatf("word lines %b and reference %b on together", wl, wlr));
  end

  always @(trim or code)
    if (trim !== code) fail("TRIM differs from CODE");

  logic reset_seen = 1'b0;

  always @(clk) begin
    #1;
    if (reset_seen && ^{norm, skp, skn, wl, wlr, code, cal, lclk, dout, dvalid, cal_done, trim} === 1'bx) begin
      unknown_after_reset++;
      $display("UNKNOWN at %0t ns: outputs %b %b %b %b %b %b %b %b %b %b %b", $time,
               norm, skp, skn, wl, wlr, code, cal, lclk, dout, dvalid, cal_done);
    end
  end

  // STIMULUS HELPERS
  task automatic idle_inputs();
    rd   = 1'b0;
    addr = 4'd0;
    skew = 2'b00;
  endtask

  task automatic set_offsets(input real amp, input real reference, input int seed);
    int  i;
    real magnitude;
    amp_mv = amp;
    ref_mv = reference;
    for (i = 0; i < 16; i++) begin
      // spread of both signs, none closer to the threshold than 3 mV, skewed reads included
      magnitude  = 3.0 + 4.0 * real'(i);
      if (magnitude > SKEW_MV - 4.0)
        magnitude = magnitude + 8.0;
      cell_mv[i] = (i % 2 ? -1.0 : 1.0) * magnitude + ((seed % 3) - 1) * 0.5;
    end
  endtask

  task automatic check_powered_down(input string where);
    if (wl !== 16'd0 || wlr !== 1'b0 || norm !== 1'b0 || skp !== 1'b0 || skn !== 1'b0)
      fail($sformatf("%s: word line or mux select on while held in reset", where));
    if (cal_done !== 1'b0 || cal !== 1'b0 || dvalid !== 1'b0)
      fail($sformatf("%s: CAL_DONE, CAL or DVALID set while held in reset", where));
    if (lclk !== 1'b1)
      fail($sformatf("%s: LCLK not held high while held in reset", where));
  endtask

  // Counts rising edges from the start until CAL_DONE, checking WLR, CAL and NORM on the way.
  task automatic wait_calibration(input string where, output int cycles);
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles >= 4 && cal_done !== 1'b1) begin
        if (wlr !== 1'b1 || cal !== 1'b1 || norm !== 1'b1)
          fail($sformatf("%s: WLR, CAL or NORM low during the search (cycle %0d)", where, cycles));
        if (wl !== 16'd0)
          fail($sformatf("%s: cell word line on during the search", where));
        if (dvalid !== 1'b0)
          fail($sformatf("%s: DVALID during the search", where));
      end
    end
    if (cycles > CAL_LIMIT)
      fail($sformatf("%s: CAL_DONE after %0d cycles", where, cycles));
    #1;
    if (wlr !== 1'b0 || cal !== 1'b0)
      fail($sformatf("%s: WLR or CAL still on after CAL_DONE", where));
  endtask

  task automatic check_code(input string where, input bit noisy);
    int  ideal;
    real residual;
    ideal    = ideal_code(amp_mv + ref_mv);
    residual = amp_mv + ref_mv + dac_mv(code, 1'b0);
    if (noisy) begin
      if (int'(code) - ideal > 1 || ideal - int'(code) > 1)
        fail($sformatf("%s: code %0d, ideal %0d", where, code, ideal));
    end else if (ideal > 0 && ideal < 31) begin
      if (residual > 0.5 * LSB_MV + 1e-9 || residual < -0.5 * LSB_MV - 1e-9)
        fail($sformatf("%s: code %0d leaves %f mV, ideal %0d", where, code, residual, ideal));
    end else if (int'(code) != ideal) begin
      fail($sformatf("%s: code %0d at the end of the range, ideal %0d", where, code, ideal));
    end
  endtask

  task automatic reset_and_calibrate(input string where, input bit noisy);
    int cycles;
    @(negedge clk);
    rst_n = 1'b0;
    idle_inputs();
    repeat (3) @(negedge clk);
    check_powered_down(where);
    rst_n = 1'b1;
    wait_calibration(where, cycles);
    check_code(where, noisy);
  endtask

  // Reads of every cell at one skew, back to back with RD held high, refused ones mixed in.
  // A read takes two cycles, and a request in its second cycle must be ignored.
  task automatic read_cells(input string where, input logic [1:0] skew_value, input bit mix_refused);
    int  i, requests, issued, valid_seen;
    bit  expect_dout;
    int  pending_addr;
    bit  pending;
    pending    = 0;
    valid_seen = 0;
    issued     = 0;
    requests   = 16 + (mix_refused ? 4 : 0);
    for (i = 0; i <= requests; i++) begin
      // FIRST CYCLE
      @(negedge clk);
      if (i < requests) begin
        rd = 1'b1;
        if (mix_refused && i % 5 == 4) begin
          addr = 4'(i);
          skew = 2'b11;
        end else begin
          addr = 4'(issued);
          skew = skew_value;
          issued++;
        end
      end else begin
        idle_inputs();
      end

      @(posedge clk);
      #1;
      // result of the previous request, two edges after it was taken
      if (pending) begin
        expect_dout = (cell_mv[pending_addr] + amp_mv + skew_of(skew_value) + dac_mv(code, 1'b0)) > 0.0;
        if (dvalid !== 1'b1)
          fail($sformatf("%s: no DVALID for cell %0d", where, pending_addr));
        else if (dout !== expect_dout)
          fail($sformatf("%s: cell %0d read %b, expected %b", where, pending_addr, dout, expect_dout));
        valid_seen++;
      end else if (dvalid !== 1'b0) begin
        fail($sformatf("%s: DVALID without an accepted read", where));
      end

      // word line and mux set at this edge
      pending = rd && skew != 2'b11;
      if (pending) begin
        pending_addr = addr;
        if (wl !== (16'd1 << addr) || wlr !== 1'b0)
          fail($sformatf("%s: word lines %b for cell %0d", where, wl, addr));
        if (norm !== (skew == 2'b00) || skp !== (skew == 2'b01) || skn !== (skew == 2'b10))
          fail($sformatf("%s: mux selects %b%b%b for skew %b", where, norm, skp, skn, skew));
      end else begin
        if (wl !== 16'd0)
          fail($sformatf("%s: word line %b on for a refused or idle cycle", where, wl));
        if (skp !== 1'b0 || skn !== 1'b0)
          fail($sformatf("%s: skew select on for a refused or idle cycle", where));
      end

      // SECOND CYCLE
      // Another cell is requested while a read is under way, and nothing may change.
      @(negedge clk);
      if (pending) begin
        addr = pending_addr ^ 4'b0101;
        skew = skew_value == 2'b00 ? 2'b01 : 2'b00;
      end else begin
        idle_inputs();
      end
      @(posedge clk);
      #1;
      if (dvalid !== 1'b0)
        fail($sformatf("%s: DVALID one cycle after a request", where));
      if (pending) begin
        if (wl !== (16'd1 << pending_addr))
          fail($sformatf("%s: word lines %b in the second cycle of cell %0d", where, wl, pending_addr));
        if (norm !== (skew_value == 2'b00) || skp !== (skew_value == 2'b01) || skn !== (skew_value == 2'b10))
          fail($sformatf("%s: mux selects changed in the second cycle of cell %0d", where, pending_addr));
      end else if (wl !== 16'd0) begin
        fail($sformatf("%s: word line %b on after a refused request", where, wl));
      end
    end
    if (valid_seen != 16)
      fail($sformatf("%s: %0d results for 16 reads", where, valid_seen));
  endtask

  task automatic read_all_skews(input string where);
    read_cells({where, " NORM"}, 2'b00, 1'b0);
    read_cells({where, " SKP"}, 2'b01, 1'b1);
    read_cells({where, " SKN"}, 2'b10, 1'b0);
  endtask

  // Requests issued before CAL_DONE must be refused.
  task automatic reads_during_calibration(input string where);
    int cycles;
    cycles = 0;
    @(negedge clk);
    rst_n = 1'b0;
    idle_inputs();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    rd    = 1'b1;
    skew  = 2'b01;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(negedge clk);
      addr = 4'(cycles);
      cycles++;
      if (wl !== 16'd0)
        fail($sformatf("%s: word line %b on before CAL_DONE", where, wl));
      if (dvalid !== 1'b0)
        fail($sformatf("%s: DVALID before CAL_DONE", where));
    end
    idle_inputs();
    if (cycles > CAL_LIMIT)
      fail($sformatf("%s: CAL_DONE after %0d cycles", where, cycles));
    check_code(where, 1'b0);
    @(posedge clk);
    #1;
    if (dvalid !== 1'b0)
      fail($sformatf("%s: DVALID for a request made before CAL_DONE", where));
  endtask

  // EN low at reset release, then EN rising starts the search.
  task automatic enable_late(input string where);
    int cycles;
    @(negedge clk);
    rst_n = 1'b0;
    en    = 1'b0;
    rd    = 1'b1;
    skew  = 2'b00;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (60) begin
      @(negedge clk);
      check_powered_down(where);
    end
    idle_inputs();
    if (evaluations != 0)
      fail($sformatf("%s: latch clocked while EN was low", where));
    en = 1'b1;
    wait_calibration(where, cycles);
    check_code(where, 1'b0);
  endtask

  // EN or RST_N dropped part way through the search, then a full search again.
  task automatic interrupt_search(input string where, input bit use_enable, input int after);
    int cycles;
    @(negedge clk);
    rst_n = 1'b0;
    idle_inputs();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (after) @(negedge clk);
    #7;
    if (use_enable) en = 1'b0; else rst_n = 1'b0;
    #1;
    check_powered_down(where);
    repeat (4) @(negedge clk);
    check_powered_down(where);
    #3;
    if (use_enable) en = 1'b1; else rst_n = 1'b1;
    wait_calibration(where, cycles);
    check_code(where, 1'b0);
  endtask

  // MAIN SEQUENCE
  real amp_cases [12] = '{12.3, -9.7, 0.2, -0.6, 15.1, -15.2, 6.3, -3.4, 0.0, 7.5, -19.6, 21.7};
  real ref_cases [12] = '{0.4, -0.3, 0.0, 0.45, -0.1, 0.2, 0.0, -0.48, 0.0, 0.0, 0.0, 0.0};

  initial begin
    int k;
    string name;

    rst_n = 1'b0;
    en    = 1'b1;
    rd    = 1'bx;
    addr  = 4'bx;
    skew  = 2'bx;
    noise_mv   = 0.0;
    noise_seed = 17;
    set_offsets(0.0, 0.0, 0);

    // reset test with unknown request inputs
    #2;
    reset_seen = 1'b1;
    repeat (4) @(negedge clk);
    check_powered_down("reset");
    idle_inputs();
    rst_n = 1'b1;
    begin
      int cycles;
      wait_calibration("first search", cycles);
      check_code("first search", 1'b0);
    end

    // noise-free searches with reads of every cell
    for (k = 0; k < 12; k++) begin
      name = $sformatf("offset %0.1f mV", amp_cases[k] + ref_cases[k]);
      set_offsets(amp_cases[k], ref_cases[k], k);
      reset_and_calibrate(name, 1'b0);
      if (k < 6 || k >= 10) read_all_skews(name);
    end

    // noisy searches and reads
    noise_mv = 0.3;
    for (k = 0; k < 8; k++) begin
      noise_seed = 101 + k;
      name = $sformatf("noisy offset %0.1f mV", amp_cases[k]);
      set_offsets(amp_cases[k], ref_cases[k], k);
      reset_and_calibrate(name, 1'b1);
      read_all_skews(name);
    end
    noise_mv = 0.0;

    // refused requests and power sequencing
    set_offsets(-4.2, 0.3, 5);
    reads_during_calibration("reads before CAL_DONE");
    evaluations = 0;
    set_offsets(8.8, -0.2, 2);
    enable_late("EN low at reset release");
    read_all_skews("after EN rising");
    set_offsets(-11.4, 0.1, 7);
    interrupt_search("EN toggled", 1'b1, 30);
    read_all_skews("after EN toggled");
    set_offsets(5.6, 0.0, 4);
    interrupt_search("RST_N toggled", 1'b0, 12);
    read_all_skews("after RST_N toggled");
    interrupt_search("EN toggled in settling", 1'b1, 3);

    // EN low after CAL_DONE clears it and refuses reads
    @(negedge clk);
    en = 1'b0;
    rd = 1'b1;
    repeat (3) @(negedge clk);
    check_powered_down("EN low after CAL_DONE");
    idle_inputs();
    en = 1'b1;
    begin
      int cycles;
      wait_calibration("EN high again", cycles);
      check_code("EN high again", 1'b0);
    end
    read_all_skews("EN high again");

    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish(0);
  end

  initial begin
    #5ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
