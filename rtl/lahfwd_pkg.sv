// Sequencer states and timing shared by the control logic.
package lahfwd_pkg;

  typedef enum logic [3:0] {
    StateIdle   = 4'd0,
    StateBias   = 4'd1,
    StateBand   = 4'd2,
    StateKvco   = 4'd3,
    StateTrim   = 4'd4,
    StateClose  = 4'd5,
    StateLocked = 4'd6,
    StateHold   = 4'd7,
    StateFail   = 4'd8
  } state_e;

  // Preset selections
  localparam logic [1:0] PresetLow    = 2'b00;  // 0.40 VDD
  localparam logic [1:0] PresetMiddle = 2'b01;  // 0.50 VDD
  localparam logic [1:0] PresetHigh   = 2'b10;  // 0.60 VDD

  // Register addresses
  localparam logic [2:0] AddressControl   = 3'd0;
  localparam logic [2:0] AddressRatio     = 3'd1;
  localparam logic [2:0] AddressOverrides = 3'd2;
  localparam logic [2:0] AddressStatus    = 3'd3;
  localparam logic [2:0] AddressCodes     = 3'd4;
  localparam logic [2:0] AddressDcount    = 3'd5;
  localparam logic [2:0] AddressSupply    = 3'd6;

  localparam logic [7:0] RatioMin   = 8'd16;
  localparam logic [7:0] RatioMax   = 8'd24;
  localparam logic [7:0] RatioReset = 8'd24;

  // Feedback edge count width, enough for 1023 edges in one count window
  localparam int unsigned CountWidth = 10;

endpackage
