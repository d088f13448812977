// Register block. Writes take effect on the ref_clk edge that samples the
// strobe; reads are combinational from the address. A RATIO write outside
// 8 to 12 is refused and flagged in STATUS, because the counter ignores m3
// and would divide by a different ratio than the one written.
module regs
  import rungyro_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wr,
  output logic [7:0]  rdata,

  // control
  output logic        pd,
  output logic        pd_next,
  output logic        recal,
  output logic        band_override,
  output logic        trim_override,
  output logic        auto_relock,
  output logic [3:0]  ratio,
  output logic        ratio_written,
  output logic [3:0]  band_ovr,
  output logic [4:0]  trim_ovr,
  output logic [3:0]  trim_margin,
  output logic [63:0] icp_table,

  // status
  input  logic        lock,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  cause,
  input  logic [3:0]  step,
  input  logic [3:0]  band,
  input  logic [4:0]  trim
);

  logic ratio_refused;
  logic ratio_ok;

  assign ratio_ok = (wdata >= 8'd8) && (wdata <= 8'd12);

  // the sequencer switches the analog off on the same edge as pd
  assign pd_next = (wr && addr == ADDR_CTRL) ? wdata[0] : pd;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd            <= 1'b0;
      recal         <= 1'b0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      auto_relock   <= 1'b1;
      ratio         <= RATIO_RESET;
      ratio_written <= 1'b0;
      ratio_refused <= 1'b0;
      band_ovr      <= BAND_OVR_RESET;
      trim_ovr      <= TRIM_OVR_RESET;
      trim_margin   <= TRIM_MARGIN_RESET;
      icp_table     <= {16{ICODE_RESET}};
    end else begin
      recal         <= 1'b0;
      ratio_written <= 1'b0;
      if (wr) begin
        case (addr)
          ADDR_CTRL: begin
            pd            <= wdata[0];
            recal         <= wdata[1];
            band_override <= wdata[2];
            trim_override <= wdata[3];
            auto_relock   <= wdata[4];
          end

          ADDR_RATIO:
            if (ratio_ok) begin
              ratio         <= wdata[3:0];
              ratio_written <= 1'b1;
              ratio_refused <= 1'b0;
            end else begin
              ratio_refused <= 1'b1;
            end

          ADDR_BAND_OVR:    band_ovr    <= wdata[3:0];
          ADDR_TRIM_OVR:    trim_ovr    <= wdata[4:0];
          ADDR_TRIM_MARGIN: trim_margin <= wdata[3:0];

          default:
            if (addr[3])
              icp_table[addr[2:0] * 8 +: 8] <= wdata;
        endcase
      end
    end

  // read
  logic [7:0] icp_byte;

  assign icp_byte = icp_table[addr[2:0] * 8 +: 8];

  always_comb begin
    case (addr)
      ADDR_CTRL:        rdata = {3'b000, auto_relock, trim_override, band_override, 1'b0, pd};
      ADDR_RATIO:       rdata = {4'h0, ratio};
      ADDR_BAND_OVR:    rdata = {4'h0, band_ovr};
      ADDR_TRIM_OVR:    rdata = {3'b000, trim_ovr};
      ADDR_TRIM_MARGIN: rdata = {4'h0, trim_margin};
      ADDR_STATUS:      rdata = {cause, ratio_refused, cal_fail, cal_done, lock};
      ADDR_BAND:        rdata = {step, band};
      ADDR_TRIM:        rdata = {3'b000, trim};
      default:          rdata = icp_byte;
    endcase
  end

endmodule
