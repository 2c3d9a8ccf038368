`timescale 1ns/1ps

// Envelope interface of polar_pa. The baseband's 4-bit code is retimed by one register on the
// rising edge of the envelope clock, so the four DAC bits d0..d3 switch together once each sample.
// An asserted rst_n clears the register at once, without a clock, and while tx_en is low every
// clock edge loads 0, so the DAC idles at code 0 when the transmitter is off.
module env_if (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tx_en,
  input  logic [3:0] code,
  output logic [3:0] d
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      d <= 4'd0;
    else if (!tx_en)
      d <= 4'd0;
    else
      d <= code;
  end

endmodule
