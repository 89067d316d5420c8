// Tri-state phase detector

module pfd_model (
  input  logic ref_g,
  input  logic fb_g,
  input  logic en,
  output logic up,
  output logic dn
);

  // Reset delay inside the plan's 150 to 250 ps; both pulses carry it, so it adds no charge.
  localparam real RESET_DELAY = 0.2;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_g) if (en) up = 1'b1;
  always @(posedge fb_g) if (en) dn = 1'b1;

  // Reset once both are high
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(RESET_DELAY);
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
