// Configuration registers on the reference clock.
module wale_regs #(
  parameter logic [4:0] RESET_RATIO = 5'd16
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic       cfg_re,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       dll_lock,
  input  logic       calibrating,
  input  logic [3:0] band_live,
  input  logic [3:0] icp_live,
  input  logic [8:0] failed,         // calibration failed, by ratio - 8
  output logic [4:0] ratio,
  output logic       ratio_change,   // new ratio this cycle
  output logic [2:0] thr,
  output logic       stretch_enable,
  output logic       recal,
  output logic       band_override,
  output logic [3:0] band_value,
  output logic       band_change,    // override or its band written last cycle
  output logic       lol_clear
);

  localparam logic [2:0] RATIO  = 3'd0;
  localparam logic [2:0] DROOP  = 3'd1;
  localparam logic [2:0] CTRL   = 3'd2;
  localparam logic [2:0] BAND   = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] PUMP   = 3'd5;

  localparam logic [7:0] RATIO_MIN = 8'd8;
  localparam logic [7:0] RATIO_MAX = 8'd16;

  logic ratio_valid;
  logic status_read;
  logic err;

  // A ratio whose calibration failed is refused like one out of range.
  assign ratio_valid = cfg_wdata >= RATIO_MIN && cfg_wdata <= RATIO_MAX && !failed[4'(cfg_wdata[4:0] - 5'd8)];
  assign status_read = cfg_re && cfg_addr == STATUS;
  assign lol_clear   = status_read;

  // WRITES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ratio          <= RESET_RATIO;
      ratio_change   <= 1'b0;
      thr            <= '0;
      stretch_enable <= 1'b0;
      recal          <= 1'b0;
      band_override  <= 1'b0;
      band_value     <= '0;
      band_change    <= 1'b0;
      err            <= 1'b0;
    end else begin
      ratio_change <= 1'b0;
      recal        <= 1'b0;
      band_change  <= 1'b0;

      if (cfg_we)
        case (cfg_addr)
          RATIO:
            if (ratio_valid) begin
              ratio        <= cfg_wdata[4:0];
              ratio_change <= cfg_wdata[4:0] != ratio;
            end
          DROOP: {stretch_enable, thr} <= cfg_wdata[3:0];
          CTRL: begin
            recal         <= cfg_wdata[0];
            band_override <= cfg_wdata[1];
            band_change   <= 1'b1;
          end
          BAND: begin
            band_value  <= cfg_wdata[3:0];
            band_change <= 1'b1;
          end
          default: ;
        endcase

      // A refused ratio in the same cycle as a read of STATUS stays flagged.
      if (cfg_we && cfg_addr == RATIO && !ratio_valid) err <= 1'b1;
      else if (status_read)                            err <= 1'b0;
    end

  // READS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) cfg_rdata <= '0;
    else if (cfg_re)
      case (cfg_addr)
        RATIO:   cfg_rdata <= {3'b000, ratio};
        DROOP:   cfg_rdata <= {4'b0000, stretch_enable, thr};
        CTRL:    cfg_rdata <= {6'b000000, band_override, calibrating};
        BAND:    cfg_rdata <= {4'b0000, band_live};
        STATUS:  cfg_rdata <= {2'b00, err, dll_lock, cal_fail, cal_done, lol, lock};
        PUMP:    cfg_rdata <= {4'b0000, icp_live};
        default: cfg_rdata <= '0;
      endcase

endmodule
