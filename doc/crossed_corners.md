# Crossed corners

The locked corners of sylrx tie slow process to 1.62 V and high resistor and capacitor values, and fast process to 1.98 V and low values. The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C, with process and passives varying independently. We run five crossings that no locked corner covers, with the shortest bench of each block and the ac, loop and startup benches of the macro.

## Crossings

| Corner | Process | Supply | Temperature | R and C | Watched for |
|---|---|---|---|---|---|
| ss_hot_lowrc | ss | 1.62 V | 125 C | low | least transimpedance |
| ff_hot_lowv | ff | 1.62 V | 125 C | low | fast and hot devices at the low supply |
| ff_cold_highrc | ff | 1.98 V | -40 C | high | local loop margin |
| tt_highrc | tt | 1.80 V | 27 C | high | passives alone, high end |
| tt_lowrc | tt | 1.80 V | 27 C | low | passives alone, low end |

- ss_hot_lowrc. The TIA load R1 is res_high_po, so low R lowers the transimpedance at the corner where the devices are slowest and hottest. The constant-gm cell's R_S falls with it and raises the LA and CML tails (0.65 mA against 0.45 mA at tt_highrc in bias_op), but nothing makes up for R1.
- ff_hot_lowv. The locked fast corners run at 1.98 V only. ff_hot already has the least transimpedance of the locked corners, and at 1.62 V the LA and CML stages also have the least headroom.
- ff_cold_highrc. R_D3 and R_D5 are res_high_po, whose sheet resistance in the kit's models is 370 ohm/sq at high R against 277 ohm/sq at low R. Both resistors are therefore a third higher than at ff_cold, the corner of the highest loop gain. The common-mode local loop keeps A squared, so the resistors alone raise its gain by about 5 dB, and its phase margin is the row to watch.
- tt_highrc and tt_lowrc. Typical devices with the passives at either end separate the passives' share from the process's. The DAC and bias currents and the LA gains show it directly.

## Running them

`make crossed-schematic` runs `python3 benches/crossed/run.py --schematic`, and `make crossed` runs it without `--schematic`, so that a cell given a layout in `benches/crossed/crossed.toml` is simulated from its merged extraction. bias_op always runs on the schematic, because it reads branch currents by device name. Neither target is part of CI.

The configuration holds the five corners, the rows of ac, loop and startup with the specification's limits, and the cells of `signoff/sylrx.toml`. It also lists dac on its own, because dac_dc drives the DAC without the rest of rx_core. It does not include the locked limits file, because the locked corners would then run as well.

Each of the ten benches runs once at each crossing through `signoff sim`, six runs at a time. The script reads every `name = number` line of each run's deck and post-processing logs, judges the figures that have a row, and writes `build/crossed/table.md`. A run that signoff voids, that prints nothing, or that prints a figure without a value is marked FAILED with its reason. The script exits with 1 after any failed run or missed row. Each run keeps its folder in `build/crossed/BENCH.CORNER`, with signoff's printout beside it in `BENCH.CORNER.log`.

## Summary

The latest run is `make crossed` with every block drawn and simulated from its merged extraction (`doc/notes/extracted_cpu.md`), la_stage's loads a tenth shorter, la_input's MIM pairs at 2.1 and 2.4 um, and ibias fed from a PMOS mirror on vdd straight into the bias cell's reference diode (`doc/notes/reference_start.md`). bias_op runs on the schematic, because it reads branch currents by device name. Every row is met at every crossing, and no run failed. `make crossed-schematic` was not rerun on this design.

| Row (limit) | ss_hot_lowrc | ff_hot_lowv | ff_cold_highrc | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | 78.5 | 79.0 | 94.1 | 88.4 | 82.7 |
| Bandwidth, MHz (>= 350) | 547 | 510 | 388 | 404 | 565 |
| Peaking, dB (<= 1.5) | 0 | 0 | 0 | 0 | 0 |
| Loop phase margin, deg (>= 45) | 81.9 | 88.6 | 51.1 | 68.0 | 72.5 |
| Start-up memory, mV (<= 2) | 0.01 | 0.01 | 0.00 | 0.01 | 0.01 |
| Start-up step ratio (>= 0.8) | 0.998 | 0.999 | 0.966 | 0.988 | 0.997 |

ff_cold_highrc keeps the least loop margin and the least bandwidth. The drawn gate lines and blocks take 2 deg of margin there (52.9 to 51.1 deg), and the bandwidth stays at 388 MHz, 11 % over the row, because la_input's MIM pairs were resized for the drawn wiring. The transimpedance is 0.4 to 1.7 dB lower than with rx_core alone drawn, from la_stage's shorter loads. These runs take each block from its own extraction, so they leave out the wires between the blocks, which cost the drawn channel 3 % of bandwidth at ss_hot.

## Summary with rx_core alone drawn

The latest run is `make crossed` on the resized input stage (M3 in moderate inversion, the M_F pair degenerated at DC, the band shaped in la_input, the larger second LA stages), with rx_core extracted from its layout and the other blocks schematic. Every row is met at every crossing, and no run failed. `make crossed-schematic` was not rerun on this design.

| Row (limit) | ss_hot_lowrc | ff_hot_lowv | ff_cold_highrc | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | 80.2 | 79.9 | 94.5 | 89.6 | 83.8 |
| Bandwidth, MHz (>= 350) | 554 | 516 | 389 | 404 | 573 |
| Peaking, dB (<= 1.5) | 0 | 0 | 0 | 0 | 0 |
| Loop phase margin, deg (>= 45) | 82.8 | 89.6 | 52.9 | 70.0 | 74.1 |
| Start-up memory, mV (<= 2) | 0.02 | 0.02 | 0.16 | 0.08 | 0.03 |
| Start-up step ratio (>= 0.8) | 0.998 | 1.000 | 0.998 | 0.995 | 1.002 |

ff_cold_highrc keeps the least loop margin, as before (57.4 deg on the core as first drawn), and with tt_highrc the least bandwidth, because la_input's filter is res_high_po against MIM and both are at their high end there. Its 389 MHz is 11 % over the 350 MHz of the bandwidth row, against the 15 % that the locked corners keep.

The summary below is of the earlier input stage.

## Summary of the earlier input stage

Both runs below were made on the same netlists, the first with rx_core from its schematic (`make crossed-schematic`) and the second with rx_core extracted from its layout (`make crossed`). The other blocks are schematic in both. Every row is met at every crossing in both runs, and no run failed.

| Row (limit) | Netlist | ss_hot_lowrc | ff_hot_lowv | ff_cold_highrc | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|---|
| Transimpedance, dBohm (>= 74) | schematic | 78.7 | 77.8 | 91.1 | 87.1 | 81.6 |
| | extracted | 78.7 | 77.8 | 91.1 | 87.1 | 81.6 |
| Bandwidth, MHz (>= 350) | schematic | 574 | 530 | 541 | 521 | 636 |
| | extracted | 610 | 557 | 529 | 521 | 661 |
| Peaking, dB (<= 1.5) | schematic | 0 | 0 | 0 | 0 | 0 |
| | extracted | 0 | 0 | 0 | 0 | 0 |
| Loop phase margin, deg (>= 45) | schematic | 93.5 | 90.5 | 65.7 | 72.3 | 87.0 |
| | extracted | 92.5 | 89.8 | 57.4 | 66.8 | 83.4 |
| Start-up memory, mV (<= 2) | schematic | 0.02 | 0.01 | 0.01 | 0.02 | 0.01 |
| | extracted | 0.02 | 0.01 | 0.01 | 0.02 | 0.01 |
| Start-up step ratio (>= 0.8) | schematic | 0.995 | 0.998 | 0.949 | 0.997 | 0.969 |
| | extracted | 0.991 | 0.969 | 0.981 | 0.996 | 0.960 |

