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
  // Random NSEL and BOOST_EN changes have a slot apart from EN and
  // BIAS_OK, because one in the time step of the release would race the
  // closing of the latches.
  localparam longint GRID          = 8;
  localparam longint RING_SLOT     = 0;
  localparam longint SLICER_SLOT   = 2;
  localparam longint STIMULUS_SLOT = 4;
  localparam longint CONFIG_SLOT   = 6;

  localparam int     COUNT          = 48;
  localparam int     SYNC_STAGES    = 2;
  localparam int     BOOST_DELAY    = 24;
  localparam int     SHORT_HANDOVER = 20;
  localparam int     UNITS          = 2;
  localparam longint XTAL_PERIOD    = 41667;
  localparam longint CASE_LIMIT     = 2_000_000_000;
  localparam int     HOLD_SHORTEST  = 30;
  localparam int     HOLD_LONGEST   = 100;
  localparam int     KINDS          = 18;
  localparam int     SHOWN          = 20;

  // slicer modes
  localparam int SLICER_OFF     = 0;
  localparam int SLICER_CHIRP   = 1;
  localparam int SLICER_CRYSTAL = 2;

  // -------------------------------------------------------------------------
  // Devices under test
  // -------------------------------------------------------------------------
  // Unit 0 keeps the default HANDOVER. Unit 1 shares every input but
  // BOOST_ON, which comes from a boost of its own, and has a HANDOVER below
  // BOOST_DELAY, so its hand-over can end before BOOST rises.
  logic       en       = 1'b1;
  logic       bias_ok  = 1'b1;
  logic       clk      = 1'b0;
  logic [3:0] nsel     = 4'd5;
  logic       boost_en = 1'b1;
  logic       xclk     = 1'b0;
  logic       qual     = 1'b0;
  logic       boost_on       = 1'b0;
  logic       short_boost_on = 1'b0;
  logic [5:0] code;
  logic       ring_en;
  logic       drive_en;
  logic       done;
  logic       ready;
  logic       boost;
  logic [5:0] short_code;
  logic       short_ring_en;
  logic       short_drive_en;
  logic       short_done;
  logic       short_ready;
  logic       short_boost;

  tobkick_ctrl dut (
    .en       (en),
    .bias_ok  (bias_ok),
    .clk      (clk),
    .nsel     (nsel),
    .boost_en (boost_en),
    .xclk     (xclk),
    .qual     (qual),
    .boost_on (boost_on),
    .code     (code),
    .ring_en  (ring_en),
    .drive_en (drive_en),
    .done     (done),
    .ready    (ready),
    .boost    (boost)
  );

  tobkick_ctrl #(
    .HANDOVER (SHORT_HANDOVER)
  ) short_dut (
    .en       (en),
    .bias_ok  (bias_ok),
    .clk      (clk),
    .nsel     (nsel),
    .boost_en (boost_en),
    .xclk     (xclk),
    .qual     (qual),
    .boost_on (short_boost_on),
    .code     (short_code),
    .ring_en  (short_ring_en),
    .drive_en (short_drive_en),
    .done     (short_done),
    .ready    (short_ready),
    .boost    (short_boost)
  );

  function automatic int handover(int unit);
    return unit == 0 ? dut.HANDOVER : short_dut.HANDOVER;
  endfunction

  function automatic logic unit_boost_on(int unit);
    return unit == 0 ? boost_on : short_boost_on;
  endfunction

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
  // code is 63 - rises / N and done is set from 64 N rises on. N and the
  // boost enable follow their pins while the reset is asserted and keep
  // their values from the release until the next reset.
  //
  // The qualifier samples done and qual from the third slicer rise after
  // release, and its logic acts on each sample two rises later. From the
  // rise at which the logic sees done for the BOOST_DELAY-th time BOOST is
  // high, unless the hand-over has ended by then. The hand-over ends
  // HANDOVER rises after the first rise at which the logic sees done and
  // qual together, whatever it sees between. From the rise after it, or
  // from release with the boost disabled, a run of COUNT qualified rises
  // completes the count, which reaches ready at the next fall. Each unit
  // samples its own boost_on like qual, from a reset value of high, and a
  // rise at which its logic sees boost_on high leaves the run as it is.
  bit          model_valid = 1'b0;
  int unsigned model_length = 6;
  bit          model_boost_en = 1'b1;
  int unsigned chirp_rises;
  int unsigned slicer_rises;
  int unsigned rises_since_done;
  bit [1:0]    sampled_done;
  bit [1:0]    sampled_qual;
  bit [1:0]    sampled_boost_on [UNITS];
  int unsigned done_seen;
  int          handover_rises [UNITS];
  bit          handed_over    [UNITS];
  bit          unqualified    [UNITS];
  int unsigned qualified_run  [UNITS];
  bit          model_counted  [UNITS];
  logic        model_ready    [UNITS];
  logic        model_boost    [UNITS];
  int unsigned model_boost_moves [UNITS];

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
      model_valid      = 1'b1;
      model_length     = int'(nsel) + 1;
      model_boost_en   = boost_en;
      chirp_rises      = 0;
      slicer_rises     = 0;
      rises_since_done = 0;
      sampled_done     = 2'b00;
      sampled_qual     = 2'b00;
      done_seen        = 0;
      for (int unit = 0; unit < UNITS; unit++) begin
        sampled_boost_on[unit] = 2'b11;
        handover_rises[unit] = -1;
        handed_over[unit]    = 1'b0;
        unqualified[unit]    = 1'b0;
        qualified_run[unit]  = 0;
        model_counted[unit]  = 1'b0;
        model_ready[unit]    = 1'b0;
        model_boost[unit]    = 1'b0;
      end
    end
  endtask

  task automatic model_chirp_rise();
    if (!model_reset())
      chirp_rises = chirp_rises + 1;
  endtask

  // One rise of one unit, on what its logic sees at that rise
  task automatic model_unit_rise(int unit, bit seen_done, bit seen_qual, bit seen_boost_on,
                                 bit boost_time);
    bit qualified;
    bit count_open;
    logic boost_before;
    qualified    = seen_done && seen_qual;
    count_open   = (handed_over[unit] || !model_boost_en) && !seen_boost_on;
    boost_before = model_boost[unit];

    if (!model_counted[unit] && count_open) begin
      qualified_run[unit] = qualified ? qualified_run[unit] + 1 : 0;
      if (qualified_run[unit] >= COUNT)
        model_counted[unit] = 1'b1;
    end

    if (model_boost_en && !handed_over[unit]) begin
      if (handover_rises[unit] >= 0) begin
        handover_rises[unit] = handover_rises[unit] + 1;
        if (!qualified)
          unqualified[unit] = 1'b1;
        if (handover_rises[unit] >= handover(unit))
          handed_over[unit] = 1'b1;
      end else if (qualified)
        handover_rises[unit] = 0;
    end

    if (handed_over[unit] || !model_boost_en)
      model_boost[unit] = 1'b0;
    else if (boost_time)
      model_boost[unit] = 1'b1;
    if (model_valid && model_boost[unit] !== boost_before)
      model_boost_moves[unit] = model_boost_moves[unit] + 1;
  endtask

  task automatic model_slicer_rise();
    bit seen_done;
    bit seen_qual;
    bit boost_time;
    bit seen_boost_on;
    if (!model_reset()) begin
      slicer_rises = slicer_rises + 1;
      if (model_done())
        rises_since_done = rises_since_done + 1;
      if (slicer_rises > SYNC_STAGES) begin
        seen_done    = sampled_done[1];
        seen_qual    = sampled_qual[1];
        sampled_done = {sampled_done[0], model_done()};
        sampled_qual = {sampled_qual[0], qual};
        if (seen_done && done_seen < BOOST_DELAY)
          done_seen = done_seen + 1;
        boost_time = seen_done && done_seen == BOOST_DELAY;
        for (int unit = 0; unit < UNITS; unit++) begin
          seen_boost_on          = sampled_boost_on[unit][1];
          sampled_boost_on[unit] = {sampled_boost_on[unit][0], unit_boost_on(unit)};
          model_unit_rise(unit, seen_done, seen_qual, seen_boost_on, boost_time);
        end
      end
    end
  endtask

  task automatic model_slicer_fall();
    if (!model_reset())
      for (int unit = 0; unit < UNITS; unit++)
        model_ready[unit] = model_counted[unit];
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

  task automatic compare_unit(int unit, logic [5:0] unit_code, logic unit_ring_en,
                              logic unit_drive_en, logic unit_done, logic unit_ready,
                              logic unit_boost);
    if (unit_code !== model_code() || unit_ring_en !== model_enable()
        || unit_drive_en !== model_enable() || unit_done !== model_done()
        || unit_ready !== model_ready[unit] || unit_boost !== model_boost[unit])
      fail($sformatf("unit %0d: code %0d/%0d ring_en %b/%b drive_en %b/%b done %b/%b ready %b/%b boost %b/%b (bench/model)",
                     unit, unit_code, model_code(), unit_ring_en, model_enable(), unit_drive_en,
                     model_enable(), unit_done, model_done(), unit_ready, model_ready[unit],
                     unit_boost, model_boost[unit]));
  endtask

  task automatic compare();
    if (!model_valid)
      return;
    comparisons = comparisons + 1;
    compare_unit(0, code, ring_en, drive_en, done, ready, boost);
    compare_unit(1, short_code, short_ring_en, short_drive_en, short_done, short_ready,
                 short_boost);
  endtask

  always @(clk or xclk or en or bias_ok or qual or nsel or boost_en or boost_on
           or short_boost_on) begin
    #1;
    compare();
  end

  // BOOST edges
  // Every move of BOOST out of reset must land on a slicer rise and match
  // a move of the model. A pulse that starts and ends in one time step
  // escapes the sampled comparison and shows here as two extra moves. The
  // slicer rise of each edge is kept for the cases that time it exactly.
  int unsigned boost_moves    [UNITS];
  int          boost_rose_at  [UNITS];
  int          boost_fell_at  [UNITS];
  int          ready_rose_at  [UNITS];

  task automatic boost_moved(int unit, logic value);
    if (!model_valid || model_reset())
      return;
    boost_moves[unit] = boost_moves[unit] + 1;
    if ($time % GRID != SLICER_SLOT || xclk !== 1'b1)
      fail($sformatf("unit %0d: BOOST moved away from a slicer rise", unit));
    if (value === 1'b1)
      boost_rose_at[unit] = int'(rises_since_done);
    else
      boost_fell_at[unit] = int'(rises_since_done);
  endtask

  initial forever begin
    @(boost);
    boost_moved(0, boost);
  end

  initial forever begin
    @(short_boost);
    boost_moved(1, short_boost);
  end

  initial forever begin
    @(posedge ready);
    ready_rose_at[0] = int'(rises_since_done);
  end

  initial forever begin
    @(posedge short_ready);
    ready_rose_at[1] = int'(rises_since_done);
  end

  task automatic clear_edges();
    for (int unit = 0; unit < UNITS; unit++) begin
      boost_rose_at[unit]    = -1;
      boost_fell_at[unit]    = -1;
      ready_rose_at[unit]    = -1;
      boost_on_rose_at[unit] = -1;
      boost_on_fell_at[unit] = -1;
    end
  endtask

  task automatic check_moves();
    for (int unit = 0; unit < UNITS; unit++) begin
      if (boost_moves[unit] != model_boost_moves[unit])
        fail($sformatf("unit %0d: BOOST moved %0d times, model %0d",
                       unit, boost_moves[unit], model_boost_moves[unit]));
      boost_moves[unit]       = 0;
      model_boost_moves[unit] = 0;
    end
  endtask

  // -------------------------------------------------------------------------
  // Boost of each unit
  // -------------------------------------------------------------------------
  // BOOST_ON rises with the unit's BOOST and falls boost_hold crystal
  // periods after BOOST falls, for the RC delay of the boost's stages 1 and
  // 2. The delay runs in time, not in slicer cycles, because it also runs
  // out while EN is low and the slicer is stopped. Each change lands on the
  // stimulus slot at or after its cause. While boost_on_forced is set the
  // bench holds both BOOST_ON high, as a stuck or spurious BOOSTE.
  int          boost_hold      = 0;
  bit          boost_on_forced = 1'b0;
  int unsigned boost_edges      [UNITS];
  int          boost_on_rose_at [UNITS];
  int          boost_on_fell_at [UNITS];

  task automatic set_boost_on(int unit, logic value);
    if (value === unit_boost_on(unit))
      return;
    if (unit == 0)
      boost_on = value;
    else
      short_boost_on = value;
    if (value === 1'b1)
      boost_on_rose_at[unit] = int'(rises_since_done);
    else
      boost_on_fell_at[unit] = int'(rises_since_done);
  endtask

  task automatic follow_boost(int unit, logic value);
    int unsigned mark;
    longint      delay;
    boost_edges[unit] = boost_edges[unit] + 1;
    mark  = boost_edges[unit];
    delay = value === 1'b1 ? 0 : longint'(boost_hold) * XTAL_PERIOD;
    fork
      begin
        wait_slot(delay, STIMULUS_SLOT);
        if (boost_edges[unit] == mark && !boost_on_forced)
          set_boost_on(unit, value === 1'b1);
      end
    join_none
  endtask

  task automatic force_boost_on(bit value);
    boost_on_forced = value;
    set_boost_on(0, value || boost === 1'b1);
    set_boost_on(1, value || short_boost === 1'b1);
  endtask

  initial forever begin
    @(boost);
    follow_boost(0, boost);
  end

  initial forever begin
    @(short_boost);
    follow_boost(1, short_boost);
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

  int boost_en_changes = 0;

  task automatic set_boost_en(logic value);
    if (value !== boost_en && !model_reset())
      boost_en_changes = boost_en_changes + 1;
    boost_en = value;
    if (model_reset())
      model_boost_en = boost_en;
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
  // NSEL and BOOST_EN changing at random
  // -------------------------------------------------------------------------
  bit nsel_random     = 1'b0;
  bit boost_en_random = 1'b0;

  initial begin
    forever begin
      if (!nsel_random)
        @(nsel_random);
      else begin
        wait_slot(pick(10000, 1000000), CONFIG_SLOT);
        if (nsel_random)
          set_nsel(4'(pick(0, 15)));
      end
    end
  end

  initial begin
    forever begin
      if (!boost_en_random)
        @(boost_en_random);
      else begin
        wait_slot(pick(10000, 3000000), CONFIG_SLOT);
        if (boost_en_random)
          set_boost_en(!boost_en);
      end
    end
  end

  // -------------------------------------------------------------------------
  // Case steps
  // -------------------------------------------------------------------------
  int cases_done        = 0;
  int cases_ready       = 0;
  int cases_aborted     = 0;
  int cases_brownout    = 0;
  int cases_forty       = 0;
  int cases_fifty       = 0;
  int cases_nsel        = 0;
  int cases_handover    = 0;
  int cases_cut         = 0;
  int cases_boost_drop  = 0;
  int cases_boost_en    = 0;
  int cases_one_stage   = 0;
  int cases_unqualified = 0;
  int cases_hold_zero   = 0;
  int cases_hold_long   = 0;
  int cases_count_held  = 0;
  int cases_stuck       = 0;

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

  task automatic wait_handover(longint limit);
    longint deadline;
    deadline = $time + limit;
    while (!handed_over[0] && $time < deadline)
      after(500000);
    if (!handed_over[0])
      fail("the hand-over never ended");
  endtask

  task automatic start_chirp(bit slicer_early, bit boost_enable);
    set_qual(pick(0, 1) != 0);
    if (pick(0, 1) != 0)
      set_enable(1'b0);
    else
      set_bias(1'b0);
    after(pick(10000, 2000000));
    set_enable(1'b0);
    set_bias(1'b0);
    slicer_mode = SLICER_OFF;

    // The release waits for both BOOST_ON to fall, so a hold reaches no
    // further than its own case. Restarts within a case, after a drop of EN
    // or BIAS_OK, can still come while BOOST_ON is high.
    boost_hold = 0;
    if (pick(0, 3) != 0)
      boost_hold = int'(pick(longint'(HOLD_SHORTEST), longint'(HOLD_LONGEST)));
    if (!boost_on_forced)
      wait (boost_on === 1'b0 && short_boost_on === 1'b0);

    set_nsel(4'(pick(0, 15)));
    set_boost_en(boost_enable);
    clear_edges();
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
    if (model_ready[0])
      cases_ready = cases_ready + 1;
    qual_random     = 1'b0;
    nsel_random     = 1'b0;
    boost_en_random = 1'b0;
    check_moves();
  endtask

  function automatic bit any_boost();
    return pick(0, 1) != 0;
  endfunction

  function automatic longint crystal_time(int periods);
    return longint'(periods) * XTAL_PERIOD;
  endfunction

  // done to READY of unit 0 in crystal mode, with margin for the
  // synchronisers, the longest hold of BOOST_ON and slicer periods up to 3%
  // longer than the crystal's
  function automatic longint handover_length();
    return crystal_time(handover(0) + HOLD_LONGEST + COUNT + 10 + handover(0) / 32);
  endfunction

  // The chirp lasts at most 64 x 16 periods of code 63, 205 us.
  localparam longint CHIRP_LIMIT = 300_000_000;

  // ordinary start, detector and NSEL at random
  task automatic case_start();
    nsel_random = pick(0, 2) == 0;
    start_chirp(pick(0, 1) != 0, any_boost());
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
    start_chirp(pick(0, 1) != 0, any_boost());
    after(pick(100000, 20000000));
    if (!model_done())
      cases_aborted = cases_aborted + 1;
    set_enable(1'b0);
    settle(pick(10000, 1000000));
  endtask

  // BIAS_OK drop in the chirp, then the chirp restarts from code 63
  task automatic case_brownout_chirp();
    start_chirp(pick(0, 1) != 0, any_boost());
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
    start_chirp(1'b1, any_boost());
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
  // starting late with runts, in the one-stage start. READY must not rise.
  task automatic case_forty();
    bit early;
    early = pick(0, 1) != 0;
    start_chirp(early, 1'b0);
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

  // Detector high from the chirp on in the one-stage start, where BOOST_ON
  // stays low: READY rises at exactly the fall after the 50th rise
  task automatic case_fifty();
    start_chirp(1'b1, 1'b0);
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
    if (boost_on_rose_at[0] != -1 || boost_on_rose_at[1] != -1)
      fail("BOOST_ON rose with BOOST_EN low");
    cases_fifty = cases_fifty + 1;
    settle(pick(100000, 1000000));
  endtask

  // EN falls while the qualifier counts
  task automatic case_enable_in_count();
    start_chirp(pick(0, 1) != 0, any_boost());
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
    start_chirp(pick(0, 1) != 0, any_boost());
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

  // Detector high from release and no other threshold. Counted in slicer
  // rises from the first after done, the logic sees done at rise 3 and
  // that is the first qualified cycle. BOOST rises at rise 26 and falls at
  // rise HANDOVER + 3, which ends the hand-over. The count opens at the
  // rise after that, or SYNC_STAGES + 1 rises after BOOST_ON falls if that
  // is later, and READY follows at the fall after its COUNT-th rise. Unit 1
  // ends its hand-over at rise 23, before BOOST, and its BOOST_ON stays
  // low. The timed hand-overs alternate between a hold of 0 and one of at
  // least 45 crystal periods.
  task automatic case_handover();
    int first_seen;
    int rise_at;
    int fall_at;
    int open_at;
    start_chirp(1'b1, 1'b1);
    boost_hold = cases_handover % 2 == 0 ? 0 : int'(pick(45, longint'(HOLD_LONGEST)));
    set_qual(1'b1);
    @(posedge done);
    start_crystal(0);
    after(handover_length());

    first_seen = SYNC_STAGES + 1;
    for (int unit = 0; unit < UNITS; unit++) begin
      fall_at = first_seen + handover(unit);
      rise_at = SYNC_STAGES + BOOST_DELAY;
      if (fall_at <= rise_at) begin
        if (boost_rose_at[unit] != -1 || boost_fell_at[unit] != -1)
          fail($sformatf("unit %0d: BOOST moved at rises %0d and %0d after done, where the hand-over ended at rise %0d",
                         unit, boost_rose_at[unit], boost_fell_at[unit], fall_at));
        else
          cases_cut = cases_cut + 1;
        if (boost_on_fell_at[unit] != -1)
          fail($sformatf("unit %0d: BOOST_ON fell after rise %0d after done, where BOOST never rose",
                         unit, boost_on_fell_at[unit]));
      end else if (boost_rose_at[unit] != rise_at || boost_fell_at[unit] != fall_at)
        fail($sformatf("unit %0d: BOOST rose at rise %0d and fell at rise %0d after done, not at %0d and %0d",
                       unit, boost_rose_at[unit], boost_fell_at[unit], rise_at, fall_at));

      open_at = fall_at;
      if (boost_on_fell_at[unit] + SYNC_STAGES > open_at)
        open_at = boost_on_fell_at[unit] + SYNC_STAGES;
      if (ready_rose_at[unit] != -1 && ready_rose_at[unit] < open_at + COUNT)
        fail($sformatf("unit %0d: READY rose after rise %0d after done, before the count that BOOST_ON held to rise %0d was complete",
                       unit, ready_rose_at[unit], open_at));
      else if (ready_rose_at[unit] != open_at + COUNT)
        fail($sformatf("unit %0d: READY rose after rise %0d after done, not after rise %0d",
                       unit, ready_rose_at[unit], open_at + COUNT));
    end

    if (boost_hold == 0 && boost_on_fell_at[0] == boost_fell_at[0])
      cases_hold_zero = cases_hold_zero + 1;
    if (boost_on_fell_at[0] >= boost_fell_at[0] + 40 && boost_fell_at[0] != -1)
      cases_hold_long = cases_hold_long + 1;
    cases_handover = cases_handover + 1;
    settle(pick(0, 1000000));
  endtask

  // EN, BIAS_OK or both fall while BOOST is high, which must clear it at
  // once. The start then runs again to done.
  task automatic case_boost_drop();
    start_chirp(pick(0, 1) != 0, 1'b1);
    set_qual(1'b1);
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 3)));
    @(posedge boost);
    after(pick(0, crystal_time(handover(0) - BOOST_DELAY) / 2));
    if (boost !== 1'b1)
      fail("BOOST fell before the drop of EN or BIAS_OK");
    case (pick(0, 2))
      0:       set_enable(1'b0);
      1:       set_bias(1'b0);
      default: begin
        set_enable(1'b0);
        set_bias(1'b0);
      end
    endcase
    #1;
    if (boost !== 1'b0 || short_boost !== 1'b0)
      fail("BOOST stayed high after the drop of EN or BIAS_OK");
    cases_boost_drop = cases_boost_drop + 1;
    after(pick(8, 2000000));
    set_enable(1'b1);
    after(pick(8, 1000000));
    set_bias(1'b1);
    wait_done(CHIRP_LIMIT);
    settle(pick(1000000, 20000000));
  endtask

  // BOOST_EN changing through two starts, the second after a BIAS_OK drop
  // in the boost or the qualifier's count. Only the BOOST_EN present at
  // each release may act.
  task automatic case_boost_en_change();
    int changes;
    boost_en_random = 1'b1;
    start_chirp(pick(0, 1) != 0, any_boost());
    changes = boost_en_changes;
    set_qual(1'b1);
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 3)));
    after(pick(1000000, crystal_time(handover(0) + COUNT)));
    if (boost_en_changes - changes >= 2)
      cases_boost_en = cases_boost_en + 1;
    set_bias(1'b0);
    after(pick(8, 2000000));
    set_bias(1'b1);
    wait_done(CHIRP_LIMIT);
    after(handover_length());
    settle(pick(0, 1000000));
  endtask

  // One-stage start with the detector at random: BOOST never rises and
  // READY comes from the qualifier's count alone
  task automatic case_one_stage();
    start_chirp(pick(0, 1) != 0, 1'b0);
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 6)));
    qual_random = 1'b1;
    after(pick(2000000, 10000000));
    qual_random = 1'b0;
    set_qual(1'b1);
    after(pick(2500000, 5000000));
    if (boost_rose_at[0] != -1 || boost_rose_at[1] != -1)
      fail("BOOST rose with BOOST_EN low");
    if (boost_on_rose_at[0] != -1 || boost_on_rose_at[1] != -1)
      fail("BOOST_ON rose with BOOST_EN low");
    if (model_ready[0])
      cases_one_stage = cases_one_stage + 1;
    settle(pick(0, 1000000));
  endtask

  // Detector at random from release through the hand-over count, whose
  // unqualified cycles must neither clear nor restart it
  task automatic case_handover_random();
    start_chirp(pick(0, 1) != 0, 1'b1);
    qual_random = 1'b1;
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 6)));

    // The first qualified cycle may come late, so the limit is doubled.
    wait_handover(2 * handover_length());
    if (unqualified[0])
      cases_unqualified = cases_unqualified + 1;
    qual_random = 1'b0;
    set_qual(1'b1);
    settle(pick(2500000, 5000000));
  endtask

  // BOOST_ON pulses high in the one-stage count, and QUAL falls and rises
  // again inside the pulse. The count holds through the pulse, so READY
  // rises COUNT + SYNC_STAGES rises after the rise that precedes the fall
  // of BOOST_ON, less the rises already counted before its rise.
  task automatic case_count_hold();
    int counted_before;
    int expected;
    start_chirp(1'b1, 1'b0);
    set_qual(1'b1);
    @(posedge done);
    start_crystal(0);
    wait_slicer_rises(int'(pick(longint'(SYNC_STAGES) + 2, longint'(COUNT) - 4)));
    after(0);
    force_boost_on(1'b1);
    wait_slicer_rises(1);
    after(0);
    set_qual(1'b0);
    wait_slicer_rises(int'(pick(1, 2 * COUNT)));
    after(0);
    set_qual(1'b1);
    wait_slicer_rises(1);
    after(0);
    force_boost_on(1'b0);
    wait_slicer_rises(COUNT + 10);

    // rises 3 to boost_on_rose_at + 2 are counted before the hold
    counted_before = boost_on_rose_at[0];
    expected       = boost_on_fell_at[0] + SYNC_STAGES + COUNT - counted_before;
    for (int unit = 0; unit < UNITS; unit++)
      if (ready_rose_at[unit] != expected)
        fail($sformatf("unit %0d: READY rose after rise %0d after done, not after rise %0d, with %0d rises counted before BOOST_ON rose after rise %0d and fell after rise %0d",
                       unit, ready_rose_at[unit], expected, counted_before,
                       boost_on_rose_at[0], boost_on_fell_at[0]));
    cases_count_held = cases_count_held + 1;
    settle(pick(0, 1000000));
  endtask

  // BOOST_ON stuck high from before the release. READY must stay low to
  // the end of the case though QUAL is high throughout and BOOST runs as
  // usual.
  task automatic case_boost_stuck();
    bit boost_enable;
    boost_enable = any_boost();
    force_boost_on(1'b1);
    start_chirp(pick(0, 1) != 0, boost_enable);
    set_qual(1'b1);
    wait_done(CHIRP_LIMIT);
    start_crystal(int'(pick(0, 6)));
    after(boost_enable ? handover_length() : crystal_time(4 * COUNT));
    settle(pick(0, 1000000));
    if (ready !== 1'b0 || short_ready !== 1'b0 || ready_rose_at[0] != -1
        || ready_rose_at[1] != -1)
      fail("READY rose with BOOST_ON stuck high");
    else
      cases_stuck = cases_stuck + 1;
    force_boost_on(1'b0);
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
      11:      case_handover();
      12:      case_boost_drop();
      13:      case_boost_en_change();
      14:      case_one_stage();
      15:      case_handover_random();
      16:      case_count_hold();
      17:      case_boost_stuck();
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
          || cases_nsel == 0 || cases_handover == 0 || cases_cut == 0
          || cases_boost_drop == 0 || cases_boost_en == 0 || cases_one_stage == 0
          || cases_unqualified == 0 || cases_hold_zero == 0 || cases_hold_long == 0
          || cases_count_held == 0 || cases_stuck == 0)
        fail("a kind of case was never reached");
      if (cases_ready == cases_done)
        fail("READY rose in every case that reached done");
    end
    $display("seq_tb: seed %0d, %0d cases, %0d comparisons, done in %0d, ready in %0d, aborted %0d, brown-outs %0d, held 40 cycles %0d, ready at fall 50 %0d, NSEL changed in chirp %0d (%0d changes), hand-over timed %0d, boost cut %0d, boost dropped %0d, BOOST_EN changed in start %0d (%0d changes), one-stage ready %0d, unqualified in hand-over %0d, BOOST_ON hold 0 %0d, BOOST_ON hold 40 or more %0d, count held %0d, BOOST_ON stuck %0d",
             seed, cases, comparisons, cases_done, cases_ready, cases_aborted, cases_brownout,
             cases_forty, cases_fifty, cases_nsel, nsel_changes, cases_handover, cases_cut,
             cases_boost_drop, cases_boost_en, boost_en_changes, cases_one_stage, cases_unqualified,
             cases_hold_zero, cases_hold_long, cases_count_held, cases_stuck);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
