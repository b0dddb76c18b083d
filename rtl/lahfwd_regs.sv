// Register block on the reference clock.
module lahfwd_regs
  import lahfwd_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  // Register port
  input  logic       reg_we_i,
  input  logic [2:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,

  // Status
  input  state_e     state_i,
  input  logic       lock_i,
  input  logic       lor_i,
  input  logic [3:0] band_i,
  input  logic [2:0] icp_i,
  input  logic [7:0] dcount_i,
  input  logic       pgood_i,          // synchronised
  input  logic       bias_timeout_i,

  // Control
  output logic       start_o,          // accepted write that sets start
  output logic       stop_o,           // accepted write that clears start
  output logic       bypass_o,
  output logic       manual_o,
  output logic       manual_held_o,    // manual bit as stored
  output logic       force_o,
  output logic [7:0] ratio_o,
  output logic       ratio_write_o,    // accepted write of N
  output logic [3:0] band_override_o,
  output logic [2:0] icp_override_o
);

  logic       start_q, bypass_q, manual_q, force_q, err_q;
  logic       control_write;
  logic [7:0] ratio_q;
  logic [3:0] band_q;
  logic [2:0] icp_q;
  logic       stopped, clearing, ratio_legal, accept, refuse;

  // WRITE ACCEPTANCE
  // Clearing start is taken in every state. Other writes to registers 0 to 2
  // wait for IDLE or FAIL, and every write to a read-only address is refused.
  assign stopped     = (state_i == StateIdle) || (state_i == StateFail);
  assign clearing    = (reg_addr_i == AddressControl) && !reg_wdata_i[0];
  assign ratio_legal = (reg_wdata_i >= RatioMin) && (reg_wdata_i <= RatioMax);

  always_comb begin
    accept = 1'b0;
    if (reg_we_i) begin
      unique case (reg_addr_i)
        AddressControl:   accept = stopped || clearing;
        AddressRatio:     accept = stopped && ratio_legal;
        AddressOverrides: accept = stopped;
        default:          accept = 1'b0;
      endcase
    end
  end

  assign refuse = reg_we_i && !accept;

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q  <= 1'b0;
      bypass_q <= 1'b0;
      manual_q <= 1'b0;
      force_q  <= 1'b0;
      ratio_q  <= RatioReset;
      band_q   <= '0;
      icp_q    <= '0;
      err_q    <= 1'b0;
    end else begin
      if (accept) begin
        err_q <= 1'b0;
        unique case (reg_addr_i)
          AddressControl: begin
            start_q  <= reg_wdata_i[0];
            bypass_q <= reg_wdata_i[1];
            manual_q <= reg_wdata_i[2];
            force_q  <= reg_wdata_i[3];
          end
          AddressRatio: ratio_q <= reg_wdata_i;
          AddressOverrides: begin
            band_q <= reg_wdata_i[3:0];
            icp_q  <= reg_wdata_i[6:4];
          end
          default: ;
        endcase
      end else if (refuse) begin
        err_q <= 1'b1;
      end
    end
  end

  // The sequencer acts on the write itself, so it takes manual and force
  // from the data being written.
  assign control_write = accept && (reg_addr_i == AddressControl);
  assign start_o       = control_write && reg_wdata_i[0];
  assign stop_o        = control_write && !reg_wdata_i[0];
  assign ratio_write_o = accept && (reg_addr_i == AddressRatio);

  assign bypass_o        = bypass_q;
  assign manual_o        = control_write ? reg_wdata_i[2] : manual_q;
  assign manual_held_o   = manual_q;
  assign force_o         = control_write ? (reg_wdata_i[2] && reg_wdata_i[3]) : (manual_q && force_q);
  assign ratio_o         = ratio_q;
  assign band_override_o = band_q;
  assign icp_override_o  = icp_q;

  // READ
  always_comb begin
    unique case (reg_addr_i)
      AddressControl:   reg_rdata_o = {4'b0, force_q, manual_q, bypass_q, start_q};
      AddressRatio:     reg_rdata_o = ratio_q;
      AddressOverrides: reg_rdata_o = {1'b0, icp_q, band_q};
      AddressStatus:    reg_rdata_o = {state_i, err_q, (state_i == StateFail), lor_i, lock_i};
      AddressCodes:     reg_rdata_o = {1'b0, icp_i, band_i};
      AddressDcount:    reg_rdata_o = dcount_i;
      AddressSupply:    reg_rdata_o = {6'b0, bias_timeout_i, pgood_i};
      default:          reg_rdata_o = '0;
    endcase
  end

endmodule
