// Free-running Gray-coded count of the rising edges of clk_i.
module lahfwd_gray_counter #(
  parameter int unsigned Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] binary_q, binary_d, gray_q;

  assign binary_d = binary_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= binary_d ^ (binary_d >> 1);
    end
  end

  assign gray_o = gray_q;

endmodule
