// Feedback edge count brought into the reference domain as a binary number.
module lahfwd_count_sampler #(
  parameter int unsigned Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] count_o
);

  logic [Width-1:0] sample_q, gray_q, binary;

  // In lock every fb edge sits on a rising reference edge, so the count is
  // sampled on the falling edge, half a period clear of it.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q <= '0;
    end else begin
      sample_q <= gray_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gray_q <= '0;
    end else begin
      gray_q <= sample_q;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < Width; i++) begin
      binary[i] = ^(gray_q >> i);
    end
  end

  assign count_o = binary;

endmodule
