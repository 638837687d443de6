trim_ctrl search and reset through d_cosim with a behavioural comparator

.param vdd=1.8
.param offset_ua=-3.3
.param thr_first=0
.param thr_second=30
.param cmp_delay=100p
.param t_start=65n
.param t_start_end=100n
.param t_reset=800n
.param t_end=1100n
.param step=80n
.param flips=0

* CONTROL
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {10n-100p} 20n)
vrst rst_n 0 pwl(0 0 35n 0 {35n+100p} {vdd} {t_reset} {vdd} {t_reset+100p} 0 {t_reset+100n} 0 {t_reset+100n+100p} {vdd})
vstart trim_start 0 pwl(0 0 {t_start-5n} 0 {t_start-5n+100p} {vdd} {t_start_end} {vdd} {t_start_end+100p} 0)

* THRESHOLD CODE
* Each bit of the two's complement code steps from its thr_first value to its thr_second value while reset is low.
.func bit(code, k) {floor((code + 128) / 2**k) - 2 * floor((code + 128) / 2**(k + 1))}
vthr6 thr6 0 pwl(0 {vdd*bit(thr_first, 6)} {t_reset+50n} {vdd*bit(thr_first, 6)} {t_reset+50n+100p} {vdd*bit(thr_second, 6)})
vthr5 thr5 0 pwl(0 {vdd*bit(thr_first, 5)} {t_reset+50n} {vdd*bit(thr_first, 5)} {t_reset+50n+100p} {vdd*bit(thr_second, 5)})
vthr4 thr4 0 pwl(0 {vdd*bit(thr_first, 4)} {t_reset+50n} {vdd*bit(thr_first, 4)} {t_reset+50n+100p} {vdd*bit(thr_second, 4)})
vthr3 thr3 0 pwl(0 {vdd*bit(thr_first, 3)} {t_reset+50n} {vdd*bit(thr_first, 3)} {t_reset+50n+100p} {vdd*bit(thr_second, 3)})
vthr2 thr2 0 pwl(0 {vdd*bit(thr_first, 2)} {t_reset+50n} {vdd*bit(thr_first, 2)} {t_reset+50n+100p} {vdd*bit(thr_second, 2)})
vthr1 thr1 0 pwl(0 {vdd*bit(thr_first, 1)} {t_reset+50n} {vdd*bit(thr_first, 1)} {t_reset+50n+100p} {vdd*bit(thr_second, 1)})
vthr0 thr0 0 pwl(0 {vdd*bit(thr_first, 0)} {t_reset+50n} {vdd*bit(thr_first, 0)} {t_reset+50n+100p} {vdd*bit(thr_second, 0)})

* TRIM LOGIC
abridge_in [clk rst_n trim_start dout thr6 thr5 thr4 thr3 thr2 thr1 thr0]
+ [d_clk d_rst_n d_trim_start d_dout d_thr6 d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0] to_logic
atrim [d_clk d_rst_n d_trim_start d_dout d_thr6 d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sign d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half] trim_logic
abridge_out [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sign d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half]
+ [code6 code5 code4 code3 code2 code1 code0 done sign mag5 mag4 mag3 mag2 mag1 mag0 half] to_analog

.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* COMPARATOR
* dout is high when the dark offset plus the DAC current into ina exceeds zero.
bdac idac 0 v = 0.5 * (v(mag5)*32 + v(mag4)*16 + v(mag3)*8 + v(mag2)*4 + v(mag1)*2 + v(mag0)) / {vdd}
+ * (2 * v(sign) / {vdd} - 1) + 0.25 * v(half) / {vdd}
bcmp cmp 0 v = ((offset_ua + v(idac) > 0) != (v(flip) > {vdd/2})) ? {vdd} : 0

* READ ERRORS
* flip inverts dout across the first flips sampling edges of every step, the first of them two clocks
* after the trial is applied.
vflip flip 0 pulse(0 {vdd*min(flips, 1)} {t_start+35n} 100p 100p {max(flips, 1)*20n-100p} {step})
acmp [cmp] [d_cmp] comparator
.model comparator adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={cmp_delay} fall_delay={cmp_delay}
abridge_dout [d_cmp] [dout] to_analog

* READOUT
bcode code 0 v = (-64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bdaccode daccode 0 v = (v(mag5)*32 + v(mag4)*16 + v(mag3)*8 + v(mag2)*4 + v(mag1)*2 + v(mag0)) / {vdd} * (1 - 2 * v(sign) / {vdd})

.tran 1n {t_end}

.meas tran reset_code find v(code) at={t_start-20n}
.meas tran reset_dac find v(daccode) at={t_start-20n}
.meas tran reset_done find v(done) at={t_start-20n}
.meas tran trial0 find v(daccode) at={t_start+50n+0*step}
.meas tran trial1 find v(daccode) at={t_start+50n+1*step}
.meas tran trial2 find v(daccode) at={t_start+50n+2*step}
.meas tran trial3 find v(daccode) at={t_start+50n+3*step}
.meas tran trial4 find v(daccode) at={t_start+50n+4*step}
.meas tran trial5 find v(daccode) at={t_start+50n+5*step}
.meas tran trial6 find v(daccode) at={t_start+50n+6*step}
.meas tran search_half find v(half) at={t_start+300n}
.meas tran done_at when v(done)={vdd/2} rise=1
.meas tran code_out find v(code) at={t_reset-20n}
.meas tran dac_code find v(daccode) at={t_reset-20n}
.meas tran trim_done find v(done) at={t_reset-20n}
.meas tran dac_half find v(half) at={t_reset-20n}
.meas tran held_code find v(code) at={t_reset+80n}
.meas tran held_dac find v(daccode) at={t_reset+80n}
.meas tran after_code find v(code) at={t_end-20n}
.meas tran after_dac find v(daccode) at={t_end-20n}
.meas tran after_done find v(done) at={t_end-20n}
.meas tran after_half find v(half) at={t_end-20n}

* Batch mode runs .tran again after the .control block, and a used VVP cannot restart, so the block ends in quit.
.control
set num_threads=1
run
quit
.endc

.end
