// Reference-loss monitor

module ref_monitor (
  input  logic clk_ref,
  input  logic fb,
  input  logic rst_n,
  input  logic arm,
  output logic trip
);

  logic ref_toggle, toggle_seen, same;
  logic arm_meta, arm_fb;

  // Toggle on every reference edge
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;
  end

  assign same = (ref_toggle == toggle_seen);

  // Compare on every falling fb edge
  // ref_toggle is sampled without a synchronizer. In lock the falling fb edge lies half a
  // reference period from every toggle, and outside lock the monitor is not armed.
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      arm_meta <= 1'b0;
      arm_fb <= 1'b0;
      trip <= 1'b0;
    end else begin
      toggle_seen <= ref_toggle;
      arm_meta <= arm;
      arm_fb <= arm_meta;
      trip <= arm_fb & (trip | same);
    end
  end

endmodule
