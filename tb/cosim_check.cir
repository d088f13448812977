rungyro logic through d_cosim: reset, calibration and lock with a steady fb_clk
* Run in the folder of rungyro_cosim.so (make logic-cosim). fb_clk runs at
* 250 MHz whatever the codes, so every probe reads exactly the target: the
* band starts at 8, the coarse search clears every bit (band 0), the trim
* finds no stop (q_stop below 0, so q = 10 - 1 = 9), and the loop locks.

.model logic d_cosim simulation="./rungyro_cosim"

* clocks: fb_clk falls 2 ns after ref_clk rises
aref 0 ref_clk osc_ref
.model osc_ref d_osc cntl_array=[-1 1] freq_array=[250meg 250meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
afb 0 fb_clk osc_fb
.model osc_fb d_osc cntl_array=[-1 1] freq_array=[250meg 250meg]
+ duty_cycle=0.25 init_phase=-90 rise_delay=1p fall_delay=1p

* reset released at 20 ns; wide and the register port held low
vrst rst_a 0 pwl(0 0 20n 0 20.01n 0.7)
vlow low_a 0 0
abridge [rst_a low_a] [rst_n low] bridge_in
.model bridge_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p

* din: ref_clk rst_n fb_clk wide wr addr[3:0] wdata[7:0], most significant first
* dout: band[3:0] trim[4:0] m[3:0] icode[3:0] hold en pd fast lock cal_done
*       cal_fail rdata[7:0]
adut [ref_clk rst_n fb_clk low low low low low low low low low low low low low low]
+ [b3 b2 b1 b0 q4 q3 q2 q1 q0 m3 m2 m1 m0 i3 i2 i1 i0 hold en pd fast lock done fail
+ r7 r6 r5 r4 r3 r2 r1 r0] logic

* outputs read back as voltages
aout [b3 b2 b1 b0 q4 q3 q2 q1 q0 m3 m1 en hold lock done fail]
+ [b3_a b2_a b1_a b0_a q4_a q3_a q2_a q1_a q0_a m3_a m1_a en_a hold_a lock_a done_a fail_a]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
rload b3_a 0 1meg

.control
set num_threads=1
tran 1n 5u
meas tran lock_time when v(lock_a)=0.5 rise=1
* band 8 (dout[31] high) while the bias starts
meas tran b3_start find v(b3_a) at=100n
meas tran b2_start find v(b2_a) at=100n
meas tran b1_start find v(b1_a) at=100n
meas tran b0_start find v(b0_a) at=100n
let band_start = 8*b3_start + 4*b2_start + 2*b1_start + b0_start
let band_end = 8*v(b3_a)[length(time)-1] + 4*v(b2_a)[length(time)-1] + 2*v(b1_a)[length(time)-1] + v(b0_a)[length(time)-1]
let trim_end = 16*v(q4_a)[length(time)-1] + 8*v(q3_a)[length(time)-1] + 4*v(q2_a)[length(time)-1] + 2*v(q1_a)[length(time)-1] + v(q0_a)[length(time)-1]
let m_end = 8*v(m3_a)[length(time)-1] + 2*v(m1_a)[length(time)-1]
let lock_end = v(lock_a)[length(time)-1]
let done_end = v(done_a)[length(time)-1]
let fail_end = v(fail_a)[length(time)-1]
let hold_end = v(hold_a)[length(time)-1]
let en_end = v(en_a)[length(time)-1]
meas tran en_time when v(en_a)=0.5 rise=1
print band_start band_end trim_end m_end lock_end done_end fail_end hold_end en_end
.endc
.end
