.subckt cm_case DA DB S B
X0 DA__p1 DA__p2 S__p1 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X1 S__p1 DA__p3 DB__p1 B sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X2 DB__p2 DA__p2 S__p2 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X3 S__p2 S__p3 S__p2 B sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=2u pre_layout=0
* wiring
Rw0 DA DA__p1 12.5
Rw1 DA__p1 DA__p2 3.5
Rw2 DA__p2 DA__p3 3.5
Rw3 DB DB__p1 10.2
Rw4 DB DB__p2 10.2
Rw5 S S__p1 2.1
Rw6 S S__p2 2.1
Rw7 S__p2 S__p3 1.4
Cw0 DA__p1 B 1.5f
Cw1 DB__p1 S 0.4f
.ends cm_case
