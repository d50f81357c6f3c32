// model test case: a localparam that names an unknown one
module seq_case (input logic clk, input logic en, output logic ready);
  localparam int unsigned CmfbCycle = 2;
  localparam int unsigned OpenCycle = CmfbCycle + Spare;
  localparam int unsigned ReadyCycle = OpenCycle + 1;

  always_ff @(posedge live_clk or negedge en) begin
    if (!en) begin
      first <= 1'b0;
      second <= 1'b0;
      third <= 1'b0;
    end else begin
      first <= 1'b1;
      second <= first;
      third <= second;
    end
  end

endmodule
