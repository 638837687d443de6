sylrx receive: clocked search, residual check and PRBS7 through the whole receiver and its trim logic
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/build/receive_stimulus.inc
.include $ROOT/benches/reference.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference

* RECEIVER
xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel
cdout dout 0 10f

* TRIM LOGIC
* Controls and the clock come from the stimulus through 50 ohm; the logic drives the DAC's own
* inverters through 500 ohm.
rclk clk_source clk 50
rrst rst_n_source rst_n 50
rstart trim_start_source trim_start 50
rcheck check_source check 50
rfuse use_fuse_source use_fuse 50
abridge_in [clk rst_n trim_start dout check use_fuse]
+ [d_clk d_rst_n d_trim_start d_dout d_check d_use_fuse] to_logic
atrim [d_clk d_rst_n d_trim_start d_dout d_check d_use_fuse]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sign d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half]
+ trim_logic
abridge_out [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sign d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half]
+ [code6 code5 code4 code3 code2 code1 code0 done drive_sign drive_m5 drive_m4 drive_m3 drive_m2 drive_m1 drive_m0 drive_half]
+ to_analog
rsign drive_sign sign 500
rm5 drive_m5 m5 500
rm4 drive_m4 m4 500
rm3 drive_m3 m3 500
rm2 drive_m2 m2 500
rm1 drive_m1 m1 500
rm0 drive_m0 m0 500
rhalf drive_half half 500
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/receive_top.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* READOUT OF CODE_OUT
bcode code 0 v = (-64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

* A 50 ps step limit leaves 40 points a bit; against a 20 ps limit the eye moves by less than 1 ps.
.tran 10p {t_stop} 0 50p

.include $ROOT/benches/receive_measure.inc

.control
save v(dout) v(code) v(done) i(vdd) v(vdd) v(xdut.bufp) v(xdut.bufn)
run
wrdata receive_dout.txt v(dout)
* the buffer output, for the datasheet's eye
wrdata receive_buffer.txt v(xdut.bufp)-v(xdut.bufn)
* batch mode would run the transient again after this block, and the used logic cannot restart
quit
.endc
.end
