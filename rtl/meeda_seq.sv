// This sequencer wakes the Meeda amplifier in a fixed order. A rising en passes
// a two-flop synchroniser, then a counter on the gated 8 MHz clock releases the
// bias, the common-mode feedback and the output shorts in turn, and finally
// raises ready. en low clears every flop at once, which powers the amplifier
// down with its outputs shorted. en also gates the clock in the first cell that
// it meets, so nothing toggles in power-down.

`timescale 1ns / 1ps

module meeda_seq (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic cmfb_en,
    output logic short_en,
    output logic ready
);

  localparam int unsigned CmfbCycle = 3;
  localparam int unsigned OpenCycle = CmfbCycle + 2;
  localparam int unsigned ReadyCycle = OpenCycle + 8;

  logic live_clk;
  logic enable_meta;
  logic enable_sync;
  logic gated_clk;
  logic [3:0] count;
  logic [3:0] count_next;
  logic shorts_open;

  // Clock gate on en
  // en on the bottom NMOS of the kit's and2, so that with en low the clock only
  // moves gates and the cell draws no crossover current, whatever its edge rate.
  // en rising while clk is high gives a short first pulse as the first flop
  // leaves reset. That flop may then go either way, and the second flop, whose
  // input is still low, resolves it.
  sg13g2_and2_1 enable_gate (
      .X(live_clk),
      .A(clk),
      .B(en)
  );

  // Enable synchroniser
  always_ff @(posedge live_clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // The gate closes again once ready is set, so the sequence flops are idle
  // in normal operation as well as in power-down.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (live_clk),
      .GATE(enable_sync & ~ready)
  );

  // Sequence counter and output flops
  assign count_next = count + 4'd1;

  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      count       <= '0;
      cmfb_en     <= 1'b0;
      shorts_open <= 1'b0;
      ready       <= 1'b0;
    end else begin
      count       <= count_next;
      cmfb_en     <= count_next >= CmfbCycle;
      shorts_open <= count_next >= OpenCycle;
      ready       <= count_next >= ReadyCycle;
    end
  end

  assign bias_en  = enable_sync;
  assign short_en = ~shorts_open;

endmodule
