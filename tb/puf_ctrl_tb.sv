// Self-checking testbench of puf_ctrl around a behavioural column and sense amplifier.
`timescale 1ns / 1ps

module puf_ctrl_tb;

  localparam real PERIOD_NS   = 50.0;
  localparam real LSB_MV      = 1.0;    // one code step at the cell gates
  localparam real SKEW_MV     = 30.0;
  localparam int  CAL_LIMIT   = 64;
  localparam int  CAL_CYCLES  = 55;    // release to CAL_DONE
  localparam int  END_CYCLES  = 61;    // the same with the end check
  localparam int  SWITCH_CYCLE = 37;   // release to the exchanged search
  localparam real NOISY_MV    = 1.0;   // residual allowed with noise
  localparam int  ENROL_CYCLES = 66;   // accepting edge to ENROL_DONE

  // DUT PORTS
  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        rd;
  logic [3:0]  addr;
  logic [1:0]  skew;
  logic        sa;
  logic        norm, skp, skn, wlr, wlx, cal, end_sink, lclk, dout, dvalid, cal_done, cal_fail;
  logic [15:0] wl;
  logic [4:0]  code, trim;
  logic        enrol, keyrd, lock, enrol_done, key_valid, refused;
  logic [15:0] mask_in, mask, key;

  puf_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .RD(rd), .ADDR(addr), .SKEW(skew), .ENROL(enrol),
    .KEYRD(keyrd), .LOCK(lock), .MASK_IN(mask_in), .SA(sa),
    .NORM(norm), .SKP(skp), .SKN(skn), .WL(wl), .WLR(wlr), .WLX(wlx), .CODE(code), .CAL(cal),
    .END(end_sink), .LCLK(lclk), .DOUT(dout), .DVALID(dvalid), .CAL_DONE(cal_done), .TRIM(trim),
    .MASK(mask), .ENROL_DONE(enrol_done), .KEY(key), .KEY_VALID(key_valid), .REFUSED(refused),
    .CAL_FAIL(cal_fail)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // COLUMN AND AMPLIFIER MODEL
  real cell_mv [16];
  real ref_mv;              // reference pair offset, read straight
  real amp_mv;              // amplifier offset before trim
  real noise_mv;            // rms noise of one decision
  int  noise_seed;
  int  failures = 0;
  int  unknown_after_reset = 0;
  int  evaluations = 0;

  // EVALUATION LOG
  int  log_count = 0;
  int  log_cell [0:255];    // -1 for the reference pair straight, -2 exchanged
  int  log_skew [0:255];    // 0 NORM, 1 SKP, 2 SKN
  int  log_time [0:255];

  // END takes the trim one LSB past the end that CODE4 points to.
  function automatic real dac_mv(input logic [4:0] value, input logic cal_on, input logic end_on);
    dac_mv = (real'(value) - 15.5) * LSB_MV - (cal_on ? 0.5 * LSB_MV : 0.0);
    if (end_on)
      dac_mv = dac_mv + (value[4] ? LSB_MV : -LSB_MV);
  endfunction

  function automatic real skew_of(input logic [1:0] value);
    case (value)
      2'b01:   skew_of = SKEW_MV;
      2'b10:   skew_of = -SKEW_MV;
      default: skew_of = 0.0;
    endcase
  endfunction

  // SEARCH MODEL
  // One noise-free search with CAL high, summed as the latch model sums, so a case on a code
  // boundary rounds the same way in both.
  function automatic int model_search(input real reference);
    int  bit_index, trial;
    real total;
    model_search = 0;
    for (bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = model_search | (1 << bit_index);
      total = reference;
      total = total + amp_mv + 0.0 + dac_mv(5'(trial), 1'b1, 1'b0);
      if (!(total > 0.0))
        model_search = trial;
    end
  endfunction

  function automatic int model_sum();
    model_sum = model_search(ref_mv) + model_search(-ref_mv);
  endfunction

  function automatic bit model_at_end();
    model_at_end = model_sum() == 0 || model_sum() == 62;
  endfunction

  // Both searches inside the range, where the mean nulls the amplifier to half an LSB.
  function automatic bit model_in_range();
    model_in_range = amp_mv + ref_mv > -16.0 && amp_mv + ref_mv < 16.0
                     && amp_mv - ref_mv > -16.0 && amp_mv - ref_mv < 16.0;
  endfunction

  // The end check's majority without noise: 1 when it still reads the wrong way.
  function automatic bit model_fail();
    logic [4:0] end_code;
    real total;
    end_code = model_sum() == 0 ? 5'd0 : 5'd31;
    total = -ref_mv;
    total = total + amp_mv + 0.0 + dac_mv(end_code, 1'b0, 1'b1);
    model_fail = model_at_end() && ((total > 0.0) != end_code[4]);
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
    lines = $countones(wl) + (wlr ? 1 : 0) + (wlx ? 1 : 0);
    if (lines != 1)
      fail($sformatf("latch evaluated with %0d word lines on", lines));
    if ((norm + skp + skn) != 1)
      fail($sformatf("latch evaluated with mux selects %b%b%b", norm, skp, skn));
    if (end_sink && !wlx)
      fail("latch evaluated with END high and the pair not exchanged");
    if (log_count < 256) begin
      log_cell[log_count] = wlr ? -1 : (wlx ? -2 : $clog2(wl));
      log_skew[log_count] = skp ? 1 : (skn ? 2 : 0);
      log_time[log_count] = $time;
    end
    log_count++;
    gate_mv = norm ? 0.0 : (skp ? SKEW_MV : -SKEW_MV);
    if (wlr)
      total_mv = ref_mv;
    else if (wlx)
      total_mv = -ref_mv;
    else
      total_mv = cell_mv[$clog2(wl)];
    total_mv = total_mv + amp_mv + gate_mv + dac_mv(code, cal, end_sink);
    if (noise_mv > 0.0)
      total_mv = total_mv + noise_mv * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
    #3 sa = (total_mv > 0.0);
  end

  // PROTOCOL MONITORS
  always @(wl or wlr or wlx) begin
    #0;
    if (($countones(wl) + (wlr ? 1 : 0) + (wlx ? 1 : 0)) > 1)
      fail($sformatf("word lines %b and reference selects %b%b on together", wl, wlr, wlx));
  end

  always @(end_sink or code)
    if (end_sink === 1'b1 && code !== 5'd0 && code !== 5'd31)
      fail($sformatf("END high at code %0d", code));

  always @(trim or code)
    if (trim !== code) fail("TRIM differs from CODE");

  always @(negedge lclk)
    if (en !== 1'b1) fail("LCLK fell while EN was low");

  // The core clock must stop while nothing is pending.
  int core_edges = 0;

  always @(posedge dut.core_clk)
    core_edges++;

  logic reset_seen = 1'b0;

  always @(clk) begin
    #1;
    if (reset_seen && ^{norm, skp, skn, wl, wlr, wlx, code, cal, end_sink, lclk, dout, dvalid,
                        cal_done, trim, mask, enrol_done, key, key_valid, refused, cal_fail} === 1'bx) begin
      unknown_after_reset++;
      $display("UNKNOWN at %0t ns: outputs %b %b %b %b %b%b %b %b %b %b %b %b %b %b %b %b %b %b %b", $time,
               norm, skp, skn, wl, wlr, wlx, code, cal, end_sink, lclk, dout, dvalid, cal_done, mask,
               enrol_done, key, key_valid, refused, cal_fail);
    end
  end

  // STIMULUS HELPERS
  task automatic idle_inputs();
    rd      = 1'b0;
    addr    = 4'd0;
    skew    = 2'b00;
    enrol   = 1'b0;
    keyrd   = 1'b0;
    mask_in = 16'd0;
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
    if (wl !== 16'd0 || wlr !== 1'b0 || wlx !== 1'b0 || norm !== 1'b0 || skp !== 1'b0 || skn !== 1'b0)
      fail($sformatf("%s: word line or mux select on while held in reset", where));
    if (cal_done !== 1'b0 || cal !== 1'b0 || end_sink !== 1'b0 || dvalid !== 1'b0)
      fail($sformatf("%s: CAL_DONE, CAL, END or DVALID set while held in reset", where));
    if (cal_fail !== 1'b0)
      fail($sformatf("%s: CAL_FAIL set while held in reset", where));
    if (enrol_done !== 1'b0 || key_valid !== 1'b0 || mask !== 16'd0 || key !== 16'd0)
      fail($sformatf("%s: ENROL_DONE, KEY_VALID, MASK or KEY set while held in reset", where));
    if (refused !== 1'b0)
      fail($sformatf("%s: REFUSED set while held in reset", where));
    if (lclk !== 1'b1)
      fail($sformatf("%s: LCLK not held high while held in reset", where));
  endtask

  // Counts rising edges from the start until CAL_DONE. Once the settle has begun exactly one
  // reference select is high, WLR first and then WLX, with CAL high through both searches and
  // low only while END is high for the end check.
  int cal_switch;           // cycle at which WLX rose
  int cal_end_cycles;       // cycles with END high
  int cal_evaluations;      // latch decisions up to CAL_DONE

  task automatic wait_calibration(input string where, output int cycles);
    int evaluations_before;
    evaluations_before = evaluations;
    cycles             = 0;
    cal_switch         = 0;
    cal_end_cycles     = 0;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cal_switch == 0 && wlx === 1'b1)
        cal_switch = cycles;
      if (end_sink === 1'b1 && cal_done !== 1'b1)
        cal_end_cycles++;
      if ((wlr === 1'b1 || wlx === 1'b1) && cal_done !== 1'b1) begin
        if (wlr + wlx !== 1)
          fail($sformatf("%s: reference selects %b%b in the search (cycle %0d)", where, wlr, wlx, cycles));
        if (wlr === 1'b1 && cal_switch != 0)
          fail($sformatf("%s: WLR high again after WLX (cycle %0d)", where, cycles));
        if (end_sink === 1'b1 ? (cal !== 1'b0 || wlx !== 1'b1) : cal !== 1'b1)
          fail($sformatf("%s: CAL %b with END %b and WLX %b (cycle %0d)", where, cal, end_sink, wlx, cycles));
      end
      if (cycles >= 4 && cal_done !== 1'b1) begin
        if (wlr !== 1'b1 && wlx !== 1'b1)
          fail($sformatf("%s: no reference select in the search (cycle %0d)", where, cycles));
        if (norm !== 1'b1)
          fail($sformatf("%s: NORM low during the search (cycle %0d)", where, cycles));
        if (wl !== 16'd0)
          fail($sformatf("%s: cell word line on during the search", where));
        if (dvalid !== 1'b0)
          fail($sformatf("%s: DVALID during the search", where));
      end
    end
    cal_evaluations = evaluations - evaluations_before;
    if (cycles > CAL_LIMIT)
      fail($sformatf("%s: CAL_DONE after %0d cycles", where, cycles));
    #1;
    if (wlr !== 1'b0 || wlx !== 1'b0 || end_sink !== 1'b0)
      fail($sformatf("%s: WLR, WLX or END still on after CAL_DONE", where));
  endtask

  // Cycle count, switch and reads of a calibration watched from its release: nine reads a
  // search, and three more with END high for the end check.
  int cycles_seen [2] = '{0, 0};

  task automatic check_sequence(input string where, input int cycles);
    bit checked;
    checked = cal_end_cycles != 0;
    if (cycles != (checked ? END_CYCLES : CAL_CYCLES))
      fail($sformatf("%s: CAL_DONE after %0d cycles", where, cycles));
    if (cal_switch != SWITCH_CYCLE)
      fail($sformatf("%s: WLX rose at cycle %0d, %0d expected", where, cal_switch, SWITCH_CYCLE));
    if (cal_end_cycles != (checked ? END_CYCLES - CAL_CYCLES : 0))
      fail($sformatf("%s: END high for %0d cycles", where, cal_end_cycles));
    if (cal_evaluations != (checked ? 21 : 18))
      fail($sformatf("%s: %0d latch decisions in the calibration", where, cal_evaluations));
    if (cycles_seen[checked] == 0)
      cycles_seen[checked] = cycles;
  endtask

  // Noise-free, code and CAL must be the model's mean exactly, and inside the range they must
  // null the amplifier's offset alone to half an LSB. With noise only the residual is bounded.
  task automatic check_code(input string where, input bit noisy);
    int  sum;
    real residual;
    sum      = model_sum();
    residual = amp_mv + dac_mv(code, cal, 1'b0);
    if (noisy) begin
      if (residual > NOISY_MV || residual < -NOISY_MV)
        fail($sformatf("%s: code %0d CAL %b leaves %f mV with noise", where, code, cal, residual));
      if (cal_fail !== 1'b0)
        fail($sformatf("%s: CAL_FAIL set with noise inside the range", where));
      return;
    end
    if (code !== 5'((sum + 1) / 2) || cal !== 1'(sum % 2))
      fail($sformatf("%s: code %0d CAL %b, the mean of %0d and %0d is %0d", where, code, cal,
                     model_search(ref_mv), model_search(-ref_mv), sum));
    if (model_in_range() && (residual > 0.5 * LSB_MV + 1e-9 || residual < -0.5 * LSB_MV - 1e-9))
      fail($sformatf("%s: code %0d CAL %b leaves %f mV", where, code, cal, residual));
    if (model_at_end() != (cal_end_cycles != 0))
      fail($sformatf("%s: end check %0s for a sum of %0d", where, cal_end_cycles != 0 ? "made" : "missed", sum));
    if (cal_fail !== model_fail())
      fail($sformatf("%s: CAL_FAIL %b, %b expected", where, cal_fail, model_fail()));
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
    check_sequence(where, cycles);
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
        expect_dout = (cell_mv[pending_addr] + amp_mv + skew_of(skew_value) + dac_mv(code, cal, 1'b0)) > 0.0;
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
      if (pending && refused !== 1'b0)
        fail($sformatf("%s: REFUSED still set after the read of cell %0d was taken", where, addr));
      if (rd && skew == 2'b11 && refused !== 1'b1)
        fail($sformatf("%s: REFUSED not set by SKEW = 11", where));
      if (pending) begin
        pending_addr = addr;
        if (wl !== (16'd1 << addr) || wlr !== 1'b0 || wlx !== 1'b0)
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
    cycles         = 0;
    cal_end_cycles = 0;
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
      if (end_sink === 1'b1)
        cal_end_cycles++;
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
    check_sequence(where, cycles);
    check_code(where, 1'b0);
  endtask

  // RESET BY EN OR RST_N
  task automatic hold_reset(input bit use_enable, input bit held);
    if (use_enable) en = !held; else rst_n = !held;
  endtask

  // Held 7 ns after the caller's edge for four cycles, powered down throughout, then released
  // into a full search.
  task automatic drop_and_recover(input string where, input bit use_enable);
    int cycles;
    #7;
    hold_reset(use_enable, 1'b1);
    #1;
    check_powered_down(where);
    repeat (4) @(negedge clk);
    check_powered_down(where);
    #3;
    hold_reset(use_enable, 1'b0);
    wait_calibration(where, cycles);
    check_sequence(where, cycles);
    check_code(where, 1'b0);
  endtask

  // EN or RST_N dropped part way through the search, then a full search again.
  task automatic interrupt_search(input string where, input bit use_enable, input int after);
    @(negedge clk);
    rst_n = 1'b0;
    idle_inputs();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (after) @(negedge clk);
    drop_and_recover(where, use_enable);
  endtask

  // ENROLMENT AND KEY MODEL
  function automatic bit read_bit(input int index, input real gate_mv);
    read_bit = (cell_mv[index] + amp_mv + gate_mv + dac_mv(code, cal, 1'b0)) > 0.0;
  endfunction

  function automatic logic [15:0] expected_mask();
    int i;
    for (i = 0; i < 16; i++)
      expected_mask[i] = read_bit(i, SKEW_MV) == read_bit(i, -SKEW_MV);
  endfunction

  function automatic logic [15:0] expected_key(input logic [15:0] kept);
    int i;
    for (i = 0; i < 16; i++)
      expected_key[i] = kept[i] && read_bit(i, 0.0);
  endfunction

  // Cells at +60, -10, -60 and +10 mV in turn, so even cells are kept and every fourth reads 1.
  task automatic set_enrol_offsets(input real amp);
    int i;
    amp_mv = amp;
    ref_mv = 0.0;
    for (i = 0; i < 16; i++)
      case (i % 4)
        0: cell_mv[i] = 60.0;
        1: cell_mv[i] = -10.0;
        2: cell_mv[i] = -60.0;
        default: cell_mv[i] = 10.0;
      endcase
  endtask

  task automatic check_clock_stopped(input string where);
    int edges_before;
    repeat (4) @(posedge clk);
    edges_before = core_edges;
    repeat (20) @(posedge clk);
    if (core_edges != edges_before)
      fail($sformatf("%s: core clock ran %0d cycles while idle", where, core_edges - edges_before));
  endtask

  // One cycle of ENROL, KEYRD or both, set at a falling edge. Returns the next rising edge's time.
  task automatic pulse(input bit enrol_value, input bit keyrd_value, input logic [15:0] mask_value,
                       output int edge_time);
    @(negedge clk);
    enrol   = enrol_value;
    keyrd   = keyrd_value;
    mask_in = mask_value;
    @(posedge clk);
    edge_time = $time;
    @(negedge clk);
    enrol   = 1'b0;
    keyrd   = 1'b0;
    mask_in = ~mask_value;
  endtask

  // Waits for ENROL_DONE (enrolment) or KEY_VALID, counting rising edges from the accepting one.
  task automatic wait_command(input string where, input bit enrolment, input int limit, output int cycles);
    logic done;
    cycles = 0;
    done   = 1'b0;
    while (!done && cycles < limit + 10) begin
      @(posedge clk);
      cycles++;
      #1;
      done = enrolment ? enrol_done : key_valid;
      if (done !== 1'b1 && done !== 1'b0)
        fail($sformatf("%s: done flag unknown", where));
      if (dvalid !== 1'b0)
        fail($sformatf("%s: DVALID during a command", where));
      if (wlr !== 1'b0 || wlx !== 1'b0)
        fail($sformatf("%s: reference select on during a command", where));
    end
    if (!done)
      fail($sformatf("%s: no %s after %0d cycles", where, enrolment ? "ENROL_DONE" : "KEY_VALID", cycles));
  endtask

  // Enrolment: 32 reads, each cell at +s and then at -s, deciding 75 ns after each read's edge.
  task automatic enrol_cells(input string where, input logic [15:0] known_mask, input bit known);
    int start, cycles, k;
    logic key_valid_before;
    logic [15:0] key_before;
    key_valid_before = key_valid;
    key_before       = key;
    log_count        = 0;
    pulse(1'b1, 1'b0, 16'h0000, start);
    #1;
    if (enrol_done !== 1'b0)
      fail($sformatf("%s: ENROL_DONE still high once enrolment started", where));
    if (refused !== 1'b0)
      fail($sformatf("%s: REFUSED set once enrolment started", where));
    wait_command(where, 1'b1, ENROL_CYCLES, cycles);
    if (cycles != ENROL_CYCLES)
      fail($sformatf("%s: ENROL_DONE after %0d cycles, %0d expected", where, cycles, ENROL_CYCLES));
    if (log_count != 32)
      fail($sformatf("%s: %0d latch evaluations for 32 reads", where, log_count));
    for (k = 0; k < 32 && k < log_count; k++) begin
      if (log_cell[k] != k / 2 || log_skew[k] != 1 + k % 2)
        fail($sformatf("%s: read %0d took cell %0d skew %0d", where, k, log_cell[k], log_skew[k]));
      if (log_time[k] != start + 50 + 100 * k + 75)
        fail($sformatf("%s: read %0d decided at %0d ns, not 75 ns after its edge", where, k, log_time[k]));
    end
    if (mask !== expected_mask())
      fail($sformatf("%s: MASK %h, model %h", where, mask, expected_mask()));
    if (known && mask !== known_mask)
      fail($sformatf("%s: MASK %h, known answer %h", where, mask, known_mask));
    if (key_valid !== key_valid_before || key !== key_before)
      fail($sformatf("%s: enrolment changed KEY or KEY_VALID", where));
    check_clock_stopped(where);
    if (enrol_done !== 1'b1)
      fail($sformatf("%s: ENROL_DONE fell while idle", where));
  endtask

  // Key read: only the cells that MASK_IN keeps, in NORM. A dropped cell takes one cycle and a
  // kept one three, because the next cell waits for the result.
  task automatic read_key(input string where, input logic [15:0] kept, input logic [15:0] known_key,
                          input bit known);
    int start, cycles, offset, k, i, reads;
    int issue_offset [0:15];
    logic enrol_done_before;
    logic [15:0] mask_before;
    enrol_done_before = enrol_done;
    mask_before       = mask;
    log_count         = 0;
    offset            = 1;
    reads             = 0;
    for (i = 0; i < 16; i++) begin
      if (kept[i]) begin
        issue_offset[reads] = offset;
        reads++;
        offset += 3;
      end else begin
        offset += 1;
      end
    end
    pulse(1'b0, 1'b1, kept, start);
    #1;
    if (key_valid !== 1'b0)
      fail($sformatf("%s: KEY_VALID still high once the key read started", where));
    if (refused !== 1'b0)
      fail($sformatf("%s: REFUSED set once the key read started", where));
    wait_command(where, 1'b0, offset, cycles);
    if (cycles != offset)
      fail($sformatf("%s: KEY_VALID after %0d cycles, %0d expected", where, cycles, offset));
    if (log_count != reads)
      fail($sformatf("%s: %0d latch evaluations for %0d kept cells", where, log_count, reads));
    k = 0;
    for (i = 0; i < 16; i++) begin
      if (kept[i] && k < log_count) begin
        if (log_cell[k] != i || log_skew[k] != 0)
          fail($sformatf("%s: read %0d took cell %0d skew %0d, expected cell %0d in NORM", where, k,
                         log_cell[k], log_skew[k], i));
        if (log_time[k] != start + 50 * issue_offset[k] + 75)
          fail($sformatf("%s: cell %0d decided at %0d ns, not 75 ns after its edge", where, i, log_time[k]));
        k++;
      end
    end
    if (key !== expected_key(kept))
      fail($sformatf("%s: KEY %h, model %h", where, key, expected_key(kept)));
    if (known && key !== known_key)
      fail($sformatf("%s: KEY %h, known answer %h", where, key, known_key));
    if (enrol_done !== enrol_done_before || mask !== mask_before)
      fail($sformatf("%s: key read changed MASK or ENROL_DONE", where));
    check_clock_stopped(where);
  endtask

  // Nothing may happen for a while after refused commands: no evaluation, no flag, no clock.
  task automatic check_refused(input string where, input logic enrol_done_before,
                               input logic key_valid_before);
    int edges_before;
    log_count = 0;
    edges_before = core_edges;
    repeat (80) begin
      @(posedge clk);
      #1;
      if (enrol_done !== enrol_done_before || key_valid !== key_valid_before)
        fail($sformatf("%s: ENROL_DONE or KEY_VALID moved after a refused command", where));
    end
    if (log_count != 0)
      fail($sformatf("%s: %0d latch evaluations after a refused command", where, log_count));
    if (core_edges - edges_before > 4)
      fail($sformatf("%s: core clock ran %0d cycles after a refused command", where, core_edges - edges_before));
  endtask

  // Commands during the search and with EN low.
  task automatic commands_before_cal_done(input string where);
    int cycles, start, k;
    @(negedge clk);
    rst_n = 1'b0;
    idle_inputs();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (k = 0; k < 11; k++) begin
      pulse(k % 2 == 0, k % 2 == 1, 16'hffff, start);
      if (cal_done === 1'b1)
        fail($sformatf("%s: CAL_DONE earlier than expected", where));
    end
    mask_in = 16'hffff;
    keyrd   = 1'b0;
    enrol   = 1'b1;
    cycles  = 22;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(negedge clk);
      cycles++;
    end
    // CAL_DONE rises at a rising edge, so the command held until now would be taken next
    enrol = 1'b0;
    check_refused(where, 1'b0, 1'b0);
  endtask

  task automatic commands_with_en_low(input string where);
    int cycles;
    @(negedge clk);
    en = 1'b0;
    repeat (2) @(negedge clk);
    enrol   = 1'b1;
    repeat (2) @(negedge clk);
    enrol   = 1'b0;
    keyrd   = 1'b1;
    mask_in = 16'hffff;
    repeat (2) @(negedge clk);
    check_powered_down(where);
    idle_inputs();
    en = 1'b1;
    wait_calibration(where, cycles);
    check_sequence(where, cycles);
    check_refused(where, 1'b0, 1'b0);
  endtask

  // Commands during another command, with a raw read, or together.
  task automatic commands_while_busy(input string where);
    int start, cycles, k;
    logic [15:0] kept, key_before;
    logic        key_valid_before;
    // during an enrolment: ENROL again, KEYRD, both, and a raw read
    key_before       = key;
    key_valid_before = key_valid;
    log_count        = 0;
    pulse(1'b1, 1'b0, 16'h0000, start);
    for (k = 0; k < 4; k++) begin
      repeat (7 + 3 * k) @(negedge clk);
      case (k)
        0: enrol = 1'b1;
        1: begin keyrd = 1'b1; mask_in = 16'hffff; end
        2: begin enrol = 1'b1; keyrd = 1'b1; end
        default: begin rd = 1'b1; addr = 4'd9; skew = 2'b00; end
      endcase
      @(negedge clk);
      idle_inputs();
    end
    wait_command({where, ", enrolment"}, 1'b1, ENROL_CYCLES, cycles);
    cycles += 8 + 11 + 14 + 17;
    if (cycles != ENROL_CYCLES)
      fail($sformatf("%s: ENROL_DONE after %0d cycles with requests made during it", where, cycles));
    if (log_count != 32)
      fail($sformatf("%s: %0d latch evaluations in an enrolment with requests made during it", where, log_count));
    if (mask !== expected_mask())
      fail($sformatf("%s: MASK %h, model %h", where, mask, expected_mask()));
    if (key_valid !== key_valid_before || key !== key_before)
      fail($sformatf("%s: KEYRD refused during enrolment changed KEY or KEY_VALID", where));
    kept = mask;

    // during a key read: ENROL, KEYRD with another mask, and a raw read
    log_count = 0;
    pulse(1'b0, 1'b1, kept, start);
    @(negedge clk);
    enrol = 1'b1;
    @(negedge clk);
    enrol   = 1'b0;
    keyrd   = 1'b1;
    mask_in = 16'hffff;
    @(negedge clk);
    keyrd = 1'b0;
    rd    = 1'b1;
    addr  = 4'd3;
    @(negedge clk);
    idle_inputs();
    wait_command({where, ", key read"}, 1'b0, 50, cycles);
    if (log_count != $countones(kept))
      fail($sformatf("%s: %0d latch evaluations for %0d kept cells", where, log_count, $countones(kept)));
    if (key !== expected_key(kept))
      fail($sformatf("%s: KEY %h, model %h", where, key, expected_key(kept)));
    if (enrol_done !== 1'b1)
      fail($sformatf("%s: ENROL_DONE cleared by an ENROL refused during a key read", where));

    // both at once
    pulse(1'b1, 1'b1, 16'hffff, start);
    check_refused({where, ", ENROL with KEYRD"}, 1'b1, 1'b1);

    // with a raw read accepted in the same cycle, and in a raw read's second cycle
    @(negedge clk);
    rd    = 1'b1;
    addr  = 4'd6;
    skew  = 2'b01;
    enrol = 1'b1;
    @(negedge clk);
    idle_inputs();
    keyrd   = 1'b1;
    mask_in = 16'h00ff;
    @(negedge clk);
    idle_inputs();
    @(posedge clk);
    #1;
    if (dvalid !== 1'b1 || dout !== read_bit(6, SKEW_MV))
      fail($sformatf("%s: raw read beside a command gave DVALID %b DOUT %b", where, dvalid, dout));
    check_refused({where, ", beside a raw read"}, 1'b1, 1'b1);
  endtask

  // EN low or RST_N asserted a number of cycles after a command's pulse, with CLK high or low.
  // Nothing of the command may come back after the release and the new search.
  task automatic abort_command(input string where, input bit use_enable, input bit enrolment,
                               input int after, input bit clock_high);
    int start;
    pulse(enrolment, !enrolment, 16'hb6d5, start);
    if (after > 1)
      repeat (after - 1) @(negedge clk);
    if (clock_high) @(posedge clk);
    drop_and_recover(where, use_enable);
    check_refused(where, 1'b0, 1'b0);
  endtask

  // The same in a raw read's first or second cycle, where no DVALID may follow.
  task automatic abort_read(input string where, input bit use_enable, input bit second_cycle);
    int cycles;
    @(negedge clk);
    rd   = 1'b1;
    addr = 4'd12;
    skew = 2'b10;
    @(posedge clk);
    if (second_cycle) @(negedge clk);
    #7;
    hold_reset(use_enable, 1'b1);
    #1;
    check_powered_down(where);
    idle_inputs();
    repeat (4) @(negedge clk);
    if (dvalid !== 1'b0)
      fail($sformatf("%s: DVALID while held in reset", where));
    #3;
    hold_reset(use_enable, 1'b0);
    wait_calibration(where, cycles);
    check_sequence(where, cycles);
    check_code(where, 1'b0);
    check_refused(where, 1'b0, 1'b0);
  endtask

  // EN or RST_N dropped while the latch evaluates (CLK low, latch clock enabled). LCLK must
  // rise at once and stay high through power-down and the release.
  task automatic drop_during_evaluation(input string where, input bit use_enable, input bit rise_clock_low);
    int start, cycles, evaluations_before;
    pulse(1'b1, 1'b0, 16'h0000, start);
    repeat (5) @(negedge clk);
    @(negedge lclk);
    #5;
    if (clk !== 1'b0 || lclk !== 1'b0)
      fail($sformatf("%s: not in an evaluation", where));
    hold_reset(use_enable, 1'b1);
    #1;
    if (lclk !== 1'b1)
      fail($sformatf("%s: LCLK low after the drop", where));
    evaluations_before = evaluations;
    repeat (6) begin
      @(clk);
      #1;
      if (lclk !== 1'b1)
        fail($sformatf("%s: LCLK low while held in reset", where));
    end
    check_powered_down(where);
    if (rise_clock_low) @(negedge clk); else @(posedge clk);
    #5;
    hold_reset(use_enable, 1'b0);
    #1;
    if (lclk !== 1'b1)
      fail($sformatf("%s: LCLK low just after the release", where));
    if (evaluations != evaluations_before)
      fail($sformatf("%s: latch clocked while held in reset", where));
    wait_calibration(where, cycles);
    // EN rising with CLK high gives clk_run an edge at the release, which the synchroniser may
    // take, so the count is exact only for a release with CLK low.
    if (rise_clock_low)
      check_sequence(where, cycles);
    check_code(where, 1'b0);
    check_refused(where, 1'b0, 1'b0);
  endtask

  // EN low while CLK is high in a read's second cycle, when the latch clock's gate already
  // holds its enable. LCLK must not fall, and no decision may be made before the recovery.
  task automatic drop_before_evaluation(input string where, input bit enrolment);
    int start, cycles, evaluations_before;
    if (enrolment) begin
      pulse(1'b1, 1'b0, 16'h0000, start);
      @(posedge clk);
    end else begin
      @(negedge clk);
      rd   = 1'b1;
      addr = 4'd7;
      skew = 2'b01;
      @(posedge clk);
      @(negedge clk);
      idle_inputs();
    end
    @(posedge clk);
    #7;
    if (clk !== 1'b1 || lclk !== 1'b1 || dut.user_read !== 1'b1)
      fail($sformatf("%s: not in a read's second cycle with CLK high", where));
    evaluations_before = evaluations;
    en = 1'b0;
    #1;
    if (lclk !== 1'b1)
      fail($sformatf("%s: LCLK low after EN fell", where));
    repeat (6) begin
      @(clk);
      #1;
      if (lclk !== 1'b1)
        fail($sformatf("%s: LCLK low while EN is low", where));
    end
    check_powered_down(where);
    if (evaluations != evaluations_before)
      fail($sformatf("%s: %0d latch decisions after EN fell", where, evaluations - evaluations_before));
    @(negedge clk);
    #5;
    en = 1'b1;
    wait_calibration(where, cycles);
    check_sequence(where, cycles);
    check_code(where, 1'b0);
    check_refused(where, 1'b0, 1'b0);
  endtask

  function automatic int key_cycles(input logic [15:0] kept);
    key_cycles = 1 + 16 + 2 * $countones(kept);
  endfunction

  // ENROL or KEYRD held high well past the end of its command. It runs once with the usual
  // latency, its flag stays high, nothing is refused, and the core clock stops while the pin
  // is still high.
  task automatic held_command(input string where, input bit enrolment, input logic [15:0] kept);
    int k, limit, rises;
    logic done, done_before;
    log_count   = 0;
    rises       = 0;
    done_before = 1'b0;
    limit       = enrolment ? ENROL_CYCLES : key_cycles(kept);
    @(negedge clk);
    enrol   = enrolment;
    keyrd   = !enrolment;
    mask_in = kept;
    @(posedge clk);
    for (k = 1; k <= limit + 40; k++) begin
      @(posedge clk);
      #1;
      done = enrolment ? enrol_done : key_valid;
      if (done === 1'b1 && done_before !== 1'b1) begin
        rises++;
        if (k != limit)
          fail($sformatf("%s: flag rose %0d cycles after the accepting edge, %0d expected", where, k, limit));
      end
      if (done_before === 1'b1 && done !== 1'b1)
        fail($sformatf("%s: flag fell while the request was held", where));
      if (refused !== 1'b0)
        fail($sformatf("%s: REFUSED set by a held request", where));
      done_before = done;
    end
    if (rises != 1)
      fail($sformatf("%s: flag rose %0d times for one held request", where, rises));
    if (log_count != (enrolment ? 32 : $countones(kept)))
      fail($sformatf("%s: %0d latch evaluations for one held request", where, log_count));
    if (enrolment && mask !== expected_mask())
      fail($sformatf("%s: MASK %h, model %h", where, mask, expected_mask()));
    if (!enrolment && key !== expected_key(kept))
      fail($sformatf("%s: KEY %h, model %h", where, key, expected_key(kept)));
    check_clock_stopped({where, ", pin still high"});
    @(negedge clk);
    idle_inputs();
    check_clock_stopped({where, ", pin released"});
    if ((enrolment ? enrol_done : key_valid) !== 1'b1)
      fail($sformatf("%s: flag fell once the request was released", where));
  endtask

  // A raw read in three cycles: RD for one, and DOUT with DVALID two edges after it was taken.
  task automatic raw_read(input logic [3:0] index, input logic [1:0] skew_value, output logic value,
                          output logic valid);
    @(negedge clk);
    rd   = 1'b1;
    addr = index;
    skew = skew_value;
    @(negedge clk);
    rd   = 1'b0;
    skew = 2'b00;
    repeat (2) @(posedge clk);
    #1;
    value = dout;
    valid = dvalid;
  endtask

  // LOCK refuses raw reads and ENROL and still serves KEYRD. The raw port's read-out of the
  // key (16 reads in NORM after a key read) gives nothing under LOCK, and the same reads with
  // LOCK low return the key bits of the kept cells.
  task automatic locked_ports(input string where, input logic [15:0] kept, input logic [15:0] known_key);
    int i, start;
    logic value, valid;
    logic [15:0] mask_before, key_before, raw;
    @(negedge clk);
    lock        = 1'b1;
    mask_before = mask;
    pulse(1'b1, 1'b0, 16'h0000, start);
    #1;
    if (refused !== 1'b1)
      fail($sformatf("%s: REFUSED not set by ENROL under LOCK", where));
    check_refused({where, ", ENROL"}, 1'b1, key_valid);
    if (mask !== mask_before)
      fail($sformatf("%s: MASK changed by ENROL under LOCK", where));

    read_key({where, ", KEYRD"}, kept, known_key, 1'b1);
    key_before = key;
    log_count  = 0;
    for (i = 0; i < 18; i++) begin
      raw_read(4'(i), i < 16 ? 2'b00 : 2'(i - 15), value, valid);
      if (valid !== 1'b0)
        fail($sformatf("%s: DVALID for a raw read of cell %0d under LOCK", where, i % 16));
      if (wl !== 16'd0)
        fail($sformatf("%s: word line %b on under LOCK", where, wl));
      if (refused !== 1'b1)
        fail($sformatf("%s: REFUSED not set by RD under LOCK", where));
    end
    if (log_count != 0)
      fail($sformatf("%s: %0d latch evaluations for raw reads under LOCK", where, log_count));
    if (key !== key_before || key_valid !== 1'b1 || mask !== mask_before)
      fail($sformatf("%s: KEY, KEY_VALID or MASK moved under refused raw reads", where));
    check_clock_stopped(where);

    @(negedge clk);
    lock = 1'b0;
    raw  = '0;
    for (i = 0; i < 16; i++) begin
      raw_read(4'(i), 2'b00, value, valid);
      if (valid !== 1'b1)
        fail($sformatf("%s: no DVALID for cell %0d with LOCK low", where, i));
      raw[i] = value;
    end
    if ((raw & kept) !== key_before)
      fail($sformatf("%s: raw reads %h with LOCK low against KEY %h for mask %h", where, raw, key_before, kept));
  endtask

  // Under LOCK, KEYRD still takes MASK_IN from the pins and a dropped cell reads 0, so clearing
  // MASK_IN[i] of a kept cell leaves KEY unchanged exactly when the cell holds 0. Whether KEY
  // changed over one key read a cell gives the whole key.
  task automatic manipulated_mask(input string where, input logic [15:0] kept);
    int i;
    logic [15:0] reference, changed;
    @(negedge clk);
    lock = 1'b1;
    read_key({where, ", enrolled mask"}, kept, 16'h0000, 1'b0);
    reference = key;
    changed   = '0;
    for (i = 0; i < 16; i++) begin
      if (kept[i]) begin
        read_key($sformatf("%s, MASK_IN[%0d] cleared", where, i), kept & ~(16'd1 << i), 16'h0000, 1'b0);
        changed[i] = key !== reference;
        if (changed[i] == (reference[i] == 1'b0))
          fail($sformatf("%s: MASK_IN[%0d] cleared gave KEY %h against %h", where, i, key, reference));
      end
    end
    if (changed !== reference)
      fail($sformatf("%s: KEY changed for cells %h, key %h", where, changed, reference));
    @(negedge clk);
    lock = 1'b0;
  endtask

  // One cycle of requests set at a falling edge, looked at 1 ns after the next rising edge.
  task automatic request(input logic rd_value, input logic [1:0] skew_value, input logic enrol_value,
                         input logic keyrd_value);
    @(negedge clk);
    rd      = rd_value;
    addr    = 4'd2;
    skew    = skew_value;
    enrol   = enrol_value;
    keyrd   = keyrd_value;
    mask_in = 16'h00ff;
    @(posedge clk);
    #1;
  endtask

  task automatic idle_for(input int cycles);
    @(negedge clk);
    idle_inputs();
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  task automatic expect_refused(input string where, input logic value);
    if (refused !== value)
      fail($sformatf("%s: REFUSED %b, %b expected", where, refused, value));
  endtask

  task automatic wait_flag(input string where, input bit enrolment);
    int cycles;
    cycles = 0;
    while ((enrolment ? enrol_done : key_valid) !== 1'b1 && cycles < 80) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (cycles == 80)
      fail($sformatf("%s: command never finished", where));
  endtask

  // REFUSED is set by each kind of refusal, holds while idle, and is cleared by the next
  // accepted request or by a reset.
  task automatic refusal_flag(input string where);
    int cycles;
    request(1'b1, 2'b00, 1'b0, 1'b0);
    expect_refused({where, ", raw read taken"}, 1'b0);
    idle_for(3);
    request(1'b1, 2'b11, 1'b0, 1'b0);
    expect_refused({where, ", SKEW = 11"}, 1'b1);
    idle_for(12);
    expect_refused({where, ", idle after SKEW = 11"}, 1'b1);
    request(1'b1, 2'b01, 1'b0, 1'b0);
    expect_refused({where, ", raw read taken after SKEW = 11"}, 1'b0);
    idle_for(3);

    request(1'b1, 2'b11, 1'b0, 1'b0);
    idle_for(2);
    request(1'b0, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", ENROL taken"}, 1'b0);
    idle_for(5);
    request(1'b0, 2'b00, 1'b0, 1'b1);
    expect_refused({where, ", KEYRD during enrolment"}, 1'b1);
    wait_flag({where, ", enrolment"}, 1'b1);
    expect_refused({where, ", after the enrolment"}, 1'b1);
    request(1'b0, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", second ENROL taken"}, 1'b0);
    wait_flag({where, ", second enrolment"}, 1'b1);

    request(1'b0, 2'b00, 1'b1, 1'b1);
    expect_refused({where, ", ENROL with KEYRD"}, 1'b1);
    idle_for(3);
    request(1'b0, 2'b00, 1'b0, 1'b1);
    expect_refused({where, ", KEYRD taken"}, 1'b0);
    wait_flag({where, ", key read"}, 1'b0);

    request(1'b1, 2'b00, 1'b0, 1'b0);
    request(1'b0, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", ENROL in a raw read's second cycle"}, 1'b1);
    idle_for(3);
    request(1'b1, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", ENROL beside a raw read taken"}, 1'b1);
    idle_for(2);
    if (dvalid !== 1'b1)
      fail($sformatf("%s: no DVALID for the raw read taken beside a refused ENROL", where));

    // under LOCK, cleared by KEYRD and by RST_N
    @(negedge clk);
    lock = 1'b1;
    request(1'b0, 2'b00, 1'b0, 1'b1);
    expect_refused({where, ", KEYRD taken under LOCK"}, 1'b0);
    wait_flag({where, ", key read under LOCK"}, 1'b0);
    request(1'b1, 2'b00, 1'b0, 1'b0);
    expect_refused({where, ", RD under LOCK"}, 1'b1);
    request(1'b0, 2'b00, 1'b0, 1'b1);
    expect_refused({where, ", KEYRD taken after RD under LOCK"}, 1'b0);
    wait_flag({where, ", second key read under LOCK"}, 1'b0);
    request(1'b0, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", ENROL under LOCK"}, 1'b1);
    idle_for(2);
    #5;
    rst_n = 1'b0;
    #1;
    expect_refused({where, ", RST_N low"}, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    lock  = 1'b0;
    repeat (10) @(negedge clk);

    // before CAL_DONE, cleared by EN low
    request(1'b0, 2'b00, 1'b1, 1'b0);
    expect_refused({where, ", ENROL before CAL_DONE"}, 1'b1);
    idle_for(1);
    wait_calibration(where, cycles);
    check_code(where, 1'b0);
    expect_refused({where, ", after CAL_DONE"}, 1'b1);
    @(negedge clk);
    en = 1'b0;
    #1;
    expect_refused({where, ", EN low"}, 1'b0);
    @(negedge clk);
    en = 1'b1;
    wait_calibration(where, cycles);
    check_sequence(where, cycles);
    check_code(where, 1'b0);
    expect_refused({where, ", after calibration"}, 1'b0);
  endtask

  // OFFSET BEYOND THE TRIM RANGE
  // CAL_FAIL rises with CAL_DONE, and a raw read, ENROL and KEYRD, each after its own reset,
  // set REFUSED and start nothing. CAL_FAIL clears with RST_N and with EN low.
  task automatic out_of_range(input string where);
    int   k, start, cycles;
    logic value, valid;
    string step;
    for (k = 0; k < 3; k++) begin
      step = $sformatf("%s, %s", where, k == 0 ? "RD" : (k == 1 ? "ENROL" : "KEYRD"));
      reset_and_calibrate(step, 1'b0);
      if (cal_fail !== 1'b1 || cal_done !== 1'b1)
        fail($sformatf("%s: CAL_FAIL %b CAL_DONE %b", step, cal_fail, cal_done));
      log_count = 0;
      case (k)
        0: begin
          raw_read(4'd3, 2'b00, value, valid);
          if (valid !== 1'b0 || wl !== 16'd0)
            fail($sformatf("%s: raw read ran under CAL_FAIL", step));
        end
        1: pulse(1'b1, 1'b0, 16'h0000, start);
        default: pulse(1'b0, 1'b1, 16'hffff, start);
      endcase
      #1;
      expect_refused(step, 1'b1);
      check_refused(step, 1'b0, 1'b0);
      if (cal_fail !== 1'b1)
        fail($sformatf("%s: CAL_FAIL fell without a reset", step));
    end

    @(negedge clk);
    en = 1'b0;
    #1;
    check_powered_down({where, ", EN low"});
    @(negedge clk);
    en = 1'b1;
    wait_calibration({where, ", EN high again"}, cycles);
    check_sequence({where, ", EN high again"}, cycles);
    check_code({where, ", EN high again"}, 1'b0);
  endtask

  // MAIN SEQUENCE
  // Amplifier and pair offsets: small pair offsets first, then pair offsets of both signs up to
  // well above the amplifier's. The last two come within an LSB of each end.
  real amp_cases [12] = '{12.3, -9.7, 0.2, -0.6, 15.1, -15.2, 6.3, -3.4, 0.0, 7.5, 14.6, -14.7};
  real ref_cases [12] = '{0.4, -0.3, 0.0, 0.45, -0.1, 0.2, 0.0, -0.48, 0.0, 0.0, 0.3, -0.2};
  real amp_pairs [8]  = '{2.3, -1.7, 5.2, -7.4, 0.4, -3.9, 9.1, -6.6};
  real ref_pairs [8]  = '{6.1, -4.4, -9.6, 3.3, 11.2, -8.7, 4.8, -2.5};

  // Beyond each end by more than an LSB, and within an LSB past each end.
  real amp_beyond [4] = '{17.5, -17.5, 21.7, -19.6};
  real ref_beyond [4] = '{0.3, -0.3, 0.0, 0.0};
  real amp_within [2] = '{16.2, -16.2};
  real ref_within [2] = '{0.1, 0.1};

  initial begin
    int k;
    string name;

    $timeformat(-9, 0, "", 1);
    rst_n = 1'b0;
    en    = 1'b1;
    rd    = 1'bx;
    addr  = 4'bx;
    skew  = 2'bx;
    enrol = 1'bx;
    keyrd = 1'bx;
    lock  = 1'bx;
    mask_in = 16'bx;
    noise_mv   = 0.0;
    noise_seed = 17;
    set_offsets(0.0, 0.0, 0);

    // reset test with unknown request inputs
    #2;
    reset_seen = 1'b1;
    repeat (4) @(negedge clk);
    check_powered_down("reset");
    idle_inputs();
    lock = 1'b0;
    rst_n = 1'b1;
    begin
      int cycles;
      wait_calibration("first search", cycles);
      check_sequence("first search", cycles);
      check_code("first search", 1'b0);
    end

    // noise-free searches with reads of every cell
    for (k = 0; k < 12; k++) begin
      name = $sformatf("amplifier %0.1f mV, pair %0.2f mV", amp_cases[k], ref_cases[k]);
      set_offsets(amp_cases[k], ref_cases[k], k);
      reset_and_calibrate(name, 1'b0);
      if (k < 6 || k >= 10) read_all_skews(name);
    end

    // pair offset cancelled
    for (k = 0; k < 8; k++) begin
      name = $sformatf("pair cancelled, amplifier %0.1f mV, pair %0.1f mV", amp_pairs[k], ref_pairs[k]);
      set_offsets(amp_pairs[k], ref_pairs[k], k);
      reset_and_calibrate(name, 1'b0);
      if (k < 2) read_all_skews(name);
    end

    // noisy searches and reads
    noise_mv = 0.3;
    for (k = 0; k < 8; k++) begin
      noise_seed = 101 + k;
      name = $sformatf("noisy, amplifier %0.1f mV, pair %0.1f mV", amp_pairs[k], ref_pairs[k]);
      set_offsets(amp_pairs[k], ref_pairs[k], k);
      reset_and_calibrate(name, 1'b1);
      read_all_skews(name);
    end
    noise_mv = 0.0;

    // end check
    for (k = 0; k < 2; k++) begin
      name = $sformatf("within an LSB past the end, amplifier %0.1f mV", amp_within[k]);
      set_offsets(amp_within[k], ref_within[k], k);
      reset_and_calibrate(name, 1'b0);
      if (cal_fail !== 1'b0 || cal_end_cycles == 0)
        fail($sformatf("%s: CAL_FAIL %b after %0d cycles of end check", name, cal_fail, cal_end_cycles));
      read_all_skews(name);
    end
    for (k = 0; k < 4; k++) begin
      set_offsets(amp_beyond[k], ref_beyond[k], k);
      out_of_range($sformatf("beyond the end, amplifier %0.1f mV", amp_beyond[k]));
    end
    $display("calibration cycles: %0d, %0d with the end check", cycles_seen[0], cycles_seen[1]);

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

    // enrolment and key read-out with known masks and keys
    set_offsets(9.3, 0.2, 1);
    reset_and_calibrate("enrolment", 1'b0);
    check_clock_stopped("idle after CAL_DONE");
    enrol_cells("enrolment", 16'hffc0, 1'b1);
    read_key("key read, enrolled mask", mask, 16'h5540, 1'b1);
    read_key("key read, every cell", 16'hffff, 16'h5555, 1'b1);
    read_key("key read, no cell", 16'h0000, 16'h0000, 1'b1);
    read_key("key read, last cell only", 16'h8000, 16'h0000, 1'b1);
    read_key("key read, first cell only", 16'h0001, 16'h0001, 1'b1);
    read_cells("raw reads after commands", 2'b01, 1'b1);
    check_clock_stopped("idle after raw reads");
    enrol_cells("second enrolment", 16'hffc0, 1'b1);

    set_enrol_offsets(-13.8);
    reset_and_calibrate("enrolment at +-60 and +-10 mV", 1'b0);
    enrol_cells("enrolment at +-60 and +-10 mV", 16'h5555, 1'b1);
    read_key("key read at +-60 and +-10 mV", mask, 16'h1111, 1'b1);
    read_key("key read of a foreign mask", 16'h3c5a, 16'h1818, 1'b1);

    // held requests, LOCK and REFUSED
    held_command("held ENROL", 1'b1, 16'h0000);
    held_command("held KEYRD", 1'b0, mask);
    locked_ports("LOCK", mask, 16'h1111);
    manipulated_mask("manipulated mask under LOCK", mask);
    refusal_flag("REFUSED");
    enrol_cells("enrolment after the REFUSED cases", 16'h5555, 1'b1);

    // refused commands
    commands_while_busy("commands while busy");
    commands_before_cal_done("commands before CAL_DONE");
    commands_with_en_low("commands with EN low");

    // aborts by EN low and by RST_N, across the command's states
    set_offsets(-6.1, 0.1, 2);
    begin
      int after;
      int points [10];
      points = '{1, 2, 3, 4, 5, 17, 33, 63, 65, 66};
      for (k = 0; k < 20; k++) begin
        after = points[k % 10];
        name = $sformatf("%s abort %0d cycles into enrolment", k < 10 ? "EN" : "RST_N", after);
        abort_command(name, k < 10, 1'b1, after, k % 2);
      end
      for (k = 0; k < 16; k++) begin
        after = points[k % 8];
        name = $sformatf("%s abort %0d cycles into a key read", k < 8 ? "EN" : "RST_N", after);
        abort_command(name, k < 8, 1'b0, after, k % 2);
      end
    end
    abort_read("EN abort in a raw read's first cycle", 1'b1, 1'b0);
    abort_read("EN abort in a raw read's second cycle", 1'b1, 1'b1);
    abort_read("RST_N abort in a raw read's first cycle", 1'b0, 1'b0);
    abort_read("RST_N abort in a raw read's second cycle", 1'b0, 1'b1);
    enrol_cells("enrolment after aborts", expected_mask(), 1'b0);
    read_key("key read after aborts", mask, 16'h0000, 1'b0);
    abort_command("EN low with ENROL_DONE and KEY_VALID high", 1'b1, 1'b0, 60, 1'b0);

    // the latch clock through power-down
    drop_during_evaluation("EN low in an evaluation, EN rising with CLK low", 1'b1, 1'b1);
    drop_during_evaluation("EN low in an evaluation, EN rising with CLK high", 1'b1, 1'b0);
    drop_during_evaluation("RST_N low in an evaluation", 1'b0, 1'b1);
    drop_before_evaluation("EN low with CLK high in a raw read's second cycle", 1'b0);
    drop_before_evaluation("EN low with CLK high in an enrolment read's second cycle", 1'b1);
    enrol_cells("enrolment after the drops", expected_mask(), 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish(0);
  end

  initial begin
    #5ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
