// ---------------------------------------------------------------------------
// tobkick_qual.sv : clock-ready qualifier in the slicer clock domain
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module tobkick_qual #(
  parameter int COUNT = 48
) (
  input  logic rst_n,
  input  logic xclk,
  input  logic done,
  input  logic qual,
  output logic ready
);

  logic [1:0] reset_sync;
  logic       xrst_n;
  logic [1:0] done_sync;
  logic [1:0] qual_sync;
  logic [5:0] count;
  logic       counted;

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

  // qualified cycles after done
  // COUNT must exceed the 40 cycles for which a detector that kept the
  // chirp's charge could still qualify after release.
  always_ff @(posedge xclk or negedge xrst_n) begin
    if (!xrst_n) begin
      done_sync <= 2'b00;
      qual_sync <= 2'b00;
      count     <= 6'd0;
      counted   <= 1'b0;
    end else begin
      done_sync <= {done_sync[0], done};
      qual_sync <= {qual_sync[0], qual};
      if (!counted) begin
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
