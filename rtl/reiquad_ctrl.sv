// Input latches and access decode of the reiquad SRAM macro.
module reiquad_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  input  logic       DWL,   // dummy word line, high while any word line may be high
  output logic [3:0] RA,
  output logic       SEL0,
  output logic       SEL1,
  output logic [7:0] WD,
  output logic       RD,
  output logic       WR
);

  logic       open_access;
  logic       open_data;
  logic       en_latched;
  logic       we_latched;
  logic [4:0] a_latched;
  logic [7:0] d_latched;

  // LATCH ENABLES
  assign open_access = !CLK && !DWL;
  assign open_data   = open_access && EN && WE;

  // ADDRESS AND COMMAND LATCHES
  always_latch begin
    if (!RST_N) begin
      en_latched = 1'b0;
      we_latched = 1'b0;
      a_latched  = '0;
    end else if (open_access) begin
      en_latched = EN;
      we_latched = WE;
      a_latched  = A;
    end
  end

  // Reads keep the data latches closed, so WD holds and draws no switching power.
  always_latch begin
    if (!RST_N)
      d_latched = '0;
    else if (open_data)
      d_latched = D;
  end

  // OUTPUTS
  assign RA   = a_latched[4:1];
  assign SEL1 = a_latched[0];
  assign SEL0 = !a_latched[0];
  assign WD   = d_latched;
  assign RD   = en_latched && !we_latched;
  assign WR   = en_latched && we_latched;

endmodule