- The least transimpedance is 77.8 dBohm at ff_hot_lowv, because R_D1 is low and the LA gain is least there.
- The local loop keeps its least margin at ff_cold_highrc, where R_D3 and R_D5 are a third higher than at ff_cold. The extracted core's wiring takes 8 deg of it (65.7 to 57.4 deg). The loop row at this crossing is a row of `benches/crossed/crossed.toml`.
- cml_buf's gain is 0.72 at ss_hot_lowrc and ff_hot_lowv, below the 0.78 to 0.93 that its bench reads at the locked corners. The chain's rows are met there.

## Earlier runs

The first schematic run of this configuration, on the previous tia_half (R_D3 W=1 L=12, R_D5 W=1 L=8, M5 W=3 L=0.15, no common-mode degeneration), missed the loop row at ff_cold_highrc with 44.2 deg, against 52.1 deg at ff_cold. The common-mode loop gain there was 24.7 dB against 21.1 dB. The TIA was changed for it (see `doc/notes/tia_common_mode_loop.md`).

The same run voided cml_buf at ss_hot_lowrc and ff_hot_lowv. At a gain of 0.72 the buffer's response fell by at most 2.8 dB up to 500 GHz and then rose again, so its -3 dB measure found no point. The block bench now prints the loss at 5 GHz instead, which is well above the chain's bandwidth.

## Schematic table

From `make crossed-schematic` on the earlier input stage.

Made by `make crossed-schematic` (50 runs in 1.5 min).

