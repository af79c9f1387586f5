// rkz_lo: the LO of the clocked channel from CLK (400 kHz = 8 x f_LO).
// A four-stage Johnson counter gives four 50 kHz phases 45 deg apart, each high for
// exactly 4 of 8 clocks; PH[k] is PH[k-1] one CLK later. The feedback
// ~q[3] & (q[0] | ~q[2]) keeps the 8-state cycle and takes each of the 8 other states
// into it within 5 clocks. RSTN clears everything at once and is released through
// two flops. PHN and CREF (PH0 XOR PH2, 100 kHz) come from flops of their own, so
// every output is a flop's output with one clock-to-output delay.
`timescale 1ns/1ps
module rkz_lo (
  input  logic       CLK,
  input  logic       RSTN,
  output logic [3:0] PH,
  output logic [3:0] PHN,
  output logic       CREF
);
  logic [1:0] sync;
  logic [3:0] nxt;

  // reset: asserted at once, released on the second CLK edge after RSTN rises
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};

  assign nxt = {PH[2:0], ~PH[3] & (PH[0] | ~PH[2])};

  always_ff @(posedge CLK or negedge sync[1])
    if (!sync[1]) begin
      PH   <= 4'b0000;
      PHN  <= 4'b1111;
      CREF <= 1'b0;
    end else begin
      PH   <= nxt;
      PHN  <= ~nxt;
      CREF <= nxt[0] ^ nxt[2];
    end
endmodule
