// ---------------------------------------------------------------------------
// seq_tb.sv : self-checking bench of the sequencer and qualifier
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module seq_tb;

  // -------------------------------------------------------------------------
  // Timing grid
  // -------------------------------------------------------------------------
  // Every CHIRP edge, slicer edge and input change falls on its own slot of
  // an 8 ps grid, and every check lands 1 ps after an event. No two of them
  // share a time step, so the outcome never depends on scheduling order.
  // Random NSEL changes have a slot apart from EN and BIAS_OK, because one
  // in the time step of the release would race the closing of the latch.
  localparam longint GRID          = 8;
  localparam longint RING_SLOT     = 0;
  localparam longint SLICER_SLOT   = 2;
  localparam longint STIMULUS_SLOT = 4;
  localparam longint NSEL_SLOT     = 6;

  localparam int     COUNT         = 48;
  localparam int     SYNC_STAGES   = 2;
  localparam longint XTAL_PERIOD   = 41667;
  localparam longint CASE_LIMIT    = 2_000_000_000;
  localparam int     KINDS         = 11;
  localparam int     SHOWN         = 20;

  // slicer modes
  localparam int SLICER_OFF     = 0;
  localparam int SLICER_CHIRP   = 1;
  localparam int SLICER_CRYSTAL = 2;

  // -------------------------------------------------------------------------
  // Device under test
  // -------------------------------------------------------------------------
  logic       en       = 1'b1;
  logic       bias_ok  = 1'b1;
  logic       clk      = 1'b0;
  logic [3:0] nsel     = 4'd5;
  logic       xclk     = 1'b0;
  logic       qual     = 1'b0;
  logic [5:0] code;
  logic       ring_en;
  logic       drive_en;
  logic       done;
  logic       ready;

  tobkick_ctrl dut (
    .en       (en),
    .bias_ok  (bias_ok),
    .clk      (clk),
    .nsel     (nsel),
    .xclk     (xclk),
    .qual     (qual),
    .code     (code),
    .ring_en  (ring_en),
    .drive_en (drive_en),
    .done     (done),
    .ready    (ready)
  );

  // -------------------------------------------------------------------------
  // Random numbers
  // -------------------------------------------------------------------------
  // A local xorshift generator keeps the stimulus identical on every
  // simulator for one seed.
  int unsigned random_state = 32'h1d2c_3b4a;

  function automatic int unsigned draw();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic longint pick(longint low, longint high);
    longint span;
    span = high - low + 1;
    return low + longint'(draw()) % span;
  endfunction

  task automatic wait_slot(longint delay, longint slot);
    longint present;
    longint target;
    present = longint'($time);
    target  = present + delay;
    target  = target + (slot - target % GRID + GRID) % GRID;
    if (target > present)
      #(target - present);
  endtask

  // -------------------------------------------------------------------------
  // Reference model
  // -------------------------------------------------------------------------
  // The sequencer is held as the count of CHIRP rises since release: the
  // code is 63 - rises / N and done is set from 64 N rises on. N follows
  // NSEL while the reset is asserted and keeps its value from the release
  // until the next reset. The qualifier samples done and qual from the
  // third slicer rise after release, counts a run of COUNT qualified
  // samples two rises before it completes, and passes the completed count
  // to ready at the next fall.
  bit          model_valid = 1'b0;
  int unsigned model_length = 6;
  int unsigned chirp_rises;
  int unsigned slicer_rises;
  int unsigned qualified_run;
  bit [1:0]    run_complete;
  bit          model_counted;
  logic        model_ready;

  function automatic bit model_reset();
    return !(en && bias_ok);
  endfunction

  function automatic bit model_done();
    return !model_reset() && chirp_rises >= 64 * model_length;
  endfunction

  function automatic logic [5:0] model_code();
    if (model_reset())
      return 6'd63;
    if (model_done())
      return 6'd0;
    return 6'(63 - chirp_rises / model_length);
  endfunction

  function automatic bit model_enable();
    return !model_reset() && !model_done();
  endfunction

  task automatic model_inputs();
    if (model_reset()) begin
      model_valid   = 1'b1;
      model_length  = int'(nsel) + 1;
      chirp_rises   = 0;
      slicer_rises  = 0;
      qualified_run = 0;
      run_complete  = 2'b00;
      model_counted = 1'b0;
      model_ready   = 1'b0;
    end
  endtask

  task automatic model_chirp_rise();
    if (!model_reset())
      chirp_rises = chirp_rises + 1;
  endtask

  task automatic model_slicer_rise();
    if (!model_reset()) begin
      slicer_rises = slicer_rises + 1;
      if (run_complete[1])
        model_counted = 1'b1;
      run_complete[1] = run_complete[0];
      run_complete[0] = 1'b0;
      if (slicer_rises > SYNC_STAGES) begin
        qualified_run   = (model_done() && qual) ? qualified_run + 1 : 0;
        run_complete[0] = qualified_run >= COUNT;
      end
    end
  endtask

  task automatic model_slicer_fall();
    if (!model_reset())
      model_ready = model_counted;
  endtask

  // -------------------------------------------------------------------------
  // Comparison
  // -------------------------------------------------------------------------
  int failures    = 0;
  int comparisons = 0;

  task automatic fail(string what);
    failures = failures + 1;
    if (failures <= SHOWN)
      $display("seq_tb: %0t ps: %s", $time, what);
  endtask

  task automatic compare();
    if (!model_valid)
      return;
    comparisons = comparisons + 1;
    if (code !== model_code() || ring_en !== model_enable()
        || drive_en !== model_enable() || done !== model_done()
        || ready !== model_ready)
      fail($sformatf("code %0d/%0d ring_en %b/%b drive_en %b/%b done %b/%b ready %b/%b (bench/model)",
                     code, model_code(), ring_en, model_enable(), drive_en,
                     model_enable(), done, model_done(), ready, model_ready));
  endtask

  always @(clk or xclk or en or bias_ok or qual or nsel) begin
    #1;
    compare();
  end

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------
  task automatic set_enable(logic value);
    en = value;
    model_inputs();
  endtask

  task automatic set_bias(logic value);
    bias_ok = value;
    model_inputs();
  endtask

  task automatic set_qual(logic value);
    qual = value;
  endtask

  int nsel_changes = 0;

  task automatic set_nsel(logic [3:0] value);
    nsel = value;
    if (model_reset())
      model_length = int'(nsel) + 1;
    else if (model_enable())
      nsel_changes = nsel_changes + 1;
  endtask

  task automatic after(longint delay);
    wait_slot(delay, STIMULUS_SLOT);
  endtask

  // -------------------------------------------------------------------------
  // CHIRP: divided ring, running while ring_en is high
  // -------------------------------------------------------------------------
  // The period is linear in the bank code between the code 0 and code 63
  // periods of the case, which span the 5 to 75 MHz of the corners.
  longint fast_period = 20000;
  longint slow_period = 100000;

  function automatic longint chirp_half();
    longint period;
    period = fast_period + (slow_period - fast_period) * longint'(code) / 63;
    return period / 2 + pick(0, period / 100);
  endfunction

  initial begin
    forever begin
      if (ring_en !== 1'b1)
        @(ring_en);
      else begin
        wait_slot(chirp_half(), RING_SLOT);
        if (ring_en === 1'b1) begin
          clk = 1'b1;
          model_chirp_rise();
        end
        wait_slot(chirp_half(), RING_SLOT);
        clk = 1'b0;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Slicer clock
  // -------------------------------------------------------------------------
  // In crystal mode the slicer gives a few runt pulses of 8 to 400 ps
  // before the 24 MHz clock, and it stops as soon as EN falls.
  int slicer_mode = SLICER_OFF;
  int runts_left  = 0;

  task automatic slicer_rise();
    xclk = 1'b1;
    model_slicer_rise();
  endtask

  task automatic slicer_fall();
    xclk = 1'b0;
    model_slicer_fall();
  endtask

  initial begin
    forever begin
      if (!en || slicer_mode == SLICER_OFF) begin
        if (xclk) begin
          wait_slot(1, SLICER_SLOT);
          slicer_fall();
        end else
          @(en or slicer_mode);
      end else if (slicer_mode == SLICER_CHIRP) begin
        wait_slot(pick(7000, 100000), SLICER_SLOT);
        if (en)
          slicer_rise();
        wait_slot(pick(7000, 100000), SLICER_SLOT);
        slicer_fall();
      end else if (runts_left > 0) begin
        runts_left = runts_left - 1;
        wait_slot(pick(20000, 120000), SLICER_SLOT);
        if (en)
          slicer_rise();
        wait_slot(pick(1, 400), SLICER_SLOT);
        slicer_fall();
      end else begin
        wait_slot(XTAL_PERIOD / 2 + pick(-2000, 2000), SLICER_SLOT);
        if (en)
          slicer_rise();
        wait_slot(XTAL_PERIOD / 2 + pick(-2000, 2000), SLICER_SLOT);
        slicer_fall();
      end
    end
  end

  // -------------------------------------------------------------------------
  // Detector output toggling at random
  // -------------------------------------------------------------------------
  bit qual_random = 1'b0;

  initial begin
    forever begin
      if (!qual_random)
        @(qual_random);
      else begin
        after(pick(0, 1) != 0 ? pick(20000, 1000000) : pick(1000000, 5000000));
        if (qual_random)
          set_qual(!qual);
      end
    end
  end

  // -------------------------------------------------------------------------
  // NSEL changing at random
  // -------------------------------------------------------------------------
  bit nsel_random = 1'b0;

  initial begin
    forever begin
      if (!nsel_random)
        @(nsel_random);
      else begin
        wait_slot(pick(10000, 1000000), NSEL_SLOT);
        if (nsel_random)
          set_nsel(4'(pick(0, 15)));
      end
    end
  end

  // -------------------------------------------------------------------------
  // Case steps
  // -------------------------------------------------------------------------
  int cases_done     = 0;
  int cases_ready    = 0;
  int cases_aborted  = 0;
  int cases_brownout = 0;
  int cases_forty    = 0;
  int cases_fifty    = 0;
  int cases_nsel     = 0;

  task automatic wait_done(longint limit);
    longint deadline;
    deadline = $time + limit;
    while (!model_done() && $time < deadline)
      after(50000);
    if (!model_done())
      fail("CHIRP never reached done");
  endtask

  task automatic wait_slicer_rises(int count);
    repeat (count) @(posedge xclk);
  endtask

  task automatic start_chirp(bit slicer_early);
    set_qual(pick(0, 1) != 0);
    if (pick(0, 1) != 0)
      set_enable(1'b0);
    else
      set_bias(1'b0);
    after(pick(10000, 2000000));
    set_enable(1'b0);
    set_bias(1'b0);
    slicer_mode = SLICER_OFF;

    set_nsel(4'(pick(0, 15)));
    fast_period = pick(13334, 33333);
    slow_period = pick(55556, 200000);
    after(pick(10000, 500000));

    set_enable(1'b1);
    if (slicer_early)
      slicer_mode = SLICER_CHIRP;
    after(pick(100000, 5000000));
    set_bias(1'b1);
  endtask

  task automatic start_crystal(int runts);
    runts_left  = runts;
    slicer_mode = SLICER_CRYSTAL;
  endtask

  task automatic settle(longint length);
    after(length);
    if (model_done())
      cases_done = cases_done + 1;
    if (model_ready)
      cases_ready = cases_ready + 1;
    qual_random = 1'b0;
    nsel_random = 1'b0;
  endtask

  // The chirp lasts at most 64 x 16 periods of code 63, 205 us.
  localparam longint CHIRP_LIMIT = 300_000_000;

  // ordinary start, detector and NSEL at random
  task automatic case_start();
    nsel_random = pick(0, 2) == 0;
    start_chirp(pick(0, 1) != 0);
    wait_done(CHIRP_LIMIT);
    after(pick(100000, 3000000));
    start_crystal(int'(pick(0, 6)));
    if (pick(0, 2) == 0) begin
      set_qual(1'b0);
      after(pick(0, 2000000));
      set_qual(1'b1);
    end else
      qual_random = 1'b1;
    settle(pick(500000, 8000000));
  endtask

  // EN pulse that ends in the chirp
  task automatic case_short_enable();
    start_chirp(pick(0, 1) != 0);
    after(pick(100000, 20000000));
    if (!model_done())
      cases_aborted = cases_aborted + 1;
    set_enable(1'b0);
    settle(pick(10000, 1000000));
  endtask

  // BIAS_OK drop in the chirp, then the chirp restarts from code 63
  task automatic case_brownout_chirp();
    start_chirp(pick(0, 1) != 0);
    after(pick(100000, 10000000));
    if (!model_done())
      cases_brownout = cases_brownout + 1;
    set_bias(1'b0);
    after(pick(8, 2000000));
    set_bias(1'b1);
    wait_done(CHIRP_LIMIT);
    after(pick(100000, 2000000));
    start_crystal(int'(pick(0, 4)));
    set_qual(1'b1);
    settle(pick(2500000, 6000000));
  endtask

  // BIAS_OK drop while the qualifier counts, slicer still running
  task automatic case_brownout_count();
    start_chirp(1'b1);
    set_qual(1'b1);
    wait_done(CHIRP_LIMIT);
    start_crystal(0);
    after(pick(100000, 2000000));
    cases_brownout = cases_brownout + 1;
    set_bias(1'b0);
    after(pick(8, 1000000));
    set_bias(1'b1);
    wait_done(CHIRP_LIMIT);
    settle(pick(2500000, 5000000));
  endtask

  // Detector that holds the chirp's charge for exactly 40 slicer cycles
  // after done, with the slicer either running through the release or
  // starting late with runts. READY must not rise.
  task automatic case_forty();
    bit early;
    early = pick(0, 1) != 0;
    start_chirp(early);
    set_qual(1'b1);
    if (early) begin
      @(posedge done);
      start_crystal(0);
    end else begin
      wait_done(CHIRP_LIMIT);
      start_crystal(int'(pick(1, 6)));
    end
    wait_slicer_rises(40);
    after(0);
    set_qual(1'b0);
    wait_slicer_rises(100);
    #1;
    if (ready !== 1'b0)
      fail("READY rose on a detector held for 40 cycles after done");
    cases_forty = cases_forty + 1;
    settle(pick(0, 1000000));
  endtask

  // Detector high from the chirp on: READY rises at exactly the fall after
  // the 50th rise
  task automatic case_fifty();
    start_chirp(1'b1);
    set_qual(1'b1);
    @(posedge done);
    start_crystal(0);
    wait_slicer_rises(50);
    #1;
    if (ready !== 1'b0)
      fail("READY rose before the fall after the 50th slicer rise after done");
    @(negedge xclk);
    #1;
    if (ready !== 1'b1)
      fail("READY did not rise at the fall after the 50th slicer rise after done");
    cases_fifty = cases_fifty + 1;
    settle(pick(100000, 1000000));
  endtask

  // EN falls while the qualifier counts
  task automatic case_enable_in_count();
    start_chirp(pick(0, 1) != 0);
    set_qual(1'b1);
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 3)));
    after(pick(100000, 2000000));
    set_enable(1'b0);
    settle(pick(10000, 500000));
  endtask

  // NSEL changing from before the enable to the end of the case, with a
  // BIAS_OK drop in some chirps. Only the NSEL present at each release may
  // set the chirp.
  task automatic case_nsel_change();
    int changes;
    nsel_random = 1'b1;
    changes     = nsel_changes;
    start_chirp(pick(0, 1) != 0);
    if (pick(0, 1) != 0) begin
      after(pick(100000, 5000000));
      set_bias(1'b0);
      after(pick(8, 2000000));
      set_bias(1'b1);
    end
    wait_done(CHIRP_LIMIT);
    if (nsel_changes - changes >= 2)
      cases_nsel = cases_nsel + 1;
    after(pick(100000, 2000000));
    start_crystal(int'(pick(0, 4)));
    set_qual(1'b1);
    settle(pick(2500000, 6000000));
  endtask

  task automatic run_case(int index);
    case (index % KINDS)
      4:       case_short_enable();
      5:       case_brownout_chirp();
      6:       case_brownout_count();
      7:       case_forty();
      8:       case_fifty();
      9:       case_enable_in_count();
      10:      case_nsel_change();
      default: case_start();
    endcase
  endtask

  // -------------------------------------------------------------------------
  // Main
  // -------------------------------------------------------------------------
  int unsigned seed  = 1;
  int          cases = 30;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cases=%d", cases));
    random_state = random_state ^ (seed * 32'h9e37_79b9);
    if (random_state == 0)
      random_state = 1;

    // Registers start at the simulator's random values with EN and BIAS_OK
    // high, and the model joins at the first reset. The slicer runs at
    // least two cycles first because the simulator applies a reset only on
    // its edge: a start with the synchronised reset already low and READY
    // high would otherwise hold READY, where a real flop clears it at once.
    slicer_mode = SLICER_CHIRP;
    after(pick(500000, 2000000));

    for (int index = 0; index < cases; index++) begin
      fork
        run_case(index);
        begin
          #(CASE_LIMIT);
          fail($sformatf("case %0d did not end", index));
          $display("failures = %0d", failures);
          $finish;
        end
      join_any
      disable fork;
    end

    if (cases >= KINDS) begin
      if (cases_done == 0 || cases_ready == 0 || cases_aborted == 0
          || cases_brownout == 0 || cases_forty == 0 || cases_fifty == 0
          || cases_nsel == 0)
        fail("a kind of case was never reached");
      if (cases_ready == cases_done)
        fail("READY rose in every case that reached done");
    end
    $display("seq_tb: seed %0d, %0d cases, %0d comparisons, done in %0d, ready in %0d, aborted %0d, brown-outs %0d, held 40 cycles %0d, ready at fall 50 %0d, NSEL changed in chirp %0d (%0d changes)",
             seed, cases, comparisons, cases_done, cases_ready, cases_aborted, cases_brownout,
             cases_forty, cases_fifty, cases_nsel, nsel_changes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