| Bench | Figure | Limit | ss_hot_lowrc | ff_hot_lowv | ff_cold_highrc | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|---|---|
| dac_dc | run | | ok | ok | ok | ok | ok |
| dac_dc | pb_v |  | 0.48585 | 0.50922 | 0.66726 | 0.55505 | 0.55505 |
| dac_dc | pc_v |  | 0.29684 | 0.50533 | 0.79441 | 0.54313 | 0.54313 |
| dac_dc | ina_bit0_v030_ua |  | 0.52314 | 0.52419 | 0.53163 | 0.52636 | 0.52636 |
| dac_dc | ina_bit1_v030_ua |  | 1.0467 | 1.0491 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | ina_bit2_v030_ua |  | 2.0939 | 2.0985 | 2.1275 | 2.1063 | 2.1063 |
| dac_dc | ina_bit3_v030_ua |  | 4.1879 | 4.1971 | 4.2543 | 4.2123 | 4.2123 |
| dac_dc | ina_bit4_v030_ua |  | 8.3756 | 8.3938 | 8.5076 | 8.4239 | 8.4239 |
| dac_dc | ina_bit5_v030_ua |  | 16.752 | 16.788 | 17.015 | 16.848 | 16.848 |
| dac_dc | ina_fs_v030_ua |  | 32.98 | 33.052 | 33.5 | 33.17 | 33.17 |
| dac_dc | inr_bit0_v030_ua |  | 0.52313 | 0.52414 | 0.53162 | 0.52635 | 0.52635 |
| dac_dc | inr_bit1_v030_ua |  | 1.0467 | 1.049 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | inr_bit2_v030_ua |  | 2.0939 | 2.0984 | 2.1274 | 2.1063 | 2.1063 |
| dac_dc | inr_bit3_v030_ua |  | 4.1878 | 4.1969 | 4.2542 | 4.2122 | 4.2122 |
| dac_dc | inr_bit4_v030_ua |  | 8.3754 | 8.3935 | 8.5074 | 8.4236 | 8.4236 |
| dac_dc | inr_bit5_v030_ua |  | 16.751 | 16.787 | 17.015 | 16.847 | 16.847 |
| dac_dc | inr_fs_v030_ua |  | 32.979 | 33.051 | 33.499 | 33.169 | 33.169 |
| dac_dc | half_v030_ua |  | 0.25402 | 0.25476 | 0.25538 | 0.25424 | 0.25424 |
| dac_dc | ina_bit0_v045_ua |  | 0.52312 | 0.52412 | 0.53162 | 0.52635 | 0.52635 |
| dac_dc | ina_bit1_v045_ua |  | 1.0467 | 1.049 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | ina_bit2_v045_ua |  | 2.0939 | 2.0984 | 2.1274 | 2.1063 | 2.1063 |
| dac_dc | ina_bit3_v045_ua |  | 4.1878 | 4.1969 | 4.2542 | 4.2122 | 4.2122 |
| dac_dc | ina_bit4_v045_ua |  | 8.3754 | 8.3935 | 8.5074 | 8.4236 | 8.4236 |
| dac_dc | ina_bit5_v045_ua |  | 16.751 | 16.787 | 17.015 | 16.847 | 16.847 |
| dac_dc | ina_fs_v045_ua |  | 32.979 | 33.051 | 33.499 | 33.169 | 33.169 |
| dac_dc | inr_bit0_v045_ua |  | 0.52314 | 0.52421 | 0.53163 | 0.52636 | 0.52636 |
| dac_dc | inr_bit1_v045_ua |  | 1.0467 | 1.0491 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | inr_bit2_v045_ua |  | 2.0939 | 2.0985 | 2.1275 | 2.1063 | 2.1063 |
| dac_dc | inr_bit3_v045_ua |  | 4.1879 | 4.1971 | 4.2543 | 4.2123 | 4.2123 |
| dac_dc | inr_bit4_v045_ua |  | 8.3756 | 8.3938 | 8.5076 | 8.4239 | 8.4239 |
| dac_dc | inr_bit5_v045_ua |  | 16.752 | 16.788 | 17.015 | 16.848 | 16.848 |
| dac_dc | inr_fs_v045_ua |  | 32.98 | 33.052 | 33.5 | 33.17 | 33.17 |
| dac_dc | half_v045_ua |  | 0.25402 | 0.25475 | 0.25538 | 0.25424 | 0.25424 |
| dac_dc | ina_dnl_msb_lsb |  | 2.6441e-05 | -0.0015955 | -0.0027183 | -0.0013348 | -0.0013348 |
| dac_dc | ina_unit_error_pct |  | -0.067058 | -0.085171 | -0.021182 | -0.02669 | -0.02669 |
| dac_dc | ina_lsb_ua |  | 0.52349 | 0.52464 | 0.53175 | 0.5265 | 0.5265 |
| dac_dc | inr_dnl_msb_lsb |  | -0.00013319 | -0.0015622 | -0.0026842 | -0.0014941 | -0.0014941 |
| dac_dc | inr_unit_error_pct |  | -0.064867 | -0.091223 | -0.019845 | -0.025477 | -0.025477 |
| dac_dc | inr_lsb_ua |  | 0.52347 | 0.52462 | 0.53173 | 0.52649 | 0.52649 |
| dac_dc | idd_ua |  | 33.268 | 33.944 | 33.756 | 33.426 | 33.426 |
| dac_dc | fs_shift_pct |  | 0.0030323 | 0.0036307 | 0.0035822 | 0.0030149 | 0.0030149 |
| dac_dc | leak_na |  | 0.032078 | 0.047193 | 0.00090015 | 0.00090943 | 0.00090943 |
| dac_dc | vsd_unit_min |  | 0.61596 | 0.62132 | 0.49149 | 0.54062 | 0.54062 |
| dac_dc | vsd_cascode_min |  | 0.42924 | 0.44845 | 0.95621 | 0.71896 | 0.71896 |
| la_stage | run | | ok | ok | ok | ok | ok |
| la_stage | stage_in_cm_v |  | 1.17 | 1.17 | 1.53 | 1.35 | 1.35 |
| la_stage | stage_out_cm_v |  | 1.4006 | 1.412 | 1.7781 | 1.6024 | 1.6019 |
| la_stage | stage_idd_ma |  | 0.65138 | 0.61293 | 0.48309 | 0.46309 | 0.61672 |
| la_stage | stage_gain_db |  | 6.6205 | 6.3262 | 8.8825 | 8.0623 | 7.3214 |
| la_stage | stage_f3_hz |  | 5.2889e+09 | 5.5878e+09 | 4.4735e+09 | 4.2166e+09 | 5.6838e+09 |
| la_stage | stage_gain |  | 2.143 | 2.0716 | 2.7805 | 2.53 | 2.3231 |
| la_stage | stage_bw_ghz |  | 5.2889 | 5.5878 | 4.4735 | 4.2166 | 5.6838 |
| la_stage | stage_out_cm095_v |  | 1.4147 | 1.4204 | 1.7955 | 1.6156 | 1.6159 |
| la_stage | stage_idd_cm095_ma |  | 0.60952 | 0.58834 | 0.44147 | 0.43224 | 0.57316 |
| la_stage | stage_gain_cm095_db |  | 6.3264 | 6.2091 | 8.6293 | 7.7873 | 7.0585 |
| la_stage | stage_f3_cm095_hz |  | 5.2402e+09 | 5.5239e+09 | 4.332e+09 | 4.1388e+09 | 5.5883e+09 |
| la_stage | stage_gain_cm095 |  | 2.0717 | 2.0439 | 2.7006 | 2.4511 | 2.2539 |
| la_stage | stage_bw_cm095_ghz |  | 5.2402 | 5.5239 | 4.332 | 4.1387 | 5.5883 |
| la_chain | run | | ok | ok | ok | ok | ok |
| la_chain | la_out_cm_v |  | 1.3937 | 1.4061 | 1.7727 | 1.5969 | 1.5965 |
| la_chain | la_idd_ma |  | 1.9985 | 1.8717 | 1.4731 | 1.4148 | 1.8833 |
| la_chain | buf_out_cm_v |  | 1.2858 | 1.3001 | 1.6662 | 1.4967 | 1.4931 |
| la_chain | la_gain_db |  | 20.861 | 20.045 | 28.257 | 25.354 | 23.042 |
| la_chain | la_f3_hz |  | 2.1353e+09 | 2.2246e+09 | 1.7543e+09 | 1.6858e+09 | 2.2697e+09 |
| la_chain | la_gain |  | 11.043 | 10.052 | 25.873 | 18.522 | 14.194 |
| la_chain | la_bw_ghz |  | 2.1353 | 2.2247 | 1.7543 | 1.6858 | 2.2697 |
| la_chain | la_buf_gain_db |  | 18.042 | 17.159 | 28.436 | 24.311 | 21.276 |
| la_chain | la_buf_f3_hz |  | 2.082e+09 | 2.1737e+09 | 1.706e+09 | 1.637e+09 | 2.2086e+09 |
| la_chain | la_buf_bw_ghz |  | 2.082 | 2.1737 | 1.706 | 1.637 | 2.2086 |
| la_chain | la_gain_cm095_db |  | 20.579 | 19.808 | 27.622 | 24.931 | 22.641 |
| la_chain | la_f3_cm095_hz |  | 2.1352e+09 | 2.2244e+09 | 1.7515e+09 | 1.6848e+09 | 2.269e+09 |
| la_chain | la_gain_cm095 |  | 10.689 | 9.7815 | 24.049 | 17.643 | 13.553 |
| cml_buf | run | | ok | ok | ok | ok | ok |
| cml_buf | buf_in_cm_v |  | 1.42 | 1.42 | 1.78 | 1.6 | 1.6 |
| cml_buf | buf_out_cm_v |  | 1.2848 | 1.2997 | 1.666 | 1.4966 | 1.493 |
| cml_buf | buf_idd_ma |  | 1.2138 | 1.136 | 0.89306 | 0.85693 | 1.1405 |
| cml_buf | buf_out_cm_below_vdd_v |  | 0.33518 | 0.32031 | 0.31405 | 0.30343 | 0.30701 |
| cml_buf | buf_gain_db |  | -2.8128 | -2.8894 | 0.17992 | -1.0415 | -1.7661 |
| cml_buf | buf_loss_5ghz_db |  | -0.15526 | -0.15244 | -0.25602 | -0.22684 | -0.17637 |
| cml_buf | buf_gain |  | 0.72337 | 0.71702 | 1.0209 | 0.88701 | 0.81601 |
| cml_cmos | run | | ok | ok | ok | ok | ok |
| cml_cmos | in1_max |  | 0.021361 | 0.021126 | 0.03067 | 0.026537 | 0.024238 |
| cml_cmos | in1_min |  | -0.020983 | -0.020793 | -0.029665 | -0.025852 | -0.023632 |
| cml_cmos | in2_max |  | 0.087357 | 0.085403 | 0.11195 | 0.10009 | 0.094893 |
| cml_cmos | in2_min |  | -0.085994 | -0.084167 | -0.10878 | -0.097964 | -0.092664 |
| cml_cmos | c2c_in_pp_50_mv |  | 42.344 | 41.919 | 60.334 | 52.389 | 47.871 |
| cml_cmos | c2c_in_pp_200_mv |  | 173.35 | 169.57 | 220.73 | 198.05 | 187.56 |
| cml_cmos | xr1 |  | 1.3092e-08 | 1.3092e-08 | 1.3094e-08 | 1.3094e-08 | 1.3092e-08 |
| cml_cmos | xf1 |  | 1.5092e-08 | 1.5092e-08 | 1.5094e-08 | 1.5094e-08 | 1.5092e-08 |
| cml_cmos | or1 |  | 1.369e-08 | 1.354e-08 | 1.343e-08 | 1.3542e-08 | 1.3519e-08 |
| cml_cmos | of1 |  | 1.5574e-08 | 1.5565e-08 | 1.5533e-08 | 1.5605e-08 | 1.554e-08 |
| cml_cmos | or1b |  | 1.769e-08 | 1.754e-08 | 1.7431e-08 | 1.7542e-08 | 1.752e-08 |
| cml_cmos | c2c_tpd_rise_50_ps |  | 598.41 | 448.38 | 336 | 448.01 | 427.5 |
| cml_cmos | c2c_tpd_fall_50_ps |  | 482.62 | 473.01 | 438.4 | 510.87 | 448.26 |
| cml_cmos | c2c_duty_50_pct |  | 47.102 | 50.616 | 52.555 | 51.562 | 50.516 |
| cml_cmos | xr2 |  | 1.3091e-08 | 1.3091e-08 | 1.3093e-08 | 1.3093e-08 | 1.3091e-08 |
| cml_cmos | xf2 |  | 1.5091e-08 | 1.5092e-08 | 1.5093e-08 | 1.5093e-08 | 1.5091e-08 |
| cml_cmos | or2 |  | 1.3496e-08 | 1.3414e-08 | 1.3341e-08 | 1.3413e-08 | 1.3398e-08 |
| cml_cmos | of2 |  | 1.5468e-08 | 1.5451e-08 | 1.5456e-08 | 1.55e-08 | 1.5432e-08 |
| cml_cmos | or2b |  | 1.7497e-08 | 1.7414e-08 | 1.7341e-08 | 1.7414e-08 | 1.7399e-08 |
| cml_cmos | c2c_tpd_rise_200_ps |  | 405.24 | 322.61 | 247.89 | 320.36 | 307.35 |
| cml_cmos | c2c_tpd_fall_200_ps |  | 376.73 | 359.49 | 362.39 | 407.16 | 340.23 |
| cml_cmos | c2c_duty_200_pct |  | 49.287 | 50.924 | 52.866 | 52.169 | 50.822 |
| cml_cmos | c2c_idd_a |  | 0.00078904 | 0.00075912 | 0.00058864 | 0.00056566 | 0.00074907 |
| cml_cmos | c2c_idd_ma |  | 0.78904 | 0.75912 | 0.58864 | 0.56566 | 0.74907 |
| bias_op | run | | ok | ok | ok | ok | ok |
| bias_op | bias_nb_ua |  | 20.625 | 21.216 | 21.713 | 21.033 | 21.033 |
| bias_op | bias_core_ua |  | 32.721 | 31.553 | 22.626 | 22.276 | 29.817 |
| bias_op | bias_nbg_ua |  | 32.687 | 31.429 | 22.528 | 22.226 | 29.751 |
| bias_op | bias_startup_ua |  | 0.32211 | 0.42469 | 0.94607 | 0.54791 | 0.54792 |
| bias_op | bias_kick_ua |  | 1.1157e-05 | 3.2606e-05 | 1.8778e-09 | 1.7364e-07 | 1.5882e-07 |
| bias_op | bias_vg3_ua |  | 17.958 | 18.586 | 21.334 | 19.605 | 20.239 |
| bias_op | bias_pb_ua |  | 20.145 | 20.202 | 20.217 | 20.139 | 20.139 |
| bias_op | bias_pc_ua |  | 9.0336 | 9.7999 | 9.7972 | 9.4077 | 9.4077 |
| bias_op | bias_cell_idd_ua |  | 206.87 | 205.93 | 183.91 | 178.72 | 201.96 |
| bias_op | bias_la_tail_ma |  | 0.65147 | 0.60144 | 0.45344 | 0.4476 | 0.59841 |
| bias_op | bias_buf_tail_ma |  | 1.1729 | 1.0823 | 0.81586 | 0.80569 | 1.0771 |
| bias_op | bias_c2c_tail_ma |  | 0.65147 | 0.60144 | 0.45344 | 0.4476 | 0.59841 |
| bias_op | bias_nb_v |  | 0.80984 | 0.77948 | 0.8106 | 0.81052 | 0.81052 |
| bias_op | bias_nbg_v |  | 0.76099 | 0.7177 | 0.75458 | 0.74068 | 0.76408 |
| bias_op | bias_vg3_v |  | 1.1491 | 1.1264 | 1.3313 | 1.2917 | 1.1904 |
| bias_op | bias_pb_v |  | 0.49141 | 0.51462 | 0.67276 | 0.5606 | 0.5606 |
| bias_op | bias_pc_v |  | 0.34894 | 0.52669 | 0.81751 | 0.57793 | 0.57793 |
| bias_op | bias_kick_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | run | | ok | ok | ok | ok | ok |
| bias_startup | la_ref_a |  | 0.002003 | 0.0018755 | 0.0014706 | 0.0014148 | 0.0018833 |
| bias_startup | la_fast_a |  | 0.002003 | 0.0018755 | 0.0014706 | 0.0014148 | 0.0018833 |
| bias_startup | rs_ref_v |  | 0.10972 | 0.10517 | 0.092172 | 0.093606 | 0.094708 |
| bias_startup | rs_fast_v |  | 0.10972 | 0.10517 | 0.092172 | 0.093606 | 0.094708 |
| bias_startup | kick_fast_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | startup_1us_la_ma |  | 2.003 | 1.8755 | 1.4706 | 1.4148 | 1.8833 |
| bias_startup | startup_1us_la_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_1us_core_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_1us_kick_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | la_ref2_a |  | 0.002003 | 0.0018755 | 0.0014706 | 0.0014148 | 0.0018833 |
| bias_startup | la_slow_a |  | 0.002003 | 0.0018755 | 0.0014706 | 0.0014148 | 0.0018833 |
| bias_startup | rs_ref2_v |  | 0.10972 | 0.10517 | 0.092172 | 0.093606 | 0.094708 |
| bias_startup | rs_slow_v |  | 0.10972 | 0.10517 | 0.092172 | 0.093606 | 0.094708 |
| bias_startup | kick_slow_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | startup_100us_la_ma |  | 2.003 | 1.8755 | 1.4706 | 1.4148 | 1.8833 |
| bias_startup | startup_100us_la_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_100us_core_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_100us_kick_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | startup_ref_la_ma |  | 2.003 | 1.8755 | 1.4706 | 1.4148 | 1.8833 |
| bias_startup | la_zero_a |  | 0.002003 | 0.0018755 | 0.0014706 | 0.0014148 | 0.0018833 |
| bias_startup | startup_zero_la_ratio |  | 1 | 1 | 1 | 1 | 0.99999 |
| bias_startup | startup_zero_s |  | 1.2721e-08 | 1.0531e-08 | 5.0293e-09 | 7.8432e-09 | 7.8314e-09 |
| bias_startup | startup_zero_ns |  | 12.722 | 10.531 | 5.0293 | 7.8431 | 7.8314 |
| ac | run | | ok | ok | ok | ok | ok |
| ac | zt_dbohm (transimpedance) | at least 74 dBohm | 78.705 | 77.801 | 91.051 | 87.086 | 81.571 |
| ac | bw_mhz (bandwidth) | at least 350 MHz | 573.88 | 530.03 | 540.92 | 520.98 | 636.4 |
| ac | peaking_db (peaking) | at most 1.5 dB | 0 | 0 | 0 | 0 | 0 |
| ac | f3db |  | 5.7388e+08 | 5.3003e+08 | 5.4092e+08 | 5.2098e+08 | 6.3641e+08 |
| ac | zt_max |  | 78.705 | 77.801 | 91.051 | 87.086 | 81.571 |
| loop | run | | ok | ok | ok | ok | ok |
| loop | pm_deg (loop_phase_margin) | at least 45 deg | 93.544 | 90.54 | 65.696 | 72.293 | 87.017 |
| loop | gain_db |  | 6.4868 | 6.5333 | 10.582 | 9.1194 | 8.3643 |
| loop | fu_diff |  | 5.6326e+08 | 5.2362e+08 | 1.5973e+09 | 8.9565e+08 | 9.0165e+08 |
| loop | phase_diff |  | -70.928 | -66.179 | -79.242 | -74.724 | -75.858 |
| loop | gain_cm_db |  | 9.6555 | 10.272 | 18.715 | 15.697 | 12.775 |
| loop | fu_cm |  | 3.0852e+08 | 3.1045e+08 | 6.6221e+08 | 4.717e+08 | 4.2536e+08 |
| loop | phase_cm |  | -86.456 | -89.46 | -114.3 | -107.71 | -92.983 |
| loop | fu_diff_mhz |  | 563.25 | 523.62 | 1597.3 | 895.65 | 901.65 |
| loop | fu_cm_mhz |  | 308.52 | 310.45 | 662.21 | 471.7 | 425.36 |
| loop | pm_diff_deg |  | 109.07 | 113.82 | 100.76 | 105.28 | 104.14 |
| loop | pm_cm_deg |  | 93.544 | 90.54 | 65.696 | 72.293 | 87.017 |
| startup | run | | ok | ok | ok | ok | ok |
| startup | memory_mv (startup_latch) | at most 2 mV | 0.02 | 0.01 | 0.01 | 0.02 | 0.01 |
| startup | step_ratio (startup_stick) | at least 0.8 | 0.99527 | 0.99768 | 0.94852 | 0.99732 | 0.96923 |
| startup | worst_tia_step |  | 0.99928 | 0.99768 | 1.0006 | 1.001 | 1.0018 |
| startup | worst_chain_step |  | 0.99527 | 1.0069 | 0.94852 | 0.99732 | 0.96923 |
| startup | chain_current_ratio |  | 0.99917 | 0.99949 | 0.99951 | 0.99994 | 1 |
| startup | b_active_op_v |  | 1.1479 | 1.0736 | 1.2215 | 1.2536 | 1.1413 |
| startup | b_replica_op_v |  | 1.1479 | 1.0736 | 1.2215 | 1.2536 | 1.1413 |
| startup | tia_ac |  | 1074.3 | 1071.4 | 1352.5 | 1378.7 | 1029.2 |
| startup | chain_ac |  | 8623.7 | 7764.7 | 35675 | 22599 | 11991 |
| startup | run_aa |  | 1.1587 | 1.1489 | 1.2504 | 1.1384 | 1.2802 |
| startup | run_ar |  | 1.1587 | 1.1489 to 1.149 | 1.2504 | 1.1384 | 1.2802 |
| startup | run_ba |  | 1.1479 | 1.0735 to 1.0736 | 1.2214 to 1.2215 | 1.2536 | 1.1413 |
| startup | run_br |  | 1.1479 | 1.0735 | 1.2215 | 1.2536 | 1.1413 |
| startup | run_outa |  | 1.2555 to 1.2556 | 1.2442 | 1.5143 | 1.3222 | 1.4536 |
| startup | run_outr |  | 1.2555 to 1.2556 | 1.2442 | 1.5142 to 1.5143 | 1.3222 | 1.4536 |
| startup | before_tia |  | 1.5719e-07 to 1.0788e-06 | -3.649e-07 to 6.1214e-06 | -3.0141e-06 to 1.2333e-06 | -4.3451e-05 to 1.0975e-06 | -5.0592e-08 to 1.6153e-06 |
| startup | after_tia |  | 0.010737 | 0.010695 | 0.013529 to 0.013538 | 0.013794 to 0.013802 | 0.010313 |
| startup | before_chain |  | 3.3828e-05 to 3.3849e-05 | -8.9257e-07 to -8.9148e-07 | 0.0011304 to 0.0011322 | -0.00021253 to -0.00021029 | 0.00029979 to 0.0002998 |
| startup | after_chain |  | 0.0086168 | 0.0078177 | 0.034971 | 0.022328 | 0.011922 |
| startup | chain_ramp |  | 0.0040077 to 0.0040114 | 0.0037955 to 0.0037979 | 0.0029727 to 0.0029747 | 0.0028538 to 0.0028542 | 0.0038068 to 0.0038078 |

