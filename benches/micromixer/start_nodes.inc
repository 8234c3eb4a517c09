* Written by benches/micromixer/start.py from the sparam bench at tt. Run it again when the block changes.
* The running point at tt is the operating point's first guess at every corner and in power-down.
.nodeset v(xdut.a)=0.9354
.nodeset v(xdut.base)=1.871
.nodeset v(xdut.boostb)=3.3
.nodeset v(xdut.c2)=0.9346
.nodeset v(xdut.ea)=1.777
.nodeset v(xdut.eb)=1.777
.nodeset v(xdut.hard)=0.0007221
.nodeset v(xdut.lobn)=2.61
.nodeset v(xdut.lobp)=2.61
.nodeset v(xdut.loop_hold)=0.2042
.nodeset v(xdut.middle)=0.9356
.nodeset v(xdut.pdb)=2.277
.nodeset v(xdut.pdi)=2.763e-10
.nodeset v(xdut.pre_gate)=1.587
.nodeset v(xdut.precharge)=1.477
.nodeset v(xdut.precharge_done)=2.279
.nodeset v(xdut.precharging)=1.938e-10
.nodeset v(xdut.sink_cascode)=5.568e-11
.nodeset v(xdut.sink_drain)=9.349e-08
.nodeset v(xdut.sink_reference)=0.4821
.nodeset v(xdut.vcas)=1.754
.nodeset v(xdut.vl)=2.279
.nodeset v(xdut.vlo)=2.614
.nodeset v(xdut.xbias.boost_source)=3.3
.nodeset v(xdut.xbias.copies_off)=3.3
.nodeset v(xdut.xbias.copies_on)=2.215e-10
.nodeset v(xdut.xbias.lo2)=0.898
.nodeset v(xdut.xbias.lo3)=0.09613
.nodeset v(xdut.xbias.pg)=2.196
.nodeset v(xdut.xbias.qa)=0.7586
.nodeset v(xdut.xbias.sense)=1.193
.nodeset v(xdut.xbias.sense_out)=0.1486
.nodeset v(xdut.xbias.sensem)=0.5964
.nodeset v(xdut.xbias.start)=0.00155
.nodeset v(xdut.xbias.xlo1.e_array)=1.839
.nodeset v(xdut.xbias.xlo1.xdummy1.s1)=0
.nodeset v(xdut.xbias.xlo1.xdummy1.t)=0
.nodeset v(xdut.xbias.xlo1.xdummy2.s1)=0
.nodeset v(xdut.xbias.xlo1.xdummy2.t)=0
.nodeset v(xdut.xbias.xlo1.xq_1.s1)=1.045e-09
.nodeset v(xdut.xbias.xlo1.xq_1.t)=0.5266
.nodeset v(xdut.xbias.xlo1.xre1.dt)=0
.nodeset v(xdut.xbias.xlo2.e_array)=0.9799
.nodeset v(xdut.xbias.xlo2.xdummy1.s1)=0
.nodeset v(xdut.xbias.xlo2.xdummy1.t)=0
.nodeset v(xdut.xbias.xlo2.xdummy2.s1)=0
.nodeset v(xdut.xbias.xlo2.xdummy2.t)=0
.nodeset v(xdut.xbias.xlo2.xq_1.s1)=7.014e-10
.nodeset v(xdut.xbias.xlo2.xq_1.t)=0.5085
.nodeset v(xdut.xbias.xlo2.xre1.dt)=0
.nodeset v(xdut.xbias.xlo_offset.xr1.dt)=0
.nodeset v(xdut.xbias.xlo_sense.e_in)=0.1769
.nodeset v(xdut.xbias.xlo_sense.e_out)=0.1386
.nodeset v(xdut.xbias.xlo_sense.xdummy1.s1)=0
.nodeset v(xdut.xbias.xlo_sense.xdummy1.t)=0
.nodeset v(xdut.xbias.xlo_sense.xdummy2.s1)=0
.nodeset v(xdut.xbias.xlo_sense.xdummy2.t)=0
.nodeset v(xdut.xbias.xlo_sense.xin_1.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_1.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_2.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_2.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_3.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_3.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_4.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_4.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_5.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_5.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_6.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_6.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xin_7.s1)=3.598e-10
.nodeset v(xdut.xbias.xlo_sense.xin_7.t)=0.06674
.nodeset v(xdut.xbias.xlo_sense.xout_1.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_1.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_2.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_2.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_3.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_3.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_4.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_4.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_5.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_5.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_6.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_6.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_7.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_7.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xout_8.s1)=5.061e-06
.nodeset v(xdut.xbias.xlo_sense.xout_8.t)=0.001332
.nodeset v(xdut.xbias.xlo_sense.xrin1.dt)=0
.nodeset v(xdut.xbias.xlo_sense.xrout1.dt)=0
.nodeset v(xdut.xbias.xptat_a.xdummy1.s1)=0
.nodeset v(xdut.xbias.xptat_a.xdummy1.t)=0
.nodeset v(xdut.xbias.xptat_a.xdummy2.s1)=0
.nodeset v(xdut.xbias.xptat_a.xdummy2.t)=0
.nodeset v(xdut.xbias.xptat_a.xq_1.s1)=3.036e-10
.nodeset v(xdut.xbias.xptat_a.xq_1.t)=0.2817
.nodeset v(xdut.xbias.xptat_b.e_array)=0.0569
.nodeset v(xdut.xbias.xptat_b.xdummy1.s1)=0
.nodeset v(xdut.xbias.xptat_b.xdummy1.t)=0
.nodeset v(xdut.xbias.xptat_b.xdummy2.s1)=0
.nodeset v(xdut.xbias.xptat_b.xdummy2.t)=0
.nodeset v(xdut.xbias.xptat_b.xq_1.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_1.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_2.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_2.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_3.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_3.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_4.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_4.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_5.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_5.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_6.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_6.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_7.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_7.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xq_8.s1)=8.793e-10
.nodeset v(xdut.xbias.xptat_b.xq_8.t)=0.09729
.nodeset v(xdut.xbias.xptat_b.xre1.dt)=0
.nodeset v(xdut.xbias.xsense1.xr1.dt)=0
.nodeset v(xdut.xbias.xsense2.xr1.dt)=0
.nodeset v(xdut.xbypass.xc1.1)=1.871
.nodeset v(xdut.xcoupler.xc1.1)=0.9354
.nodeset v(xdut.xlo_biasn.xr1.dt)=0
.nodeset v(xdut.xlo_biasp.xr1.dt)=0
.nodeset v(xdut.xlo_couplern.xc1.1)=2.61
.nodeset v(xdut.xlo_couplerp.xc1.1)=2.61
.nodeset v(xdut.xloadn.xr1.dt)=0
.nodeset v(xdut.xloadp.xr1.dt)=0
.nodeset v(xdut.xq1.e_array)=1.051
.nodeset v(xdut.xq1.xdummy1.s1)=0
.nodeset v(xdut.xq1.xdummy1.t)=0
.nodeset v(xdut.xq1.xdummy2.s1)=0
.nodeset v(xdut.xq1.xdummy2.t)=0
.nodeset v(xdut.xq1.xq_1.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_1.t)=2.117
.nodeset v(xdut.xq1.xq_2.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_2.t)=2.117
.nodeset v(xdut.xq1.xq_3.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_3.t)=2.117
.nodeset v(xdut.xq1.xq_4.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_4.t)=2.117
.nodeset v(xdut.xq1.xq_5.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_5.t)=2.117
.nodeset v(xdut.xq1.xq_6.s1)=7.063e-10
.nodeset v(xdut.xq1.xq_6.t)=2.117
.nodeset v(xdut.xq1.xre1.dt)=0
.nodeset v(xdut.xq1.xre2.dt)=0
.nodeset v(xdut.xq3q2.e_in)=0.1155
.nodeset v(xdut.xq3q2.e_out)=0.1155
.nodeset v(xdut.xq3q2.xdummy1.s1)=0
.nodeset v(xdut.xq3q2.xdummy1.t)=0
.nodeset v(xdut.xq3q2.xdummy2.s1)=0
.nodeset v(xdut.xq3q2.xdummy2.t)=0
.nodeset v(xdut.xq3q2.xin_1.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_1.t)=2.389
.nodeset v(xdut.xq3q2.xin_2.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_2.t)=2.389
.nodeset v(xdut.xq3q2.xin_3.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_3.t)=2.389
.nodeset v(xdut.xq3q2.xin_4.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_4.t)=2.389
.nodeset v(xdut.xq3q2.xin_5.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_5.t)=2.389
.nodeset v(xdut.xq3q2.xin_6.s1)=3.699e-10
.nodeset v(xdut.xq3q2.xin_6.t)=2.389
.nodeset v(xdut.xq3q2.xout_1.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_1.t)=2.387
.nodeset v(xdut.xq3q2.xout_2.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_2.t)=2.387
.nodeset v(xdut.xq3q2.xout_3.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_3.t)=2.387
.nodeset v(xdut.xq3q2.xout_4.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_4.t)=2.387
.nodeset v(xdut.xq3q2.xout_5.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_5.t)=2.387
.nodeset v(xdut.xq3q2.xout_6.s1)=3.696e-10
.nodeset v(xdut.xq3q2.xout_6.t)=2.387
.nodeset v(xdut.xq3q2.xrin1.dt)=0
.nodeset v(xdut.xq3q2.xrin2.dt)=0
.nodeset v(xdut.xq3q2.xrout1.dt)=0
.nodeset v(xdut.xq3q2.xrout2.dt)=0
.nodeset v(xdut.xqb1.e_array)=1.051
.nodeset v(xdut.xqb1.xdummy1.s1)=0
.nodeset v(xdut.xqb1.xdummy1.t)=0
.nodeset v(xdut.xqb1.xdummy2.s1)=0
.nodeset v(xdut.xqb1.xdummy2.t)=0
.nodeset v(xdut.xqb1.xq_1.s1)=7.442e-10
.nodeset v(xdut.xqb1.xq_1.t)=2.393
.nodeset v(xdut.xqb1.xq_2.s1)=7.442e-10
.nodeset v(xdut.xqb1.xq_2.t)=2.393
.nodeset v(xdut.xqb1.xre1.dt)=0
.nodeset v(xdut.xqb2.e_array)=0.1157
.nodeset v(xdut.xqb2.xdummy1.s1)=0
.nodeset v(xdut.xqb2.xdummy1.t)=0
.nodeset v(xdut.xqb2.xdummy2.s1)=0
.nodeset v(xdut.xqb2.xdummy2.t)=0
.nodeset v(xdut.xqb2.xq_1.s1)=3.7e-10
.nodeset v(xdut.xqb2.xq_1.t)=2.393
.nodeset v(xdut.xqb2.xq_2.s1)=3.7e-10
.nodeset v(xdut.xqb2.xq_2.t)=2.393
.nodeset v(xdut.xqb2.xre1.dt)=0
.nodeset v(xdut.xqc2.xdummy1.s1)=0
.nodeset v(xdut.xqc2.xdummy1.t)=0
.nodeset v(xdut.xqc2.xdummy2.s1)=0
.nodeset v(xdut.xqc2.xdummy2.t)=0
.nodeset v(xdut.xqc2.xq_1.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_1.t)=2.45
.nodeset v(xdut.xqc2.xq_2.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_2.t)=2.45
.nodeset v(xdut.xqc2.xq_3.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_3.t)=2.45
.nodeset v(xdut.xqc2.xq_4.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_4.t)=2.45
.nodeset v(xdut.xqc2.xq_5.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_5.t)=2.45
.nodeset v(xdut.xqc2.xq_6.s1)=7.064e-10
.nodeset v(xdut.xqc2.xq_6.t)=2.45
.nodeset v(xdut.xquad.xa_1.s1)=1.11e-09
.nodeset v(xdut.xquad.xa_1.t)=4.433
.nodeset v(xdut.xquad.xa_2.s1)=1.11e-09
.nodeset v(xdut.xquad.xa_2.t)=4.433
.nodeset v(xdut.xquad.xb_1.s1)=1.11e-09
.nodeset v(xdut.xquad.xb_1.t)=4.433
.nodeset v(xdut.xquad.xb_2.s1)=1.11e-09
.nodeset v(xdut.xquad.xb_2.t)=4.433
.nodeset v(xdut.xquad.xc_1.s1)=1.11e-09
.nodeset v(xdut.xquad.xc_1.t)=4.445
.nodeset v(xdut.xquad.xc_2.s1)=1.11e-09
.nodeset v(xdut.xquad.xc_2.t)=4.445
.nodeset v(xdut.xquad.xd_1.s1)=1.11e-09
.nodeset v(xdut.xquad.xd_1.t)=4.445
.nodeset v(xdut.xquad.xd_2.s1)=1.11e-09
.nodeset v(xdut.xquad.xd_2.t)=4.445
.nodeset v(xdut.xquad.xdummy1.s1)=0
.nodeset v(xdut.xquad.xdummy1.t)=0
.nodeset v(xdut.xquad.xdummy2.s1)=0
.nodeset v(xdut.xquad.xdummy2.t)=0
.nodeset v(xdut.xquad.xdummy3.s1)=0
.nodeset v(xdut.xquad.xdummy3.t)=0
.nodeset v(xdut.xquad.xdummy4.s1)=0
.nodeset v(xdut.xquad.xdummy4.t)=0
.nodeset v(xdut.xsequence.bleed1)=1.379
.nodeset v(xdut.xsequence.bleed2)=0.6199
.nodeset v(xdut.xsequence.pd_gate)=0
.nodeset v(xdut.xsequence.xpd_resistor.xr1.dt)=0
.nodeset v(xdut.xsequence.xrail_bypass.xc1.1)=2.279
