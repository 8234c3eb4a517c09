Written by studies/ci-forms/compare.py from the CI form's run in build/signoff and the long form's run in build/characterise.

| row | corner | CI form | long form | CI less long | unit |
|---|---|---|---|---|---|
| supply_current | tt | 3.8614 | 3.8612 | +0.0002 | mA |
| supply_current | slow_hot | 4.5413 | 4.5409 | +0.0004 | mA |
| supply_current | fast_cold | 3.2893 | 3.2893 | +0 | mA |
| supply_current | fast_hot | 5.8139 | 5.8123 | +0.0016 | mA |
| supply_current | slow_cold | 2.6635 | 2.6635 | +0 | mA |
| conversion_gain | tt | 9.2417 | 9.2413 | +0.0004 | dB |
| conversion_gain | slow_hot | 8.6588 | 8.6562 | +0.0026 | dB |
| conversion_gain | fast_cold | 9.5592 | 9.5563 | +0.0029 | dB |
| conversion_gain | fast_hot | 9.5315 | 9.531 | +0.0005 | dB |
| conversion_gain | slow_cold | 8.6944 | 8.6945 | -0.0001 | dB |
| conversion_gain_mismatch | tt sample 1 | 9.0113 | 9.0092 | +0.0021 | dB |
| conversion_gain_mismatch | tt sample 2 | 8.905 | 8.9038 | +0.0012 | dB |
| conversion_gain_mismatch | tt sample 3 | 9.0567 | 9.054 | +0.0027 | dB |
| conversion_gain_mismatch | tt sample 4 | 9.4084 | 9.4057 | +0.0027 | dB |
| conversion_gain_mismatch | tt sample 5 | 9.1798 | 9.179 | +0.0008 | dB |
| conversion_gain_mismatch | tt sample 6 | 9.3436 | 9.3426 | +0.001 | dB |
| conversion_gain_mismatch | tt sample 7 | 9.0001 | 8.9974 | +0.0027 | dB |
| conversion_gain_mismatch | tt sample 8 | 9.2876 | 9.287 | +0.0006 | dB |
| iip3 | tt | 4.6105 | 4.6043 | +0.0062 | dBm |
| iip3 | slow_hot | 5.9613 | 5.9136 | +0.0477 | dBm |
| iip3 | fast_cold | 2.8953 | 2.9 | -0.0047 | dBm |
| iip3 | fast_hot | 9.8936 | 9.8117 | +0.0819 | dBm |
| iip3 | slow_cold | -1.6478 | -1.6554 | +0.0076 | dBm |
| s11 | tt | -14.8593 | -14.8593 | +0 | dB |
| s11 | slow_hot | -14.0466 | -14.0466 | +0 | dB |
| s11 | fast_cold | -15.0998 | -15.0998 | +0 | dB |
| s11 | fast_hot | -14.7218 | -14.7218 | +0 | dB |
| s11 | slow_cold | -14.3739 | -14.3739 | +0 | dB |
| wake_up | tt | 26 | 26 | +0 | ns |
| wake_up | slow_hot | 40 | 40 | +0 | ns |
| wake_up | fast_cold | 21 | 21 | +0 | ns |
| wake_up | fast_hot | 24 | 24 | +0 | ns |
| wake_up | slow_cold | 41 | 41 | +0 | ns |
| power_down_current | tt | 0.00311127 | 0.00310731 | +3.964e-06 | uA |
| power_down_current | slow_hot | 0.00990576 | 0.00990118 | +4.573e-06 | uA |
| power_down_current | fast_cold | 0.00167646 | 0.00167033 | +6.136e-06 | uA |
| power_down_current | fast_hot | 0.0405217 | 0.04052 | +1.72e-06 | uA |
| power_down_current | slow_cold | 0.000147749 | 0.000143181 | +4.569e-06 | uA |
| npn_vce | tt | 1.1103 | 1.1136 | -0.0033 | V |
| npn_vce | slow_hot | 0.8903 | 0.8913 | -0.001 | V |
| npn_vce | fast_cold | 1.1416 | 1.1453 | -0.0037 | V |
| npn_vce | fast_hot | 1.0051 | 1.0085 | -0.0034 | V |
| npn_vce | slow_cold | 1.0586 | 1.0599 | -0.0013 | V |
| npn_vce_wake | tt | 1.8652 | 1.8664 | -0.0012 | V |
| npn_vce_wake | slow_hot | 1.7205 | 1.7263 | -0.0058 | V |
| npn_vce_wake | fast_cold | 1.8489 | 1.8494 | -0.0005 | V |
| npn_vce_wake | fast_hot | 1.9312 | 1.9376 | -0.0064 | V |
| npn_vce_wake | slow_cold | 1.6117 | 1.6117 | +0 | V |
| npn_veb_reverse | tt | 0.5539 | 0.5526 | +0.0013 | V |
| npn_veb_reverse | slow_hot | 0.378 | 0.3766 | +0.0014 | V |
| npn_veb_reverse | fast_cold | 0.6675 | 0.6666 | +0.0009 | V |
| npn_veb_reverse | fast_hot | 0.3741 | 0.3732 | +0.0009 | V |
| npn_veb_reverse | slow_cold | 0.6645 | 0.663 | +0.0015 | V |
| lv_mos_voltage | tt | 0.5067 | 0.5067 | +0 | V |
| lv_mos_voltage | slow_hot | 0.5603 | 0.5602 | +0.0001 | V |
| lv_mos_voltage | fast_cold | 0.4904 | 0.4904 | +0 | V |
| lv_mos_voltage | fast_hot | 0.5193 | 0.5193 | +0 | V |
| lv_mos_voltage | slow_cold | 0.5434 | 0.5434 | +0 | V |
| hv_mos_voltage | tt | 3.8519 | 3.852 | -0.0001 | V |
| hv_mos_voltage | slow_hot | 3.4994 | 3.4994 | +0 | V |
| hv_mos_voltage | fast_cold | 3.8488 | 3.8488 | +0 | V |
| hv_mos_voltage | fast_hot | 3.7701 | 3.7701 | +0 | V |
| hv_mos_voltage | slow_cold | 3.5766 | 3.5766 | +0 | V |
| npn_vce_margin | tt | 1.1103 | 1.1136 | -0.0033 | V |
| npn_vce_margin | slow_hot | 0.8903 | 0.8913 | -0.001 | V |
| npn_vce_margin | fast_cold | 1.1416 | 1.1453 | -0.0037 | V |
| npn_vce_margin | fast_hot | 1.0051 | 1.0085 | -0.0034 | V |
| npn_vce_margin | slow_cold | 1.0586 | 1.0599 | -0.0013 | V |
| lo_if_isolation | tt sample 1 | 41.0604 | 41.0589 | +0.0015 | dB |
| lo_if_isolation | tt sample 2 | 42.1498 | 42.1463 | +0.0035 | dB |
| lo_if_isolation | tt sample 3 | 40.6399 | 40.6464 | -0.0065 | dB |
| lo_if_isolation | tt sample 4 | 37.1619 | 37.1679 | -0.006 | dB |
| lo_if_isolation | tt sample 5 | 46.4773 | 46.4991 | -0.0218 | dB |
| lo_if_isolation | tt sample 6 | 38.2845 | 38.2925 | -0.008 | dB |
| lo_if_isolation | tt sample 7 | 50.8004 | 50.7487 | +0.0517 | dB |
| lo_if_isolation | tt sample 8 | 44.4609 | 44.4662 | -0.0053 | dB |
| start_up_gain | tt | 9.2431 | 9.2431 | +0 | dB |
| start_up_gain | slow_hot | 8.6565 | 8.6565 | +0 | dB |
| start_up_gain | fast_cold | 9.5608 | 9.5608 | +0 | dB |
| start_up_gain | fast_hot | 9.5272 | 9.5272 | +0 | dB |
| start_up_gain | slow_cold | 8.7268 | 8.7268 | +0 | dB |
| start_up_vce | tt | 1.6121 | 1.6125 | -0.0004 | V |
| start_up_vce | slow_hot | 1.5708 | 1.571 | -0.0002 | V |
| start_up_vce | fast_cold | 1.4542 | 1.4542 | +0 | V |
| start_up_vce | fast_hot | 1.5491 | 1.5492 | -0.0001 | V |
| start_up_vce | slow_cold | 1.409 | 1.4091 | -0.0001 | V |
| start_up_veb_reverse | tt | 0.3966 | 0.3966 | +0 | V |
| start_up_veb_reverse | slow_hot | 0.1388 | 0.1388 | +0 | V |
| start_up_veb_reverse | fast_cold | 0.595 | 0.595 | +0 | V |
| start_up_veb_reverse | fast_hot | 0.1677 | 0.1677 | +0 | V |
| start_up_veb_reverse | slow_cold | 0.6166 | 0.6166 | +0 | V |
| start_up_lv_mos | tt | 0.4822 | 0.4822 | +0 | V |
| start_up_lv_mos | slow_hot | 0.5641 | 0.5641 | +0 | V |
| start_up_lv_mos | fast_cold | 0.5232 | 0.5232 | +0 | V |
| start_up_lv_mos | fast_hot | 0.5351 | 0.5351 | +0 | V |
| start_up_lv_mos | slow_cold | 0.5037 | 0.5037 | +0 | V |
| start_up_hv_mos | tt | 3.3032 | 3.3032 | +0 | V |
| start_up_hv_mos | slow_hot | 3.0034 | 3.0034 | +0 | V |
| start_up_hv_mos | fast_cold | 3.3032 | 3.3032 | +0 | V |
| start_up_hv_mos | fast_hot | 3.3029 | 3.3029 | +0 | V |
| start_up_hv_mos | slow_cold | 3.0034 | 3.0034 | +0 | V |
| precharge_margin | tt | 0.3088 | 0.3085 | +0.0003 | V |
| precharge_margin | slow_hot | 0.259 | 0.2549 | +0.0041 | V |
| precharge_margin | fast_cold | 0.2691 | 0.2692 | -0.0001 | V |
| precharge_margin | fast_hot | 0.2959 | 0.2957 | +0.0002 | V |
| precharge_margin | slow_cold | 0.1847 | 0.1843 | +0.0004 | V |
| abort_vce | tt | 0.7623 | 0.7623 | +0 | V |
| abort_vce | slow_cold | 0.8347 | 0.8347 | +0 | V |
| abort_veb_reverse | tt | 0.5381 | 0.5378 | +0.0003 | V |
| abort_veb_reverse | slow_cold | 0.2485 | 0.2489 | -0.0004 | V |
| abort_hv_mos | tt | 3.8531 | 3.8531 | +0 | V |
| abort_hv_mos | slow_cold | 3.5805 | 3.5806 | -0.0001 | V |
