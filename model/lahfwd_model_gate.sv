// Output clock gate: the enable is synchronised to the ring and passed through a latch open while the ring is low.
module lahfwd_model_gate (
  input  logic ring_i,
  input  logic enable_i,
  input  logic rst_ni,
  output logic clock_o,
  output logic run_o                // ring edges needed
);
  timeunit 1ns;
  timeprecision 1fs;

  logic first, second, latched;

  always_ff @(posedge ring_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first <= 1'b0;
      second <= 1'b0;
    end else begin
      first <= enable_i;
      second <= first;
    end
  end

  always_latch begin
    if (!rst_ni) latched = 1'b0;
    else if (!ring_i) latched = second;
  end

  assign clock_o = ring_i & latched;
  assign run_o = enable_i | first | second | latched;

endmodule
