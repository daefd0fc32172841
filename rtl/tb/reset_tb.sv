// ---------------------------------------------------------------------------
// reset_tb.sv : unknown outputs around reset, for Icarus
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam int TRIALS = 64;
  localparam int CYCLES = 80;
  localparam int SHOWN  = 20;

  // -------------------------------------------------------------------------
  // Device under test
  // -------------------------------------------------------------------------
  logic       en;
  logic       bias_ok;
  logic       clk  = 1'b0;
  logic [3:0] nsel = 4'd0;
  logic       boost_en = 1'b1;
  logic       xclk = 1'b0;
  logic       qual = 1'b0;
  logic       boost_on = 1'b0;
  logic [5:0] code;
  logic       ring_en;
  logic       drive_en;
  logic       done;
  logic       ready;
  logic       boost;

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

  // -------------------------------------------------------------------------
  // Random numbers
  // -------------------------------------------------------------------------
  int unsigned random_state = 32'h5eed_0c1d;

  function automatic int unsigned draw();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic int pick(int low, int high);
    return low + int'(draw() % (high - low + 1));
  endfunction

  // -------------------------------------------------------------------------
  // Register state
  // -------------------------------------------------------------------------
  // Each register keeps what the bench writes until the logic writes it.
  task automatic scramble(bit unknown);
    dut.code                 = unknown ? 'x : 6'(draw());
    dut.nsel_held                = unknown ? 'x : 4'(draw());
    dut.boost_en_held            = unknown ? 'x : 1'(draw());
    dut.count                    = unknown ? 'x : 4'(draw());
    dut.done                     = unknown ? 'x : 1'(draw());
    dut.qualifier.reset_sync     = unknown ? 'x : 2'(draw());
    dut.qualifier.done_sync      = unknown ? 'x : 2'(draw());
    dut.qualifier.qual_sync      = unknown ? 'x : 2'(draw());
    dut.qualifier.boost_on_sync  = unknown ? 'x : 2'(draw());
    dut.qualifier.count          = unknown ? 'x : 6'(draw());
    dut.qualifier.counted        = unknown ? 'x : 1'(draw());
    dut.qualifier.handover_run   = unknown ? 'x : 1'(draw());
    dut.qualifier.handover_count = unknown ? 'x : 14'(draw());
    dut.qualifier.handed_over    = unknown ? 'x : 1'(draw());
    dut.qualifier.boost_wait     = unknown ? 'x : 5'(draw());
    dut.qualifier.boost          = unknown ? 'x : 1'(draw());
    dut.qualifier.ready          = unknown ? 'x : 1'(draw());
  endtask

  // -------------------------------------------------------------------------
  // Checks
  // -------------------------------------------------------------------------
  int unknown_outputs = 0;
  int boost_in_reset  = 0;
  int checks          = 0;

  // The held NSEL, the hand-over registers and the BOOST_ON synchroniser
  // are counted with the outputs because Icarus takes the else branch of an
  // unknown comparison, so an unknown N, count or hold never shows on an
  // output.
  function automatic int unknowns();
    return int'($isunknown(code)) + int'($isunknown(ring_en))
         + int'($isunknown(drive_en)) + int'($isunknown(done))
         + int'($isunknown(ready)) + int'($isunknown(boost))
         + int'($isunknown(dut.nsel_held)) + int'($isunknown(dut.boost_en_held))
         + int'($isunknown(dut.qualifier.handover_run))
         + int'($isunknown(dut.qualifier.handover_count))
         + int'($isunknown(dut.qualifier.handed_over))
         + int'($isunknown(dut.qualifier.boost_wait))
         + int'($isunknown(dut.qualifier.boost_on_sync));
  endfunction

  task automatic check(string step, int trial, bit in_reset);
    int found;
    checks = checks + 1;
    found  = unknowns();
    if (found > 0) begin
      unknown_outputs = unknown_outputs + found;
      if (unknown_outputs <= SHOWN)
        $display("reset_tb: trial %0d, %s: code %b ring_en %b drive_en %b done %b ready %b boost %b held NSEL %b held BOOST_EN %b hand-over %b %b %b wait %b BOOST_ON sync %b",
                 trial, step, code, ring_en, drive_en, done, ready, boost, dut.nsel_held,
                 dut.boost_en_held, dut.qualifier.handover_run, dut.qualifier.handover_count,
                 dut.qualifier.handed_over, dut.qualifier.boost_wait,
                 dut.qualifier.boost_on_sync);
    end
    if (in_reset && boost !== 1'b0) begin
      boost_in_reset = boost_in_reset + 1;
      if (boost_in_reset <= SHOWN)
        $display("reset_tb: trial %0d, %s: BOOST %b in reset", trial, step, boost);
    end
  endtask

  // -------------------------------------------------------------------------
  // Clocks
  // -------------------------------------------------------------------------
  task automatic chirp_cycle();
    #(pick(7, 100)) clk = 1'b1;
    #(pick(7, 100)) clk = 1'b0;
  endtask

  task automatic slicer_cycle();
    #(pick(1, 30)) xclk = 1'b1;
    #(pick(1, 30)) xclk = 1'b0;
  endtask

  task automatic run_clocks(string step, int trial, bit in_reset);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      if (pick(0, 3) == 0)
        qual = !qual;
      if (pick(0, 3) == 0)
        boost_on = !boost_on;
      fork
        chirp_cycle();
        slicer_cycle();
      join
      check(step, trial, in_reset);
    end
  endtask

  // -------------------------------------------------------------------------
  // Trials
  // -------------------------------------------------------------------------
  // Each trial starts from X or random registers with EN and BIAS_OK high
  // or unknown, as after a supply ramp, and drops one or both of them. The
  // reset is asserted by that fall because a simulator applies an
  // asynchronous reset only on its edge: a reset held low from time zero
  // leaves the registers at their start values in Icarus and Verilator.
  // NSEL and BOOST_EN are unknown from the release on, so logic that read
  // a pin instead of its held value would give an unknown output.
  initial begin
    for (int trial = 0; trial < TRIALS; trial++) begin
      if (trial == 0 || pick(0, 1) == 0) begin
        en      = 1'bx;
        bias_ok = 1'bx;
      end else begin
        en      = 1'b1;
        bias_ok = 1'b1;
      end
      nsel     = 4'(pick(0, 15));
      boost_en = 1'(pick(0, 1));
      qual     = 1'(pick(0, 1));
      boost_on = 1'(pick(0, 1));
      if (trial > 0)
        scramble(trial % 2 == 1);
      #1;

      case (pick(0, 2))
        0:       en = 1'b0;
        1:       bias_ok = 1'b0;
        default: begin
          en      = 1'b0;
          bias_ok = 1'b0;
        end
      endcase
      #1;
      check("in reset", trial, 1'b1);
      run_clocks("in reset with clocks", trial, 1'b1);

      en = 1'b1;
      #(pick(1, 200));
      bias_ok = 1'b1;
      #1;
      nsel     = 'x;
      boost_en = 'x;
      check("at release", trial, 1'b0);
      run_clocks("after release", trial, 1'b0);
    end

    $display("reset_tb: %0d trials, %0d checks", TRIALS, checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("boost_in_reset = %0d", boost_in_reset);
    $finish;
  end

endmodule
