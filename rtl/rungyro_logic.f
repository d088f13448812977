rtl/rungyro_pkg.sv
rtl/sync2.sv
rtl/fb_counter.sv
rtl/probe.sv
rtl/band_search.sv
rtl/loss_trim.sv
rtl/lock_detect.sv
rtl/regs.sv
rtl/sequencer.sv
rtl/rungyro_logic.sv
