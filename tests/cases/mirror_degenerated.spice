.subckt cm_plv_w40u_l4u_r1x1_abba_d2_ntap DA DB S B
XMA DA DA S__a B sg13_lv_pmos w=40u l=4u ng=4
XMB DB DA S__b B sg13_lv_pmos w=40u l=4u ng=4
Ra S__a S 1m
Rb S__b S 1m
.ends cm_plv_w40u_l4u_r1x1_abba_d2_ntap
