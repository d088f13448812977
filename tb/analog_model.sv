// Behavioural stand-in of the analog loop for the logic testbench
`timescale 1ps / 1ps
module analog_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [3:0] m,
  input  logic       hold,
  input  logic       en,
  input  logic       pd,
  output logic       fb_clk,
  output logic       wide
);

  localparam real T_REF = 4000.0;  // ps

  typedef enum {OFF, STARTING, RUNNING, DECAYING} vco_state_t;

  // settings, written by the testbench between cases
  real f_top [16];     // band centre at q = 31 (Hz)
  real rise [16];      // rise of f per code below 31, as a fraction of f_top
  real offset;         // multiplies every band
  int  q_stop [16];    // highest code at which the tank decays
  real fine_range;     // control range, each way
  real loop_gain;      // control per cycle of phase error
  real start_ns;       // start-up after en
  real decay_ns;       // decay below q_stop
  real divider_max;    // VCO frequency above which the dividers drop edges
  int  divider_keep;   // one edge in this many passes when they do
  real kick;           // fractional frequency error added to every band
  bit  wide_enable;
  bit  wide_force;
  bit  loop_open;

  // state, read by the testbench monitors
  vco_state_t state;
  realtime    steady_since;   // when the present RUNNING or OFF began
  real        theta;          // fb phase in cycles
  real        control;
  real        f_vco;
  real        phase_error;    // fb cycles, last reference edge
  bit         en_last;
  bit         ran;
  realtime    t_start;
  realtime    t_stop;
  int unsigned seed;

  // Band centres at q = 31 and at q_stop + 10, and q_stop, from the vco bench
  // of the second VCO cut (f_q31_bN_ghz, f_centre_bN_ghz, q_stop_bN). f is
  // taken as linear in q between the two codes and beyond. Where q_stop + 10
  // clamps at 31 the slope of the band below is used.
  task automatic set_corner(input string corner);
    real f_cal [16];
    case (corner)
      "ss": begin
        f_top  = '{2.283e9, 2.457e9, 2.638e9, 2.842e9, 3.053e9, 3.288e9, 3.534e9, 3.810e9,
                   3.953e9, 4.257e9, 4.571e9, 4.923e9, 5.285e9, 5.687e9, 6.101e9, 6.562e9};
        f_cal  = '{2.635e9, 2.839e9, 3.050e9, 3.287e9, 3.455e9, 3.723e9, 3.909e9, 4.214e9,
                   4.395e9, 4.731e9, 4.958e9, 5.336e9, 5.582e9, 6.003e9, 6.273e9, 6.565e9};
        q_stop = '{15, 15, 15, 15, 16, 16, 17, 17, 17, 17, 18, 18, 19, 19, 20, 21};
      end
      "ff": begin
        f_top  = '{2.930e9, 3.143e9, 3.375e9, 3.620e9, 3.880e9, 4.159e9, 4.468e9, 4.786e9,
                   5.013e9, 5.360e9, 5.741e9, 6.132e9, 6.544e9, 6.982e9, 7.462e9, 7.954e9};
        f_cal  = '{3.688e9, 3.956e9, 4.252e9, 4.558e9, 4.882e9, 5.229e9, 5.612e9, 6.006e9,
                   6.358e9, 6.789e9, 7.260e9, 7.743e9, 8.249e9, 8.787e9, 9.374e9, 9.973e9};
        q_stop = '{16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16};
      end
      default: begin
        f_top  = '{2.269e9, 2.446e9, 2.636e9, 2.843e9, 3.051e9, 3.282e9, 3.537e9, 3.813e9,
                   3.956e9, 4.262e9, 4.585e9, 4.933e9, 5.282e9, 5.678e9, 6.100e9, 6.554e9};
        f_cal  = '{3.002e9, 3.239e9, 3.493e9, 3.665e9, 3.933e9, 4.239e9, 4.568e9, 4.771e9,
                   5.179e9, 5.392e9, 5.794e9, 6.224e9, 6.653e9, 6.907e9, 7.408e9, 7.943e9};
        q_stop = '{13, 13, 13, 14, 14, 14, 14, 15, 14, 15, 15, 15, 15, 16, 16, 16};
      end
    endcase
    for (int b = 0; b < 16; b++)
      if (q_stop[b] + 10 < 31)
        rise[b] = (f_cal[b] / f_top[b] - 1.0) / real'(31 - 10 - q_stop[b]);
      else
        rise[b] = (b > 0) ? rise[b - 1] : 0.0;
  endtask

  task automatic set_defaults();
    set_corner("tt");
    offset       = 1.0;
    fine_range   = 0.07;
    loop_gain    = 16.0;
    start_ns     = 30.0;
    decay_ns     = 20.0;
    divider_max  = 100.0e9;
    divider_keep = 4;
    kick         = 0.0;
    wide_enable  = 1'b1;
    wide_force   = 1'b0;
    loop_open    = 1'b0;
  endtask

  // q_stop = base + band / step (step 0: the same in every band)
  task automatic set_q_stop(input int base, input int step);
    for (int b = 0; b < 16; b++) q_stop[b] = (step == 0) ? base : base + b / step;
  endtask

  // centre frequency of a band with the control at zero
  function automatic real centre(input int b, input int q);
    return f_top[b] * offset * (1.0 + rise[b] * real'(31 - q));
  endfunction

  // the counter ignores m3, and m2 alone selects 12
  function automatic int divide_ratio(input logic [3:0] code);
    if (code[2]) return 12;
    return 8 + 2 * int'(code[1]) + int'(code[0]);
  endfunction

  function automatic real start_phase();
    seed = seed * 32'd1103515245 + 32'd12345;
    return real'((seed >> 16) & 32'h7fff) / 32768.0;
  endfunction

  initial begin
    set_defaults();
    state        = OFF;
    steady_since = 0;
    theta        = 0.0;
    control      = 0.0;
    f_vco        = 0.0;
    phase_error  = 0.0;
    en_last      = 1'b0;
    ran          = 1'b0;
    t_start      = 0;
    t_stop       = 0;
    seed         = 32'd20250;
    fb_clk       = 1'b0;
    wide         = 1'b1;
  end

  // The codes change on the rising edge of ref_clk; they are read 1 ps later
  // and held for the next reference cycle.
  always @(posedge ref_clk) begin
    #1;
    update();
  end

  task automatic update();
    realtime now;
    realtime run_from;
    realtime run_to;
    real     f_fb;
    real     period;
    real     width;
    real     edge_time;
    real     crossing;
    bit      alive;
    bit      running;

    now = $realtime;

    // start-up and decay that ended during the last cycle
    if (state == STARTING && now >= t_start) begin
      state        = RUNNING;
      steady_since = t_start;
    end
    if (state == DECAYING && now >= t_stop) begin
      state        = OFF;
      steady_since = t_stop;
    end

    // enable and codes
    alive = int'(trim) > q_stop[band];
    if (pd || !en) begin
      if (state != OFF) steady_since = now;
      state = OFF;
    end else if (!en_last) begin
      if (alive) begin
        state   = STARTING;
        t_start = now + start_ns * 1000.0;
        theta   = start_phase();
      end
    end else if (state == RUNNING && !alive) begin
      state  = DECAYING;
      t_stop = now + decay_ns * 1000.0;
    end else if (state == STARTING && !alive) begin
      state        = OFF;
      steady_since = now;
    end else if (state == DECAYING && alive) begin
      state = RUNNING;
    end
    en_last = en && !pd;

    // PFD on the edge just passed; with no fb edges UP stays high
    phase_error = theta - $floor(theta + 0.5);
    if (!ran)
      wide = 1'b1;
    else
      wide = (phase_error > 1.0 / 16.0) || (phase_error < -1.0 / 16.0);
    wide = wide_force || (wide_enable && wide);

    // first-order loop; hold puts the control at the band centre
    if (hold || loop_open || !ran)
      control = 0.0;
    else
      control = -loop_gain * phase_error;
    if (control > 1.0)  control = 1.0;
    if (control < -1.0) control = -1.0;

    f_vco = centre(int'(band), int'(trim)) * (1.0 + fine_range * control) * (1.0 + kick);
    f_fb  = f_vco / (2.0 * real'(divide_ratio(m)));
    if (f_vco > divider_max) f_fb = f_fb / real'(divider_keep);

    // fb edges in the part of this cycle where the tank oscillates
    running  = (state != OFF);
    run_from = now;
    run_to   = now + T_REF;
    if (state == STARTING) begin
      if (t_start > run_from) run_from = t_start;
      if (run_from >= run_to) running = 1'b0;
    end
    if (state == DECAYING && t_stop < run_to) run_to = t_stop;

    ran = running;
    if (running) begin
      period    = 1.0e12 / f_fb;
      width     = 5.0e12 / f_vco;
      if (width > 0.45 * period) width = 0.45 * period;
      // an edge that falls on the end of the interval belongs to it, because
      // the wrapped phase of the next interval starts past it
      crossing  = $floor(theta) + 1.0;
      edge_time = run_from + (crossing - theta) * period;
      while (edge_time <= run_to) begin
        pulse(edge_time - now, width);
        edge_time = edge_time + period;
      end
      theta = theta + (run_to - run_from) / period;
      theta = theta - $floor(theta);
    end
  endtask

  task automatic pulse(input real delay, input real width);
    fork
      begin
        #(delay) fb_clk = 1'b1;
        #(width) fb_clk = 1'b0;
      end
    join_none
  endtask

endmodule
