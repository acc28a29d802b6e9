.subckt dp_case DA DB GA GB S B
X0 DA__p1 GA__p1 S__p1 B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=4u pre_layout=0
X1 S__p2 GB__p1 DB B sg13_lv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=4u pre_layout=0
X2 B B B B sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=4u pre_layout=0
* wiring
Rw0 DA DA__p1 12.5
Rw1 S S__p1 10.4224
Rw2 S S__p2 20.8448
Rw3 GA GA__p1 15.0005
Rw4 GB GB__p1 15.0005
Cw0 GA__p1 B 10f
Cw1 GA B 2e-15
Cw2 GA GA__p1 5f
Cw3 GB__p1 B 9f
Cw4 GA__p1 GB 1f
Cw5 DA__p1 GB__p1 0.3f
Cw6 DA GB 1e-16
Cw7 DB GA__p1 0.5f
Cw8 DA S 1f
Cw9 GB__p1 DA__p1 0.2f
Cw10 GA DB 0.05f
.ends dp_case
