.subckt dp_nlv_w40u_l4u_nf8_abba_d2_ptap DA DB GA GB S B
XMA DA GA S__a B sg13_lv_nmos w=40u l=4u ng=8
XMB DB GB S__b B sg13_lv_nmos w=40u l=4u ng=8
Ra S__a S 1m
Rb S__b S 1m
Cga GA B 50f
Cgb GB B 50f
.ends dp_nlv_w40u_l4u_nf8_abba_d2_ptap
.subckt dp_plv_w8u_l2u_nf4_abba_d2_ntap DA DB GA GB S B
XMA DA GA S__a B sg13_lv_pmos w=8u l=2u ng=4
XMB DB GB S__b B sg13_lv_pmos w=8u l=2u ng=4
Ra S__a S 1m
Rb S__b S 1m
Cga GA B 20f
Cgb GB B 20f
.ends dp_plv_w8u_l2u_nf4_abba_d2_ntap
