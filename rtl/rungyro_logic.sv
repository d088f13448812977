// Calibration and lock logic of the rungyro PLL, on ref_clk
module rungyro_logic
  import rungyro_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       wide,

  // register port
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,

  // to the analog blocks
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [3:0] m,
  output logic [3:0] icode,
  output logic       hold,
  output logic       en,
  output logic       pd,
  output logic       fast,

  // status
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail
);

  // reset, released on ref_clk
  logic [1:0] reset_pipe;
  logic       rst_ref_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_ref_n = reset_pipe[1];

  // fb_clk edges and wide, into ref_clk
  logic [3:0] edges;
  logic       wide_sync;

  fb_counter u_fb_counter (
    .fb_clk,
    .fb_rst_n(rst_n),
    .ref_clk,
    .rst_n(rst_ref_n),
    .edges
  );

  sync2 #(.WIDTH(1)) u_wide_sync (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .d(wide),
    .q(wide_sync)
  );

  // registers
  logic        pd_next;
  logic        recal;
  logic        band_override;
  logic        trim_override;
  logic        auto_relock;
  logic        ratio_written;
  logic [3:0]  band_ovr;
  logic [4:0]  trim_ovr;
  logic [3:0]  trim_margin;
  logic [63:0] icp_table;
  logic [3:0]  step;
  logic [3:0]  cause;

  regs u_regs (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .addr,
    .wdata,
    .wr,
    .rdata,
    .pd,
    .pd_next,
    .recal,
    .band_override,
    .trim_override,
    .auto_relock,
    .ratio(m),
    .ratio_written,
    .band_ovr,
    .trim_ovr,
    .trim_margin,
    .icp_table,
    .lock,
    .cal_done,
    .cal_fail,
    .cause,
    .step,
    .band,
    .trim
  );

  // probe, shared by the sequencer, band search and loss trim
  logic       clear;
  logic       abort;
  logic       seq_probe_start;
  logic       band_probe_start;
  logic       band_probe_restart;
  logic [6:0] band_probe_length;
  logic       trim_probe_start;
  logic       trim_probe_restart;
  logic [6:0] trim_probe_length;
  logic       probe_start;
  logic       probe_restart;
  logic [6:0] probe_length;
  logic       probe_done;
  logic [7:0] probe_count;

  assign probe_start   = seq_probe_start || band_probe_start || trim_probe_start;
  assign probe_restart = seq_probe_start || (band_probe_start && band_probe_restart) ||
                         (trim_probe_start && trim_probe_restart);

  always_comb begin
    if (seq_probe_start)       probe_length = 7'(STOP_WINDOW);
    else if (band_probe_start) probe_length = band_probe_length;
    else                       probe_length = trim_probe_length;
  end

  probe u_probe (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .clear(clear || abort),
    .start(probe_start),
    .restart(probe_restart),
    .length(probe_length),
    .edges,
    .done(probe_done),
    .count(probe_count)
  );

  // searches
  logic start_coarse;
  logic start_fine;
  logic start_compare;
  logic start_trim;
  logic start_retrim;
  logic start_load;
  logic band_done;
  logic band_moved;
  logic band_range_fail;
  logic band_no_toggle;
  logic trim_done;
  logic trim_no_toggle;
  logic trim_neighbour;
  logic trim_restore;

  logic [3:0] initial_band;

  assign initial_band = band_override ? band_ovr : BAND_OVR_RESET;

  band_search u_band_search (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .clear,
    .abort,
    .initial_band,
    .start_coarse,
    .start_fine,
    .start_compare,
    .fixed_trim(trim_override),
    .probe_done,
    .probe_count,
    .trim_done,
    .band,
    .probe_start(band_probe_start),
    .probe_restart(band_probe_restart),
    .probe_length(band_probe_length),
    .trim_neighbour,
    .trim_restore,
    .done(band_done),
    .moved(band_moved),
    .range_fail(band_range_fail),
    .no_toggle(band_no_toggle)
  );

  loss_trim u_loss_trim (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .clear,
    .abort,
    .start_trim,
    .start_retrim,
    .start_load,
    .start_neighbour(trim_neighbour),
    .restore(trim_restore),
    .load_q(trim_ovr),
    .margin(trim_margin),
    .probe_done,
    .probe_count,
    .q(trim),
    .probe_start(trim_probe_start),
    .probe_restart(trim_probe_restart),
    .probe_length(trim_probe_length),
    .done(trim_done),
    .no_toggle(trim_no_toggle)
  );

  // lock
  logic settle;
  logic lock_enable;
  logic quiet;
  logic detect_lock;
  logic detect_lost;
  logic detect_miss;

  lock_detect u_lock_detect (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .settle,
    .enable(lock_enable),
    .edges,
    .wide(wide_sync),
    .quiet,
    .lock(detect_lock),
    .lost(detect_lost),
    .miss(detect_miss)
  );

  sequencer u_sequencer (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .pd(pd_next),
    .recal,
    .ratio_written,
    .band_override,
    .trim_override,
    .auto_relock,
    .trim_margin,
    .kick_request(probe_start && probe_restart),
    .probe_done,
    .probe_count,
    .probe_start(seq_probe_start),
    .clear,
    .abort,
    .start_coarse,
    .start_fine,
    .start_compare,
    .start_trim,
    .start_retrim,
    .start_load,
    .band_done,
    .band_moved,
    .band_range_fail,
    .band_no_toggle,
    .trim_done,
    .trim_no_toggle,
    .settle,
    .lock_enable,
    .quiet,
    .detect_lock,
    .detect_lost,
    .detect_miss,
    .step,
    .cause,
    .en,
    .hold,
    .fast,
    .lock,
    .cal_done,
    .cal_fail
  );

  // Icp code of the band in use
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) icode <= ICODE_RESET;
    else            icode <= icp_table[band * 4 +: 4];

endmodule
