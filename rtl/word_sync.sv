// Word crossing on a toggle handshake

module word_sync #(
  parameter int unsigned WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_word,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_word
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_sync;
  logic             acknowledge;
  logic             acknowledge_sync;

  // Synchronise both toggles
  sync_bit request_synchroniser (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .d     (request),
    .q     (request_sync)
  );

  sync_bit acknowledge_synchroniser (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

  // Offer a new word once the last one is taken
  // held stays still from the request toggle until the acknowledge returns,
  // so the target copies a settled word at any ratio of the two clocks.
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (request == acknowledge_sync && source_word != held) begin
      held    <= source_word;
      request <= ~request;
    end
  end

  // Copy on each request
  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      target_word <= '0;
      acknowledge <= 1'b0;
    end else if (request_sync != acknowledge) begin
      target_word <= held;
      acknowledge <= request_sync;
    end
  end

endmodule
