// Register block

module pll_regs (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       enable,
  output logic [1:0] ratio,
  output logic       band_override,
  output logic       trim_override,
  output logic [3:0] band_value,
  output logic [4:0] trim_value,

  input  logic       locked,
  input  logic       ref_lost,
  input  logic       cal_fail,
  input  logic       ref_fault,
  input  logic [3:0] state,
  input  logic [3:0] band_used,
  input  logic [4:0] trim_used
);

  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_BAND_OVR = 4'd1;
  localparam logic [3:0] ADDR_TRIM_OVR = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd3;
  localparam logic [3:0] ADDR_BAND = 4'd4;
  localparam logic [3:0] ADDR_TRIM = 4'd5;

  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[7:5];

  // Write port
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      ratio <= 2'd2;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      band_value <= 4'd0;
      trim_value <= 5'd8;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable <= reg_wdata[0];
          ratio <= reg_wdata[2:1];
          band_override <= reg_wdata[3];
          trim_override <= reg_wdata[4];
        end
        ADDR_BAND_OVR: band_value <= reg_wdata[3:0];
        ADDR_TRIM_OVR: trim_value <= reg_wdata[4:0];
        default: ;
      endcase
    end
  end

  // Registered read port
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 8'd0;
    else begin
      case (reg_addr)
        ADDR_CTRL: reg_rdata <= {3'd0, trim_override, band_override, ratio, enable};
        ADDR_BAND_OVR: reg_rdata <= {4'd0, band_value};
        ADDR_TRIM_OVR: reg_rdata <= {3'd0, trim_value};
        ADDR_STATUS: reg_rdata <= {state, ref_fault, cal_fail, ref_lost, locked};
        ADDR_BAND: reg_rdata <= {4'd0, band_used};
        ADDR_TRIM: reg_rdata <= {3'd0, trim_used};
        default: reg_rdata <= 8'd0;
      endcase
    end
  end

endmodule
