* SEARCH
* The search result is applied alone (threshold code 0) while the light ramps slowly through
* zero; the light at which dout rises is the offset left by the returned code.
.meas tran fused_code find v(code) at={t_check_start - 10n}
.meas tran done_level find v(done) at={t_check_start - 10n}
.meas tran search_code find v(code) at={t_ramp_start}
.meas tran t_switch when v(dout)={vdd/2} rise=1 from={t_ramp_start} to={t_ramp_stop}
.meas tran residual_ua param='abs(i_ramp_from + (t_switch - t_ramp_start) / (t_ramp_stop - t_ramp_start) * (i_ramp_to - i_ramp_from)) * 1e6'
.meas tran trim_done param='done_level > vdd / 2 ? 1 : 0'
.meas tran search_done param='trim_done * (residual_ua <= 0.5 ? 1 : 0)'

* POWER
.meas tran current_first avg i(vdd) from={t_first} to={t_first_end}
.meas tran current_second avg i(vdd) from={t_second} to={t_second_end}
.meas tran power_mw param='-vdd * (current_first * (t_first_end - t_first) + current_second * (t_second_end - t_second)) / (t_first_end - t_first + t_second_end - t_second) * 1e3'
