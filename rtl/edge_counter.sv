// Edge counter with Gray crossing

module edge_counter #(
  parameter int WIDTH = 11,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk_count,
  input  logic             clk_ref,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, binary_next, gray;
  logic [WIDTH-1:0] gray_meta, gray_sync;

  assign binary_next = binary + 1'b1;

  // Count in the source domain
  // The reset is released without a synchronizer. Each edge changes one Gray bit, so a first edge
  // that is lost or taken only shifts the count by one.
  if (FALLING) begin : g_falling
    always_ff @(negedge clk_count or negedge rst_n) begin
      if (!rst_n) begin
        binary <= '0;
        gray <= '0;
      end else begin
        binary <= binary_next;
        gray <= binary_next ^ (binary_next >> 1);
      end
    end
  end else begin : g_rising
    always_ff @(posedge clk_count or negedge rst_n) begin
      if (!rst_n) begin
        binary <= '0;
        gray <= '0;
      end else begin
        binary <= binary_next;
        gray <= binary_next ^ (binary_next >> 1);
      end
    end
  end

  // Bring the Gray count to the reference clock
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      count <= gray_to_binary(gray_sync);
    end
  end

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

endmodule