No failures.

## Extracted table

From `make crossed` with every block drawn, as written to `build/crossed/table.md`.

| Bench | Figure | Limit | ss_hot_lowrc | ff_hot_lowv | ff_cold_highrc | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|---|---|
| dac_dc | run | | ok | ok | ok | ok | ok |
| dac_dc | pb_v |  | 0.48585 | 0.50922 | 0.66726 | 0.55505 | 0.55505 |
| dac_dc | pc_v |  | 0.29684 | 0.50533 | 0.79441 | 0.54313 | 0.54313 |
| dac_dc | ina_bit0_v030_ua |  | 0.52314 | 0.52419 | 0.53163 | 0.52636 | 0.52636 |
| dac_dc | ina_bit1_v030_ua |  | 1.0467 | 1.0491 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | ina_bit2_v030_ua |  | 2.0939 | 2.0985 | 2.1275 | 2.1063 | 2.1063 |
| dac_dc | ina_bit3_v030_ua |  | 4.1879 | 4.1971 | 4.2543 | 4.2123 | 4.2123 |
| dac_dc | ina_bit4_v030_ua |  | 8.3756 | 8.3938 | 8.5076 | 8.4239 | 8.4239 |
| dac_dc | ina_bit5_v030_ua |  | 16.752 | 16.788 | 17.015 | 16.848 | 16.848 |
| dac_dc | ina_fs_v030_ua |  | 32.98 | 33.052 | 33.5 | 33.17 | 33.17 |
| dac_dc | inr_bit0_v030_ua |  | 0.52313 | 0.52414 | 0.53162 | 0.52635 | 0.52635 |
| dac_dc | inr_bit1_v030_ua |  | 1.0467 | 1.049 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | inr_bit2_v030_ua |  | 2.0939 | 2.0984 | 2.1274 | 2.1063 | 2.1063 |
| dac_dc | inr_bit3_v030_ua |  | 4.1878 | 4.1969 | 4.2542 | 4.2122 | 4.2122 |
| dac_dc | inr_bit4_v030_ua |  | 8.3754 | 8.3935 | 8.5074 | 8.4236 | 8.4236 |
| dac_dc | inr_bit5_v030_ua |  | 16.751 | 16.787 | 17.015 | 16.847 | 16.847 |
| dac_dc | inr_fs_v030_ua |  | 32.979 | 33.051 | 33.499 | 33.169 | 33.169 |
| dac_dc | half_v030_ua |  | 0.25402 | 0.25476 | 0.25538 | 0.25424 | 0.25424 |
| dac_dc | ina_bit0_v045_ua |  | 0.52312 | 0.52412 | 0.53162 | 0.52635 | 0.52635 |
| dac_dc | ina_bit1_v045_ua |  | 1.0467 | 1.049 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | ina_bit2_v045_ua |  | 2.0939 | 2.0984 | 2.1274 | 2.1063 | 2.1063 |
| dac_dc | ina_bit3_v045_ua |  | 4.1878 | 4.1969 | 4.2542 | 4.2122 | 4.2122 |
| dac_dc | ina_bit4_v045_ua |  | 8.3754 | 8.3935 | 8.5074 | 8.4236 | 8.4236 |
| dac_dc | ina_bit5_v045_ua |  | 16.751 | 16.787 | 17.015 | 16.847 | 16.847 |
| dac_dc | ina_fs_v045_ua |  | 32.979 | 33.051 | 33.499 | 33.169 | 33.169 |
| dac_dc | inr_bit0_v045_ua |  | 0.52314 | 0.52421 | 0.53163 | 0.52636 | 0.52636 |
| dac_dc | inr_bit1_v045_ua |  | 1.0467 | 1.0491 | 1.0638 | 1.0531 | 1.0531 |
| dac_dc | inr_bit2_v045_ua |  | 2.0939 | 2.0985 | 2.1275 | 2.1063 | 2.1063 |
| dac_dc | inr_bit3_v045_ua |  | 4.1879 | 4.1971 | 4.2543 | 4.2123 | 4.2123 |
| dac_dc | inr_bit4_v045_ua |  | 8.3756 | 8.3938 | 8.5076 | 8.4239 | 8.4239 |
| dac_dc | inr_bit5_v045_ua |  | 16.752 | 16.788 | 17.015 | 16.848 | 16.848 |
| dac_dc | inr_fs_v045_ua |  | 32.98 | 33.052 | 33.5 | 33.17 | 33.17 |
| dac_dc | half_v045_ua |  | 0.25402 | 0.25475 | 0.25538 | 0.25424 | 0.25424 |
| dac_dc | ina_dnl_msb_lsb |  | 2.6441e-05 | -0.0015955 | -0.0027183 | -0.0013348 | -0.0013348 |
| dac_dc | ina_unit_error_pct |  | -0.067058 | -0.085171 | -0.021182 | -0.02669 | -0.02669 |
| dac_dc | ina_lsb_ua |  | 0.52349 | 0.52464 | 0.53175 | 0.5265 | 0.5265 |
| dac_dc | inr_dnl_msb_lsb |  | -0.00013319 | -0.0015622 | -0.0026842 | -0.0014941 | -0.0014941 |
| dac_dc | inr_unit_error_pct |  | -0.064867 | -0.091223 | -0.019845 | -0.025477 | -0.025477 |
| dac_dc | inr_lsb_ua |  | 0.52347 | 0.52462 | 0.53173 | 0.52649 | 0.52649 |
| dac_dc | idd_ua |  | 33.268 | 33.944 | 33.756 | 33.426 | 33.426 |
| dac_dc | fs_shift_pct |  | 0.0030323 | 0.0036307 | 0.0035822 | 0.0030149 | 0.0030149 |
| dac_dc | leak_na |  | 0.032078 | 0.047193 | 0.00090015 | 0.00090943 | 0.00090943 |
| dac_dc | vsd_unit_min |  | 0.61596 | 0.62132 | 0.49149 | 0.54062 | 0.54062 |
| dac_dc | vsd_cascode_min |  | 0.42924 | 0.44845 | 0.95621 | 0.71896 | 0.71896 |
| la_stage | run | | ok | ok | ok | ok | ok |
| la_stage | stage_in_cm_v |  | 1.42 | 1.42 | 1.78 | 1.6 | 1.6 |
| la_stage | stage_out_cm_v |  | 1.4187 | 1.4235 | 1.7865 | 1.6151 | 1.6152 |
| la_stage | stage_idd_ma |  | 0.65248 | 0.63225 | 0.50529 | 0.4729 | 0.62742 |
| la_stage | stage_gain_db |  | 6.9352 | 7.0082 | 10.161 | 8.7701 | 8.0314 |
| la_stage | stage_f3_hz |  | 2.86e+09 | 2.9042e+09 | 2.2423e+09 | 2.2065e+09 | 2.9721e+09 |
| la_stage | stage_gain |  | 2.2221 | 2.2409 | 3.2213 | 2.7447 | 2.521 |
| la_stage | stage_bw_ghz |  | 2.86 | 2.9042 | 2.2423 | 2.2065 | 2.9721 |
| la_stage | stage_out_cm095_v |  | 1.437 | 1.4376 | 1.8091 | 1.6326 | 1.6334 |
| la_stage | stage_idd_cm095_ma |  | 0.59315 | 0.58691 | 0.44627 | 0.42803 | 0.56559 |
| la_stage | stage_gain_cm095_db |  | 6.4781 | 6.5982 | 9.5038 | 8.206 | 7.5129 |
| la_stage | stage_f3_cm095_hz |  | 2.8194e+09 | 2.8633e+09 | 2.1745e+09 | 2.1603e+09 | 2.916e+09 |
| la_stage | stage_gain_cm095 |  | 2.1082 | 2.1375 | 2.9867 | 2.5722 | 2.3749 |
| la_stage | stage_bw_cm095_ghz |  | 2.8194 | 2.8633 | 2.1745 | 2.1603 | 2.916 |
| la_chain | run | | ok | ok | ok | ok | ok |
| la_chain | la_out_cm_v |  | 1.4187 | 1.4234 | 1.7863 | 1.6148 | 1.6149 |
| la_chain | la_idd_ma |  | 1.9368 | 1.8772 | 1.5017 | 1.4069 | 1.8668 |
| la_chain | buf_out_cm_v |  | 1.2959 | 1.2981 | 1.6587 | 1.4977 | 1.4952 |
| la_chain | la_gain_db |  | 21.232 | 21.553 | 31.036 | 26.731 | 24.452 |
| la_chain | la_f3_hz |  | 1.1342e+09 | 1.1395e+09 | 8.2592e+08 | 8.1857e+08 | 1.1756e+09 |
| la_chain | la_gain |  | 11.524 | 11.957 | 35.627 | 21.704 | 16.695 |
| la_chain | la_bw_ghz |  | 1.1342 | 1.1395 | 0.82592 | 0.81857 | 1.1757 |
| la_chain | la_buf_gain_db |  | 18.369 | 18.802 | 31.463 | 25.777 | 22.782 |
| la_chain | la_buf_f3_hz |  | 1.1143e+09 | 1.1227e+09 | 8.1313e+08 | 8.0444e+08 | 1.1548e+09 |
| la_chain | la_buf_bw_ghz |  | 1.1143 | 1.1227 | 0.81313 | 0.80444 | 1.1548 |
| la_chain | la_gain_cm095_db |  | 20.95 | 21.323 | 30.413 | 26.31 | 24.052 |
| la_chain | la_f3_cm095_hz |  | 1.1326e+09 | 1.1376e+09 | 8.2155e+08 | 8.1619e+08 | 1.1729e+09 |
| la_chain | la_gain_cm095 |  | 11.156 | 11.646 | 33.162 | 20.678 | 15.943 |
| cml_buf | run | | ok | ok | ok | ok | ok |
| cml_buf | buf_in_cm_v |  | 1.42 | 1.42 | 1.78 | 1.6 | 1.6 |
| cml_buf | buf_out_cm_v |  | 1.2958 | 1.2982 | 1.6589 | 1.4982 | 1.4956 |
| cml_buf | buf_idd_ma |  | 1.1739 | 1.1413 | 0.91309 | 0.85241 | 1.1308 |
| cml_buf | buf_out_cm_below_vdd_v |  | 0.32415 | 0.3218 | 0.3211 | 0.30183 | 0.30439 |
| cml_buf | buf_gain_db |  | -2.8628 | -2.7498 | 0.42702 | -0.95698 | -1.6712 |
| cml_buf | buf_loss_5ghz_db |  | -0.26276 | -0.25983 | -0.40599 | -0.39695 | -0.26762 |
| cml_buf | buf_gain |  | 0.71921 | 0.72864 | 1.0504 | 0.89568 | 0.82498 |
| cml_cmos | run | | ok | ok | ok | ok | ok |
| cml_cmos | in1_max |  | 0.021278 | 0.02149 | 0.0316 | 0.026851 | 0.024549 |
| cml_cmos | in1_min |  | -0.02083 | -0.021087 | -0.030402 | -0.026059 | -0.023825 |
| cml_cmos | in2_max |  | 0.08641 | 0.08661 | 0.11504 | 0.10065 | 0.095448 |
| cml_cmos | in2_min |  | -0.084799 | -0.085165 | -0.11134 | -0.098151 | -0.092834 |
| cml_cmos | c2c_in_pp_50_mv |  | 42.108 | 42.577 | 62.002 | 52.91 | 48.374 |
| cml_cmos | c2c_in_pp_200_mv |  | 171.21 | 171.78 | 226.38 | 198.8 | 188.28 |
| cml_cmos | xr1 |  | 1.3101e-08 | 1.3102e-08 | 1.3104e-08 | 1.3104e-08 | 1.3101e-08 |
| cml_cmos | xf1 |  | 1.5101e-08 | 1.5102e-08 | 1.5104e-08 | 1.5104e-08 | 1.5101e-08 |
| cml_cmos | or1 |  | 1.381e-08 | 1.3636e-08 | 1.3508e-08 | 1.3645e-08 | 1.3612e-08 |
| cml_cmos | of1 |  | 1.5711e-08 | 1.5684e-08 | 1.5628e-08 | 1.5727e-08 | 1.5651e-08 |
| cml_cmos | or1b |  | 1.7811e-08 | 1.7637e-08 | 1.7509e-08 | 1.7646e-08 | 1.7613e-08 |
| cml_cmos | c2c_tpd_rise_50_ps |  | 709.17 | 534.85 | 403.33 | 541.31 | 510.48 |
| cml_cmos | c2c_tpd_fall_50_ps |  | 609.76 | 582.03 | 523.74 | 623.37 | 549.85 |
| cml_cmos | c2c_duty_50_pct |  | 47.509 | 51.178 | 53.002 | 52.038 | 50.978 |
| cml_cmos | xr2 |  | 1.3101e-08 | 1.3101e-08 | 1.3103e-08 | 1.3103e-08 | 1.3101e-08 |
| cml_cmos | xf2 |  | 1.5101e-08 | 1.5101e-08 | 1.5103e-08 | 1.5103e-08 | 1.5101e-08 |
| cml_cmos | or2 |  | 1.3588e-08 | 1.3488e-08 | 1.3402e-08 | 1.3492e-08 | 1.3469e-08 |
| cml_cmos | of2 |  | 1.5561e-08 | 1.5535e-08 | 1.5525e-08 | 1.5584e-08 | 1.5507e-08 |
| cml_cmos | or2b |  | 1.7588e-08 | 1.7488e-08 | 1.7403e-08 | 1.7493e-08 | 1.7469e-08 |
| cml_cmos | c2c_tpd_rise_200_ps |  | 486.78 | 386.55 | 299 | 388.89 | 368.3 |
| cml_cmos | c2c_tpd_fall_200_ps |  | 460.11 | 433.53 | 421.88 | 480.79 | 406.37 |
| cml_cmos | c2c_duty_200_pct |  | 49.331 | 51.174 | 53.072 | 52.293 | 50.95 |
| cml_cmos | c2c_idd_a |  | 0.00076891 | 0.00076493 | 0.00060422 | 0.00056662 | 0.0007464 |
| cml_cmos | c2c_idd_ma |  | 0.76891 | 0.76493 | 0.60422 | 0.56662 | 0.7464 |
| bias_op | run | | ok | ok | ok | ok | ok |
| bias_op | bias_nb_ua |  | 19.978 | 20.622 | 21.32 | 20.591 | 20.591 |
| bias_op | bias_core_ua |  | 32.721 | 31.553 | 22.626 | 22.276 | 29.817 |
| bias_op | bias_nbg_ua |  | 32.687 | 31.429 | 22.528 | 22.226 | 29.751 |
| bias_op | bias_startup_ua |  | 0.32211 | 0.42469 | 0.94607 | 0.54791 | 0.54792 |
| bias_op | bias_kick_ua |  | 1.1157e-05 | 3.2606e-05 | 1.8778e-09 | 1.7364e-07 | 1.5882e-07 |
| bias_op | bias_vg3_ua |  | 17.353 | 18.12 | 20.831 | 19.186 | 19.729 |
| bias_op | bias_pb_ua |  | 20.145 | 20.202 | 20.217 | 20.139 | 20.139 |
| bias_op | bias_pc_ua |  | 8.216 | 9.8592 | 10.039 | 9.4124 | 9.4124 |
| bias_op | bias_cell_idd_ua |  | 203.74 | 204.08 | 182.7 | 177.26 | 200.42 |
| bias_op | bias_la_tail_ma |  | 0.65147 | 0.60144 | 0.45344 | 0.4476 | 0.59841 |
| bias_op | bias_buf_tail_ma |  | 1.1729 | 1.0823 | 0.81586 | 0.80569 | 1.0771 |
| bias_op | bias_c2c_tail_ma |  | 0.65147 | 0.60144 | 0.45344 | 0.4476 | 0.59841 |
| bias_op | bias_nb_v |  | 1.0888 | 1.0456 | 1.0001 | 1.0374 | 1.0374 |
| bias_op | bias_nbg_v |  | 0.76099 | 0.7177 | 0.75458 | 0.74068 | 0.76408 |
| bias_op | bias_vg3_v |  | 1.1336 | 1.1145 | 1.3176 | 1.2795 | 1.1786 |
| bias_op | bias_pb_v |  | 0.49141 | 0.51462 | 0.67276 | 0.5606 | 0.5606 |
| bias_op | bias_pc_v |  | 0.39003 | 0.52416 | 0.8098 | 0.57775 | 0.57775 |
| bias_op | bias_kick_v |  | 0.011046 | 0.013289 | 0.027997 | 0.019335 | 0.016253 |
| bias_startup | run | | ok | ok | ok | ok | ok |
| bias_startup | la_ref_a |  | 0.0019411 | 0.001881 | 0.0014991 | 0.0014069 | 0.0018669 |
| bias_startup | la_fast_a |  | 0.0019411 | 0.001881 | 0.0014991 | 0.0014069 | 0.0018669 |
| bias_startup | rs_ref_v |  | 0.1066 | 0.105 | 0.093501 | 0.093091 | 0.093849 |
| bias_startup | rs_fast_v |  | 0.1066 | 0.105 | 0.093501 | 0.093091 | 0.093849 |
| bias_startup | kick_fast_v |  | 0.01122 | 0.013297 | 0.027826 | 0.019428 | 0.016355 |
| bias_startup | startup_1us_la_ma |  | 1.9411 | 1.881 | 1.4991 | 1.4069 | 1.8668 |
| bias_startup | startup_1us_la_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_1us_core_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_1us_kick_v |  | 0.01122 | 0.013297 | 0.027826 | 0.019428 | 0.016355 |
| bias_startup | startup_slow_ramp_us |  | 100 | 100 | 100 | 100 | 100 |
| bias_startup | la_ref2_a |  | 0.0019411 | 0.001881 | 0.0014991 | 0.0014069 | 0.0018669 |
| bias_startup | la_slow_a |  | 0.0019411 | 0.001881 | 0.0014991 | 0.0014069 | 0.0018669 |
| bias_startup | rs_ref2_v |  | 0.1066 | 0.105 | 0.093501 | 0.093091 | 0.093849 |
| bias_startup | rs_slow_v |  | 0.1066 | 0.105 | 0.093501 | 0.093091 | 0.093849 |
| bias_startup | kick_slow_v |  | 0.01122 | 0.013297 | 0.027826 | 0.019428 | 0.016355 |
| bias_startup | startup_slow_la_ma |  | 1.9411 | 1.881 | 1.4991 | 1.4069 | 1.8668 |
| bias_startup | startup_slow_la_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_slow_core_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_slow_kick_v |  | 0.01122 | 0.013297 | 0.027826 | 0.019428 | 0.016355 |
| bias_startup | startup_ref_la_ma |  | 1.9411 | 1.881 | 1.4991 | 1.4069 | 1.8668 |
| bias_startup | la_zero_a |  | 0.0019411 | 0.001881 | 0.0014991 | 0.0014069 | 0.0018669 |
| bias_startup | startup_zero_la_ratio |  | 1 | 1 | 1 | 1 | 1 |
| bias_startup | startup_zero_s |  | 1.409e-08 | 1.1582e-08 | 5.3495e-09 | 8.5069e-09 | 8.4872e-09 |
| bias_startup | startup_zero_ns |  | 14.09 | 11.582 | 5.3495 | 8.5069 | 8.4872 |
| ac | run | | ok | ok | ok | ok | ok |
| ac | zt_dbohm (transimpedance) | at least 74 dBohm | 78.463 | 78.971 | 94.085 | 88.444 | 82.69 |
| ac | bw_mhz (bandwidth) | at least 350 MHz | 548.11 | 510.1 | 389.32 | 404.34 | 564.69 |
| ac | peaking_db (peaking) | at most 1.5 dB | 0 | 0 | 0 | 0 | 0 |
| ac | f3db |  | 5.4811e+08 | 5.101e+08 | 3.8932e+08 | 4.0434e+08 | 5.6469e+08 |
| ac | zt_max |  | 78.463 | 78.971 | 94.085 | 88.444 | 82.69 |
| loop | run | | ok | ok | ok | ok | ok |
| loop | pm_deg (loop_phase_margin) | at least 45 deg | 81.754 | 88.623 | 50.939 | 68.049 | 72.49 |
| loop | gain_db |  | 9.9416 | 9.8865 | 17.712 | 15.015 | 12.72 |
| loop | fu_diff |  | 7.4206e+08 | 7.1532e+08 | 2.1258e+09 | 1.2506e+09 | 1.2321e+09 |
| loop | phase_diff |  | -98.247 | -91.377 | -129.06 | -111.95 | -107.51 |
| loop | gain_cm_db |  | 9.7253 | 9.3454 | 17.106 | 14.633 | 12.409 |
| loop | fu_cm |  | 2.1173e+08 | 2.0755e+08 | 5.4273e+08 | 3.8457e+08 | 3.6426e+08 |
| loop | phase_cm |  | -61.894 | -62.18 | -98.899 | -89.152 | -75.833 |
| loop | fu_diff_mhz |  | 742.06 | 715.32 | 2125.8 | 1250.6 | 1232.1 |
| loop | fu_cm_mhz |  | 211.74 | 207.54 | 542.73 | 384.57 | 364.26 |
| loop | pm_diff_deg |  | 81.754 | 88.623 | 50.939 | 68.049 | 72.49 |
| loop | pm_cm_deg |  | 118.11 | 117.82 | 81.102 | 90.848 | 104.17 |
| startup | run | | ok | ok | ok | ok | ok |
| startup | memory_mv (startup_latch) | at most 2 mV | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| startup | step_ratio (startup_stick) | at least 0.8 | 0.99787 | 0.99852 | 0.96549 | 0.98833 | 0.99695 |
| startup | worst_tia_step |  | 0.99787 | 0.99852 | 0.99946 | 0.99921 | 0.99854 |
| startup | worst_chain_step |  | 0.99873 | 0.9986 | 0.96549 | 0.98833 | 0.99695 |
| startup | chain_current_ratio |  | 1 | 1 | 1 | 1 | 1 |
| startup | b_active_op_v |  | 1.225 | 1.195 | 1.3535 | 1.3515 | 1.2384 |
| startup | b_replica_op_v |  | 1.225 | 1.195 | 1.3535 | 1.3515 | 1.2384 |
| startup | tia_ac |  | 1006 | 1013.8 | 1342.3 | 1351.1 | 982.74 |
| startup | chain_ac |  | 8431.3 | 8922.4 | 50721 | 26477 | 13687 |
| startup | run_aa |  | 1.0878 | 1.0464 | 1.1617 | 1.0656 | 1.1988 |
| startup | run_ar |  | 1.0878 | 1.0464 | 1.1617 | 1.0656 | 1.1988 |
| startup | run_ba |  | 1.225 | 1.195 | 1.3535 | 1.3515 | 1.2383 to 1.2384 |
| startup | run_br |  | 1.225 | 1.195 | 1.3535 | 1.3515 | 1.2383 to 1.2384 |
| startup | run_outa |  | 1.3932 | 1.3837 | 1.6624 | 1.4609 | 1.5779 to 1.578 |
| startup | run_outr |  | 1.3932 | 1.3837 | 1.6624 | 1.4609 | 1.5779 to 1.578 |
| startup | before_tia |  | 1.6271e-07 to 1.6329e-07 | 3.8477e-07 to 3.8501e-07 | 5.3983e-09 to 5.6674e-09 | 5.4532e-09 to 5.9531e-09 | 3.034e-09 to 3.3264e-09 |
| startup | after_tia |  | 0.010039 | 0.010123 | 0.013416 | 0.013501 | 0.0098131 |
| startup | before_chain |  | 1.3618e-06 to 1.3632e-06 | 3.3858e-06 to 3.3864e-06 | 2.3558e-07 to 2.3786e-07 | 1.0904e-07 to 1.1149e-07 | 4.4177e-08 to 4.5192e-08 |
| startup | after_chain |  | 0.008422 | 0.0089133 | 0.048971 | 0.026168 | 0.013646 |
| startup | chain_ramp |  | 0.0039013 | 0.0038235 | 0.0030434 | 0.0028455 | 0.0037827 |

No failures.
