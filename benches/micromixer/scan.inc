* Written by benches/micromixer/scan.py from blocks/micromixer/micromixer.spice. Run it again when the block changes.
set scan = ( v(xdut.eb) v(xdut.base) v(xdut.xq1.e_array) @q.xdut.xq1.xq_1.qnpn13g2[ic] v(xdut.c2) v(xdut.a) v(xdut.xq3q2.e_out) @q.xdut.xq3q2.xout_1.qnpn13g2[ic] v(xdut.xq3q2.e_in) @q.xdut.xq3q2.xin_1.qnpn13g2[ic] v(xdut.ea) v(xdut.vcas) @q.xdut.xqc2.xq_1.qnpn13g2[ic] v(xdut.xqb1.e_array) @q.xdut.xqb1.xq_1.qnpn13g2[ic] v(xdut.middle) v(xdut.xqb2.e_array) @q.xdut.xqb2.xq_1.qnpn13g2[ic] v(xdut.lobp) @q.xdut.xquad.xa_1.qnpn13g2[ic] v(xdut.lobn) @q.xdut.xquad.xb_1.qnpn13g2[ic] @q.xdut.xquad.xc_1.qnpn13g2[ic] @q.xdut.xquad.xd_1.qnpn13g2[ic] v(xdut.xbias.qa) @q.xdut.xbias.xptat_a.xq_1.qnpn13g2[ic] v(xdut.xbias.pg) v(xdut.xbias.xptat_b.e_array) @q.xdut.xbias.xptat_b.xq_1.qnpn13g2[ic] v(xdut.vlo) v(xdut.xbias.xlo1.e_array) @q.xdut.xbias.xlo1.xq_1.qnpn13g2[ic] v(xdut.xbias.xlo2.e_array) @q.xdut.xbias.xlo2.xq_1.qnpn13g2[ic] v(xdut.xbias.sense_out) v(xdut.xbias.lo2) v(xdut.xbias.xlo_sense.e_out) @q.xdut.xbias.xlo_sense.xout_1.qnpn13g2[ic] v(xdut.xbias.xlo_sense.e_in) @q.xdut.xbias.xlo_sense.xin_1.qnpn13g2[ic] v(vcc) v(xdut.xbias.boost_source) v(xdut.loop_hold) v(xdut.xbias.sense) v(xdut.pre_gate) v(xdut.sink_reference) v(xdut.xbias.copies_off) v(xdut.pdi) v(xdut.xbias.copies_on) v(xdut.pdb) v(xdut.xbias.start) v(xdut.vl) v(xdut.boostb) v(xdut.hard) v(xdut.xsequence.bleed1) v(xdut.xsequence.bleed2) v(xdut.xsequence.pd_gate) v(xdut.precharge_done) v(xdut.precharging) v(xdut.precharge) v(xdut.sink_drain) v(xdut.sink_cascode) )
