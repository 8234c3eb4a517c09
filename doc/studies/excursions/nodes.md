<!-- Written by studies/excursions/nodes.py; run `make -C studies/excursions`. -->

| node | past | worst (mV) | run | at (ns) | phase | runs past | phases past | worst LO-period mean (mV) |
|---|---|---|---|---|---|---|---|---|
| v(xdut.xbias.copies_on) | over VCC | 31.3 | wakeup slow_hot | 5.76 | PD fall | 7 of 7 | PD fall | 29.1 |
| v(xdut.xbias.copies_on) | under ground | 580.6 | wakeup_abort slow_cold | 21.24 | PD rise | 7 of 7 | PD rise | 579.0 |
| v(xdut.lobp) | over VCC | 85.9 | wakeup slow_cold | 41.91 | wake-up | 1 of 7 | wake-up | -126.4 |
| v(xdut.lobp) | under ground | 214.4 | wakeup fast_hot | 0.09 | power-down | 7 of 7 | power-down, PD fall, wake-up, after the PD rise | 1.0 |
| v(xdut.lobn) | over VCC | 85.8 | wakeup slow_cold | 41.88 | wake-up | 1 of 7 | wake-up | -126.2 |
| v(xdut.lobn) | under ground | 214.3 | wakeup fast_hot | 6.54 | PD fall | 7 of 7 | power-down, PD fall, wake-up, after the PD rise | 1.0 |
| v(xdut.xbias.qa) | under ground | 159.7 | wakeup slow_cold | 13.53 | wake-up | 7 of 7 | PD fall, wake-up, PD rise | 159.7 |
| v(xdut.xqb1.e_array) | under ground | 156.7 | wakeup_abort tt | 33.79 | after the PD rise | 7 of 7 | wake-up, PD rise, after the PD rise | 156.5 |
| v(xdut.middle) | under ground | 156.7 | wakeup_abort tt | 33.74 | after the PD rise | 7 of 7 | wake-up, PD rise, after the PD rise | 156.5 |
| v(xdut.precharge) | over VCC | 156.0 | wakeup slow_hot | 45.54 | wake-up | 4 of 7 | wake-up, PD rise | 155.4 |
| v(xdut.precharge) | under ground | 26.0 | wakeup slow_cold | 14.14 | wake-up | 7 of 7 | wake-up, after the PD rise | 21.2 |
| v(xdut.c2) | under ground | 111.1 | wakeup fast_cold | 103.64 | after the PD rise | 7 of 7 | power-down, PD fall, wake-up, after the PD rise | 100.3 |
| v(xdut.xbias.boost_source) | over VCC | 104.1 | wakeup slow_cold | 99.75 | PD rise | 7 of 7 | PD fall, wake-up, PD rise, after the PD rise | 104.1 |
| v(xdut.sink_drain) | under ground | 68.4 | wakeup fast_cold | 10.28 | wake-up | 7 of 7 | PD fall, wake-up, PD rise, after the PD rise | 67.5 |
| v(xdut.pre_gate) | under ground | 66.3 | wakeup fast_cold | 10.38 | wake-up | 7 of 7 | PD fall, wake-up | 66.0 |
| v(xdut.xbias.xptat_b.e_array) | under ground | 53.4 | wakeup_abort slow_cold | 21.43 | PD rise | 7 of 7 | PD rise | 53.1 |
| v(xdut.sink_cascode) | under ground | 53.3 | wakeup_abort slow_cold | 14.74 | wake-up | 7 of 7 | wake-up | 40.8 |
| v(xdut.eb) | under ground | 51.7 | wakeup fast_hot | 6.69 | PD fall | 7 of 7 | PD fall, wake-up, after the PD rise | 51.1 |
| v(xdut.precharge_done) | under ground | 50.2 | wakeup_abort tt | 21.74 | PD rise | 5 of 7 | wake-up, PD rise | 49.3 |
| v(xdut.sink_reference) | under ground | 50.0 | wakeup fast_cold | 10.28 | wake-up | 7 of 7 | PD fall, wake-up | 49.8 |
| v(xdut.ea) | under ground | 49.9 | wakeup fast_hot | 6.69 | PD fall | 7 of 7 | PD fall, wake-up, after the PD rise | 48.1 |
| v(xdut.loop_hold) | under ground | 47.3 | wakeup fast_hot | 6.74 | PD fall | 7 of 7 | PD fall | 46.7 |
| v(rfpin) | under ground | 42.6 | wakeup fast_cold | 100.19 | after the PD rise | 7 of 7 | power-down, PD fall, wake-up, PD rise, after the PD rise | 14.8 |
| v(xdut.xbias.copies_off) | under ground | 41.1 | wakeup fast_hot | 5.79 | PD fall | 7 of 7 | PD fall | 35.2 |
| v(xdut.base) | under ground | 36.7 | wakeup fast_cold | 10.29 | wake-up | 7 of 7 | PD fall, wake-up | 36.3 |
| v(xdut.a) | under ground | 36.1 | wakeup fast_hot | 6.64 | PD fall | 7 of 7 | power-down, PD fall, wake-up, after the PD rise | 7.7 |
| v(xdut.xq1.e_array) | under ground | 35.8 | wakeup fast_hot | 6.64 | PD fall | 7 of 7 | power-down, PD fall, wake-up, after the PD rise | 7.6 |
| v(xdut.boostb) | over VCC | 34.5 | wakeup slow_cold | 13.66 | wake-up | 6 of 7 | wake-up | 34.1 |
| v(xdut.pdi) | under ground | 33.6 | wakeup slow_cold | 95.40 | PD rise | 7 of 7 | PD rise | 29.4 |
| v(xdut.pdb) | under ground | 31.4 | wakeup fast_hot | 5.24 | PD fall | 7 of 7 | PD fall | 29.8 |
| v(xdut.xbias.sense_out) | under ground | 31.2 | wakeup fast_cold | 12.49 | wake-up | 7 of 7 | PD fall, wake-up | 30.6 |
| v(xdut.precharging) | under ground | 28.7 | wakeup slow_cold | 14.63 | wake-up | 7 of 7 | wake-up | 25.7 |
| v(xdut.vcas) | under ground | 25.3 | wakeup fast_cold | 108.79 | after the PD rise | 7 of 7 | wake-up, after the PD rise | 21.2 |
| v(xdut.xbias.sense) | under ground | 25.2 | wakeup fast_cold | 10.18 | wake-up | 5 of 7 | PD fall, wake-up | 24.8 |
| v(xdut.xbias.pg) | over VCC | 25.1 | wakeup fast_cold | 7.16 | PD fall | 7 of 7 | PD fall, wake-up | 25.1 |
| v(xdut.xbias.xlo1.e_array) | under ground | 24.8 | wakeup fast_cold | 108.79 | after the PD rise | 7 of 7 | wake-up, after the PD rise | 21.5 |
| v(xdut.xbias.start) | under ground | 17.8 | wakeup fast_hot | 5.79 | PD fall | 7 of 7 | PD fall | 16.7 |
| v(xdut.xbias.xlo2.e_array) | under ground | 17.4 | wakeup_abort slow_cold | 15.88 | wake-up | 5 of 7 | wake-up | 15.5 |
| v(xdut.xbias.lo2) | under ground | 16.4 | wakeup slow_cold | 15.89 | wake-up | 5 of 7 | wake-up | 15.8 |
| v(xdut.hard) | under ground | 15.6 | wakeup fast_hot | 98.08 | PD rise | 7 of 7 | wake-up, PD rise, after the PD rise | 12.7 |
| v(xdut.xbias.xlo_sense.e_out) | under ground | 11.2 | wakeup fast_cold | 118.13 | after the PD rise | 2 of 7 | after the PD rise | 10.7 |
| v(xdut.xbias.xlo_sense.e_in) | under ground | 11.2 | wakeup fast_cold | 118.13 | after the PD rise | 2 of 7 | after the PD rise | 10.7 |
