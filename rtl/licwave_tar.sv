// ============================================================================
// licwave_tar.sv   test-access register and segment decoder
// ============================================================================

module licwave_tar (
  input  logic       sclk,
  input  logic       sdata,
  input  logic       sload,
  input  logic       rst_n,
  input  logic [2:0] code_in,
  output logic [6:0] seg,
  output logic       det_en
);

  localparam int FORCE  = 4;
  localparam int DETECT = 3;

  logic [4:0] shift;
  logic [4:0] shadow;
  logic [2:0] code;

  // ---------------------------------------------------------------------------
  // Shift and shadow registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      shift <= '0;
    else if (!sload)
      shift <= {shift[3:0], sdata};

  always_ff @(posedge sload or negedge rst_n)
    if (!rst_n)
      shadow <= '0;
    else
      shadow <= shift;

  // ---------------------------------------------------------------------------
  // Code select and thermometer decode
  // ---------------------------------------------------------------------------

  assign code   = shadow[FORCE] ? shadow[2:0] : code_in;
  assign det_en = shadow[DETECT];

  always_comb
    for (int k = 0; k < 7; k++)
      seg[k] = (code > k);

endmodule
