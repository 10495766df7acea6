# Crossed process corners

Besides the three locked corners of the sign-off, each block's shortest bench is run
once on the schematic at six crossed corners, outside CI. This record was generated
by `make crossed` at revision 8cc4214. Do not edit it: run the target again.

## 1 Corners

The corners are defined in sweeps/crossed.toml and listed below. Skewed processes are
taken cold at the low supply, and fast and slow devices hot at the low supply. For
passives against transistors, slow devices with low passives are taken cold at the
low supply, where OTA1's headroom, the switch resistance and the comparator are
worst, and fast devices with high passives hot at the high supply, where OTA1's gain
is lowest and switch leakage highest.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.62 | -40 | nominal |
| fs_cold | fs | 1.62 | -40 | nominal |
| ff_hot_low | ff | 1.62 | 85 | nominal |
| ss_hot | ss | 1.62 | 85 | high |
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ff_hot_high_rc | ff | 1.98 | 85 | high |

## 2 Results

The table below gives every figure with the limit of its row and the verdict.
For a row judged at 3 sigma the figure is the mean less and plus three standard
deviations, and for a row judged on every sample it is the least and the greatest
sample. A run that failed or gave no value for a row is marked failed.

The short SAR run (sar_short) converts inputs for the codes 0 1 15 16 29 31, written by benches/sar_codes_gen.py.

