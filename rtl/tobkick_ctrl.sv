// ---------------------------------------------------------------------------
// tobkick_ctrl.sv : chirp sequencer, boost and clock-ready qualifier
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module tobkick_ctrl #(
  parameter int HANDOVER = 7200
) (
  input  logic       en,
  input  logic       bias_ok,
  input  logic       clk,
  input  logic [3:0] nsel,
  input  logic       boost_en,
  input  logic       xclk,
  input  logic       qual,
  input  logic       boost_on,
  output logic [5:0] code,
  output logic       ring_en,
  output logic       drive_en,
  output logic       done,
  output logic       ready,
  output logic       boost
);

  logic       rst_n;
  logic [3:0] nsel_held;
  logic       boost_en_held;
  logic [3:0] count;

  // held in reset until the bias reports a settled reference
  assign rst_n = en & bias_ok;

  // NSEL and BOOST_EN capture
  // Both pins are held in latches because no clock runs at the release.
  // Each latch is open while the reset is asserted and its gate is the
  // reset net itself, so it closes on the edge that releases the counters,
  // at least half a CHIRP period before the first rise reads NSEL and two
  // slicer rises before the qualifier reads BOOST_EN. The assignments are
  // blocking because Verilator rejects a nonblocking one in a latch.
  always_latch begin
    if (!rst_n)
      nsel_held = nsel;
  end

  always_latch begin
    if (!rst_n)
      boost_en_held = boost_en;
  end

  // N = nsel_held + 1 chirp cycles per code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'd63;
      count <= 4'd0;
      done  <= 1'b0;
    end else if (!done) begin
      if (count >= nsel_held) begin
        count <= 4'd0;
        if (code == 6'd0)
          done <= 1'b1;
        else
          code <= code - 6'd1;
      end else begin
        count <= count + 4'd1;
      end
    end
  end

  assign ring_en  = rst_n & ~done;
  assign drive_en = rst_n & ~done;

  // boost hand-over and clock-ready qualifier
  tobkick_qual #(
    .HANDOVER (HANDOVER)
  ) qualifier (
    .rst_n    (rst_n),
    .xclk     (xclk),
    .done     (done),
    .qual     (qual),
    .boost_en (boost_en_held),
    .boost_on (boost_on),
    .ready    (ready),
    .boost    (boost)
  );

endmodule
