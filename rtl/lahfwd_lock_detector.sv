// Lock from four consecutive windows of 32 reference cycles with 32 fb edges each.
module lahfwd_lock_detector
  import lahfwd_pkg::*;
#(
  parameter int unsigned WindowCycles = 32,
  parameter int unsigned GoodWindows  = 4
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic [CountWidth-1:0] count_i,
  output logic                  lock_o
);

  logic [4:0]            window_q;
  logic [CountWidth-1:0] start_q, edges;
  logic [2:0]            good_q;
  logic                  lock_q;

  assign edges = count_i - start_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q <= '0;
      start_q  <= '0;
      good_q   <= '0;
      lock_q   <= 1'b0;
    end else if (!enable_i) begin
      window_q <= '0;
      start_q  <= count_i;
      good_q   <= '0;
      lock_q   <= 1'b0;
    end else begin
      window_q <= window_q + 1'b1;
      if (window_q == 5'(WindowCycles - 1)) begin
        start_q <= count_i;
        if (edges == CountWidth'(WindowCycles)) begin
          if (good_q != 3'(GoodWindows)) begin
            good_q <= good_q + 1'b1;
          end
          if (good_q + 1'b1 >= 3'(GoodWindows)) begin
            lock_q <= 1'b1;
          end
        end else begin
          good_q <= '0;
          lock_q <= 1'b0;
        end
      end
    end
  end

  assign lock_o = lock_q;

endmodule
