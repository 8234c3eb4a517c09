* The Q3 conduction copy's npn13G2 start off, as the block's do.
alter @q.xq3_copy.xdummy1.qnpn13g2[off]=1
alter @q.xq3_copy.xdummy2.qnpn13g2[off]=1
alter @q.xq3_copy.xin_1.qnpn13g2[off]=1
alter @q.xq3_copy.xin_2.qnpn13g2[off]=1
alter @q.xq3_copy.xin_3.qnpn13g2[off]=1
alter @q.xq3_copy.xin_4.qnpn13g2[off]=1
alter @q.xq3_copy.xin_5.qnpn13g2[off]=1
alter @q.xq3_copy.xin_6.qnpn13g2[off]=1
alter @q.xq3_copy.xout_1.qnpn13g2[off]=1
alter @q.xq3_copy.xout_2.qnpn13g2[off]=1
alter @q.xq3_copy.xout_3.qnpn13g2[off]=1
alter @q.xq3_copy.xout_4.qnpn13g2[off]=1
alter @q.xq3_copy.xout_5.qnpn13g2[off]=1
alter @q.xq3_copy.xout_6.qnpn13g2[off]=1