| Block | Bench | Row | Corner | Figure | Limit | Verdict |
|---|---|---|---|---|---|---|
| ota1, bias | ota1_op | ota1_headroom | sf_cold | 71.64 | >= 50 mV | met |
| ota1, bias | ota1_op | ota1_headroom | fs_cold | 67.97 | >= 50 mV | met |
| ota1, bias | ota1_op | ota1_headroom | ff_hot_low | 10.88 | >= 50 mV | **missed** |
| ota1, bias | ota1_op | ota1_headroom | ss_hot | 86.07 | >= 50 mV | met |
| ota1, bias | ota1_op | ota1_headroom | ss_cold_low_rc | 70.22 | >= 50 mV | met |
| ota1, bias | ota1_op | ota1_headroom | ff_hot_high_rc | 65.29 | >= 50 mV | met |
| ota1 | ota1_dc | ota1_gain | sf_cold | 62.41 | >= 46 dB | met |
| ota1 | ota1_dc | ota1_gain | fs_cold | 61.66 | >= 46 dB | met |
| ota1 | ota1_dc | ota1_gain | ff_hot_low | 49.36 | >= 46 dB | met |
| ota1 | ota1_dc | ota1_gain | ss_hot | 60.21 | >= 46 dB | met |
| ota1 | ota1_dc | ota1_gain | ss_cold_low_rc | 62.98 | >= 46 dB | met |
| ota1 | ota1_dc | ota1_gain | ff_hot_high_rc | 54.62 | >= 46 dB | met |
| ota1, dac_ref | ota1_loop | ota1_pm | sf_cold | 87.66 | >= 60 deg | met |
| ota1, dac_ref | ota1_loop | ota1_pm | fs_cold | 87.07 | >= 60 deg | met |
| ota1, dac_ref | ota1_loop | ota1_pm | ff_hot_low | 87.27 | >= 60 deg | met |
| ota1, dac_ref | ota1_loop | ota1_pm | ss_hot | 87.72 | >= 60 deg | met |
| ota1, dac_ref | ota1_loop | ota1_pm | ss_cold_low_rc | 86.94 | >= 60 deg | met |
| ota1, dac_ref | ota1_loop | ota1_pm | ff_hot_high_rc | 87.73 | >= 60 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | sf_cold | 87.34 | >= 50 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | fs_cold | 84.97 | >= 50 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | ff_hot_low | 86.86 | >= 50 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | ss_hot | 86.56 | >= 50 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | ss_cold_low_rc | 85.78 | >= 50 deg | met |
| ota1 | cmfb1_loop | cmfb1_pm | ff_hot_high_rc | 86.88 | >= 50 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | sf_cold | 95.84 | >= 60 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | fs_cold | 92.8 | >= 60 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | ff_hot_low | 91.99 | >= 60 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | ss_hot | 92.93 | >= 60 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | ss_cold_low_rc | 93.82 | >= 60 deg | met |
| ota1 | ota1_cds_pm | ota1_cds_pm | ff_hot_high_rc | 93.45 | >= 60 deg | met |
| ota1 | cds_offset | offset | sf_cold | -36.64 to 42.51 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| ota1 | cds_offset | offset | fs_cold | -212.8 to 193.4 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| ota1 | cds_offset | offset | ff_hot_low | -198.6 to 180.8 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| ota1 | cds_offset | offset | ss_hot | -104.5 to 97.74 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| ota1 | cds_offset | offset | ss_cold_low_rc | -44.49 to 49.63 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| ota1 | cds_offset | offset | ff_hot_high_rc | -190.3 to 171.2 (3sigma of 30 samples) | -300 to 300 uV, 3sigma | met |
| bias | vcmo_mc | vcmo_headroom | sf_cold | 59.86 to 77.92 (30 samples, 0 outside) | >= 50 mV | met |
| bias | vcmo_mc | vcmo_headroom | fs_cold | 57 to 74.27 (30 samples, 0 outside) | >= 50 mV | met |
| bias | vcmo_mc | vcmo_headroom | ff_hot_low | 2.564 to 29.19 (30 samples, 30 outside) | >= 50 mV | **missed** |
| bias | vcmo_mc | vcmo_headroom | ss_hot | 65.75 to 91.77 (30 samples, 0 outside) | >= 50 mV | met |
| bias | vcmo_mc | vcmo_headroom | ss_cold_low_rc | 51.57 to 76.22 (30 samples, 0 outside) | >= 50 mV | met |
| bias | vcmo_mc | vcmo_headroom | ff_hot_high_rc | 52.91 to 68.44 (30 samples, 0 outside) | >= 50 mV | met |
| ota2 | ota2_loop | ota2_pm | sf_cold | 90.02 | >= 60 deg | met |
| ota2 | ota2_loop | ota2_pm | fs_cold | 90.19 | >= 60 deg | met |
| ota2 | ota2_loop | ota2_pm | ff_hot_low | 89.83 | >= 60 deg | met |
| ota2 | ota2_loop | ota2_pm | ss_hot | 90.15 | >= 60 deg | met |
| ota2 | ota2_loop | ota2_pm | ss_cold_low_rc | 89.86 | >= 60 deg | met |
| ota2 | ota2_loop | ota2_pm | ff_hot_high_rc | 90.06 | >= 60 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | sf_cold | 88.73 | >= 50 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | fs_cold | 90.41 | >= 50 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | ff_hot_low | 88.81 | >= 50 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | ss_hot | 88.17 | >= 50 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | ss_cold_low_rc | 89.56 | >= 50 deg | met |
| ota2 | cmfb2_loop | cmfb2_pm | ff_hot_high_rc | 88.73 | >= 50 deg | met |
| strongarm | comp_speed | comp_decision | sf_cold | 1.935 | <= 5 ns | met |
| strongarm | comp_speed | comp_decision | fs_cold | 2.071 | <= 5 ns | met |
| strongarm | comp_speed | comp_decision | ff_hot_low | 1.641 | <= 5 ns | met |
| strongarm | comp_speed | comp_decision | ss_hot | 2.42 | <= 5 ns | met |
| strongarm | comp_speed | comp_decision | ss_cold_low_rc | 2.409 | <= 5 ns | met |
| strongarm | comp_speed | comp_decision | ff_hot_high_rc | 1.344 | <= 5 ns | met |
| strongarm | comp_offset | comp_offset | sf_cold | -5.81 to 6.263 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| strongarm | comp_offset | comp_offset | fs_cold | -5.957 to 6.09 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| strongarm | comp_offset | comp_offset | ff_hot_low | -6.336 to 6.176 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| strongarm | comp_offset | comp_offset | ss_hot | -6.043 to 6.336 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| strongarm | comp_offset | comp_offset | ss_cold_low_rc | -5.912 to 6.285 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| strongarm | comp_offset | comp_offset | ff_hot_high_rc | -5.977 to 6.324 (3sigma of 30 samples) | -8.6 to 8.6 mV, 3sigma | met |
| dac_in | switch_ron | switch_ron | sf_cold | 9.023 | <= 300 kOhm | met |
| dac_in | switch_ron | switch_ron | fs_cold | 6.146 | <= 300 kOhm | met |
| dac_in | switch_ron | switch_ron | ff_hot_low | 3.977 | <= 300 kOhm | met |
| dac_in | switch_ron | switch_ron | ss_hot | 7.446 | <= 300 kOhm | met |
| dac_in | switch_ron | switch_ron | ss_cold_low_rc | 15.34 | <= 300 kOhm | met |
| dac_in | switch_ron | switch_ron | ff_hot_high_rc | 2.56 | <= 300 kOhm | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | sf_cold | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | sf_cold | 59.48 | <= 100 ns | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | fs_cold | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | fs_cold | 57.37 | <= 100 ns | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | ff_hot_low | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | ff_hot_low | 55.28 | <= 100 ns | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | ss_hot | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | ss_hot | 71.74 | <= 100 ns | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | ss_cold_low_rc | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | ss_cold_low_rc | 63.04 | <= 100 ns | met |
| sar_dac, sar_delay | sar_short | sar_short_codes | ff_hot_high_rc | 0 | <= 0 count | met |
| sar_dac, sar_delay | sar_short | sar_short_done | ff_hot_high_rc | 47.09 | <= 100 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | sf_cold | 6.769 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | sf_cold | 2.577 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | sf_cold | 2.77 | >= 1 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | fs_cold | 8.79 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | fs_cold | 3.716 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | fs_cold | 3.657 | >= 1 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | ff_hot_low | 8.091 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | ff_hot_low | 3.409 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | ff_hot_low | 3.739 | >= 1 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | ss_hot | 10.14 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | ss_hot | 4.231 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | ss_hot | 4.298 | >= 1 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | ss_cold_low_rc | 6.398 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | ss_cold_low_rc | 2.437 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | ss_cold_low_rc | 2.64 | >= 1 ns | met |
| clkgen | clkgen_timing | clk_nonoverlap | ff_hot_high_rc | 9.456 | >= 5 ns | met |
| clkgen | clkgen_timing | clk_early | ff_hot_high_rc | 4.042 | >= 2 ns | met |
| clkgen | clkgen_timing | clkf_window | ff_hot_high_rc | 4.557 | >= 1 ns | met |

## 3 Misses and failures

The rows below were missed or not measured. Each run's log is in build/crossed/runs/BENCH/CORNER.log.

| Block | Bench | Corner | Row | Figure | Limit | Verdict |
|---|---|---|---|---|---|---|
| ota1, bias | ota1_op | ff_hot_low | ota1_headroom | 10.88 | >= 50 mV | missed |
| bias | vcmo_mc | ff_hot_low | vcmo_headroom | 2.564 to 29.19 (30 samples, 30 outside) | >= 50 mV | missed |

## 4 CPU time

The 84 runs took 64.3 CPU minutes in all, by bench as below.

| Bench | CPU (s) |
|---|---|
| ota1_op | 10 |
| ota1_dc | 173 |
| ota1_loop | 163 |
| cmfb1_loop | 164 |
| ota1_cds_pm | 130 |
| cds_offset | 1375 |
| vcmo_mc | 128 |
| ota2_loop | 222 |
| cmfb2_loop | 22 |
| comp_speed | 25 |
| comp_offset | 1047 |
| switch_ron | 11 |
| sar_short | 333 |
| clkgen_timing | 58 |
