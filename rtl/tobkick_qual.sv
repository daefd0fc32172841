// ---------------------------------------------------------------------------
// tobkick_qual.sv : boost hand-over and clock-ready qualifier
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module tobkick_qual #(
  parameter int COUNT       = 48,
  parameter int BOOST_DELAY = 24,
  parameter int HANDOVER    = 7200   // 300 us: 90% amplitude is reached 261 us after the first
                                     // qualified cycle at ff_1v98_85, the slowest corner
                                     // (model, CI run of commit 51e3c18)
) (
  input  logic rst_n,
  input  logic xclk,
  input  logic done,
  input  logic qual,
  input  logic boost_en,
  input  logic boost_on,
  output logic ready,
  output logic boost
);

  localparam int WAIT_BITS = $clog2(BOOST_DELAY + 1);

  logic [1:0]  reset_sync;
  logic        xrst_n;
  logic [1:0]  done_sync;
  logic [1:0]  qual_sync;
  logic [1:0]  boost_on_sync;
  logic [5:0]  count;
  logic        counted;
  logic        count_open;
  logic        handover_run;
  logic [13:0] handover_count;
  logic        handover_end;
  logic        handed_over;
  logic [WAIT_BITS-1:0] boost_wait;

  // reset release
  // EN low stops xclk, so the reset is applied at once and only its
  // release waits for two clock edges.
  always_ff @(posedge xclk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign xrst_n = reset_sync[1];

  // qualified cycles after the hand-over
  // COUNT must exceed the 40 cycles for which a detector that kept the
  // chirp's charge could still qualify after release.
  always_ff @(posedge xclk or negedge xrst_n) begin
    if (!xrst_n) begin
      done_sync     <= 2'b00;
      qual_sync     <= 2'b00;
      boost_on_sync <= 2'b11;
      count         <= 6'd0;
      counted       <= 1'b0;
    end else begin
      done_sync     <= {done_sync[0], done};
      qual_sync     <= {qual_sync[0], qual};
      boost_on_sync <= {boost_on_sync[0], boost_on};
      if (!counted && count_open) begin
        if (done_sync[1] && qual_sync[1]) begin
          if (count == 6'(COUNT - 1))
            counted <= 1'b1;
          else
            count <= count + 6'd1;
        end else begin
          count <= 6'd0;
        end
      end
    end
  end

  // hand-over time-out
  // The time-out runs from the first qualified cycle to its end whatever
  // the detector does meanwhile, because the XOUT swing does not measure
  // the motional current while the boost drives C2. With boost_en low the
  // hand-over counts as done from the release.
  always_ff @(posedge xclk or negedge xrst_n) begin
    if (!xrst_n) begin
      handover_run   <= 1'b0;
      handover_count <= 14'd0;
      handed_over    <= 1'b0;
    end else if (handover_end) begin
      handover_run <= 1'b0;
      handed_over  <= 1'b1;
    end else if (handover_run) begin
      handover_count <= handover_count + 14'd1;
    end else if (boost_en && !handed_over && done_sync[1] && qual_sync[1]) begin
      handover_run <= 1'b1;
    end
  end

  // The count waits for boost_on, the boost's own report that all of its
  // stages are off. After BOOST falls the boost fades its stage 3 and
  // holds stages 1 and 2 for an RC delay of 2 to 3 us, and XOUT's mean
  // moves the slicer's duty until they stop, so the count, and READY after
  // it, must not start on the fall of BOOST.
  assign handover_end = handover_run && handover_count == 14'(HANDOVER - 1);
  assign count_open   = (handed_over || !boost_en) && !boost_on_sync[1];

  // BOOST
  // BOOST waits BOOST_DELAY rises after the synchronised done, for the
  // restore switch to open. A time-out that ends first, or on the same
  // rise, keeps it low for the rest of the start.
  always_ff @(posedge xclk or negedge xrst_n) begin
    if (!xrst_n) begin
      boost_wait <= '0;
      boost      <= 1'b0;
    end else begin
      if (done_sync[1] && boost_wait != WAIT_BITS'(BOOST_DELAY))
        boost_wait <= boost_wait + 1'b1;
      if (handover_end || handed_over || !boost_en)
        boost <= 1'b0;
      else if (done_sync[1] && boost_wait == WAIT_BITS'(BOOST_DELAY - 1))
        boost <= 1'b1;
    end
  end

  // READY launch
  // READY drives the enable of the kit clock gate, whose latch closes on
  // the rise of xclk. Launched from the rise, it raced that closing and
  // could cut the first gated pulse, so it moves on the fall, while the
  // latch is open and xclk is low.
  always_ff @(negedge xclk or negedge xrst_n) begin
    if (!xrst_n)
      ready <= 1'b0;
    else
      ready <= counted;
  end

endmodule
