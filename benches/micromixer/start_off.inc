* Written by benches/micromixer/scan.py from blocks/micromixer/micromixer.spice. Run it again when the block changes.
* Include it in the control section before each analysis that starts from an operating point.
alter @q.xdut.xq1.xq_1.qnpn13g2[off]=1
alter @q.xdut.xq1.xq_2.qnpn13g2[off]=1
alter @q.xdut.xq1.xq_3.qnpn13g2[off]=1
alter @q.xdut.xq1.xq_4.qnpn13g2[off]=1
alter @q.xdut.xq1.xq_5.qnpn13g2[off]=1
alter @q.xdut.xq1.xq_6.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_1.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_1.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_2.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_2.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_3.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_3.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_4.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_4.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_5.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_5.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xin_6.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xout_6.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_1.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_2.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_3.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_4.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_5.qnpn13g2[off]=1
alter @q.xdut.xqc2.xq_6.qnpn13g2[off]=1
alter @q.xdut.xqb1.xq_1.qnpn13g2[off]=1
alter @q.xdut.xqb1.xq_2.qnpn13g2[off]=1
alter @q.xdut.xqb2.xq_1.qnpn13g2[off]=1
alter @q.xdut.xqb2.xq_2.qnpn13g2[off]=1
alter @q.xdut.xquad.xa_1.qnpn13g2[off]=1
alter @q.xdut.xquad.xb_1.qnpn13g2[off]=1
alter @q.xdut.xquad.xc_1.qnpn13g2[off]=1
alter @q.xdut.xquad.xd_1.qnpn13g2[off]=1
alter @q.xdut.xquad.xd_2.qnpn13g2[off]=1
alter @q.xdut.xquad.xc_2.qnpn13g2[off]=1
alter @q.xdut.xquad.xb_2.qnpn13g2[off]=1
alter @q.xdut.xquad.xa_2.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_a.xq_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_2.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_3.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_4.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_5.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_6.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_7.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xq_8.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo1.xq_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo2.xq_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_2.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_2.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_3.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_3.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_4.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_4.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_5.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_5.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_6.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_6.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_7.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xin_7.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xout_8.qnpn13g2[off]=1
alter @q.xdut.xq1.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xq1.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xq3q2.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xqc2.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xqc2.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xqb1.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xqb1.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xqb2.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xqb2.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xquad.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xquad.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xquad.xdummy3.qnpn13g2[off]=1
alter @q.xdut.xquad.xdummy4.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_a.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_a.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xbias.xptat_b.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo1.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo1.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo2.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo2.xdummy2.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xdummy1.qnpn13g2[off]=1
alter @q.xdut.xbias.xlo_sense.xdummy2.qnpn13g2[off]=1
