// Bang-bang sampler

module bbpd_model
  import model_params::*;
(
  input  logic inj,
  input  logic own,
  output logic bb
);

  real  inj_time;
  real  own_time;
  logic inj_seen;
  logic own_seen;

  initial begin
    bb       = 1'b0;
    inj_seen = 1'b0;
    own_seen = 1'b0;
  end

  // Decide once both edges of a window have come
  // bb is high when the injected edge leads the own edge by more than the offset.
  task automatic decide();
    if (inj_seen && own_seen) begin
      bb       = (inj_time - own_time) * 1e-9 < sampler_offset_s;
      inj_seen = 1'b0;
      own_seen = 1'b0;
    end
  endtask

  always @(posedge inj) begin
    inj_time = $realtime;
    inj_seen = 1'b1;
    decide();
  end

  always @(posedge own) begin
    own_time = $realtime;
    own_seen = 1'b1;
    decide();
  end

endmodule
