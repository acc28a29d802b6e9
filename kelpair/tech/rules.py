# SG13G2 layout rules in nm, named as in the kit's layout rules document
GRID = 5                # manufacturing grid

ACT_A = 150             # Act.a  Activ width
ACT_B = 210             # Act.b  Activ space
GAT_A = 130             # Gat.a  GatPoly width (minimum L)
GAT_B = 180             # Gat.b  GatPoly space
GAT_C = 180             # Gat.c  GatPoly extension over Activ (endcap)
GAT_D = 70              # Gat.d  Activ extension over GatPoly
CNT_A = 160             # Cnt.a  Cont size
CNT_B = 180             # Cnt.b  Cont space
CNT_C = 70              # Cnt.c  Activ enclosure of Cont
CNT_D = 70              # Cnt.d  GatPoly enclosure of Cont
CNT_E = 140             # Cnt.e  Cont on GatPoly space to Activ
CNT_F = 110             # Cnt.f  Cont on Activ space to GatPoly
M1_A = 160              # M1.a   Metal1 width
M1_B = 180              # M1.b   Metal1 space
M1_C1 = 50              # M1.c1  Metal1 endcap enclosure of Cont
M1_E = 220              # M1.e   Metal1 space beside a line wider than 0.3 um
V1_A = 190              # V1.a   Via1 size
V1_B = 220              # V1.b   Via1 space
V1_C = 10               # V1.c   Metal1 enclosure of Via1
V1_C1 = 50              # V1.c1  Metal1 endcap enclosure of Via1
M2_A = 200              # M2.a   Metal2 width
M2_B = 210              # M2.b   Metal2 space
M2_C = 5                # M2.c   Metal2 enclosure of Via1
M2_C1 = 50              # M2.c1  Metal2 endcap enclosure of Via1
MN_E = 240              # Mn.e   Metal(n) space beside a line wider than 0.39 um over a run of 1 um
V2_A = 190              # V2.a   Via2 size
V2_B = 220              # V2.b   Via2 space
M3_A = 200              # M3.a   Metal3 width
M3_B = 210              # M3.b   Metal3 space
VN_A = 190              # Vn.a   Via(n) size, Via2 to Via4
VN_B1 = 290             # Vn.b1  Via(n) space in an array of more than 3 by 3
PSD_B = 310             # pSD.b  pSD space or notch
PSD_C = 180             # pSD.c  pSD enclosure of p+Activ in NWell
PSD_C1 = 30             # pSD.c1 pSD enclosure of p+Activ in PWell
PSD_D = 180             # pSD.d  pSD space to unrelated n+Activ in PWell
PSD_I = 300             # pSD.i  pSD enclosure of PFET gate
PSD_J = 300             # pSD.j  pSD space to NFET gate
NW_C = 310              # NW.c   NWell enclosure of p+Activ
NW_E = 240              # NW.e   NWell enclosure of a well tie
NW_F = 240              # NW.f   NWell space to a substrate tie
NW_D = 310              # NW.d   NWell space to external n+Activ
LU_A = 20000            # LU.a   p+Activ in NWell to the nearest ntap

# rppd, SG13G2 layout rules sections 5.12 EXTBlock, 5.13 SalBlock and 6.3 Rppd
EXTB_A = 310            # EXTB.a EXTBlock width
SAL_A = 420             # Sal.a  SalBlock width
SAL_C = 200             # Sal.c  SalBlock extension over GatPoly
SAL_E = 200             # Sal.e  SalBlock space to Cont
RPPD_A = 500            # Rppd.a GatPoly width
RPPD_B = 180            # Rppd.b pSD enclosure of GatPoly
RPPD_C = 200            # Rppd.c SalBlock space to Cont, both least and most
RPPD_D = 180            # Rppd.d EXTBlock enclosure of GatPoly
RPPD_E = 500            # Rppd.e SalBlock length

# upper metals, SG13G2 layout rules sections 5.17 Metal(n), 5.20 Via(n), 5.21 TopVia1 and 5.22 TopMetal1
MN_A = 200              # Mn.a   Metal(n) width, Metal2 to Metal5
MN_B = 210              # Mn.b   Metal(n) space or notch
MN_C = 5                # Mn.c   Metal(n) enclosure of Via(n-1)
MN_C1 = 50              # Mn.c1  Metal(n) endcap enclosure of Via(n-1)
MN_D = 144000           # Mn.d   Metal(n) area, nm2 (0.144 um2)
VN_B = 220              # Vn.b   Via(n) space
VN_C = 5                # Vn.c   Metal(n) enclosure of Via(n)
VN_C1 = 50              # Vn.c1  Metal(n) endcap enclosure of Via(n)
TV1_A = 420             # TV1.a  TopVia1 size
TV1_B = 420             # TV1.b  TopVia1 space
TV1_C = 100             # TV1.c  Metal5 enclosure of TopVia1
TV1_D = 420             # TV1.d  TopMetal1 enclosure of TopVia1
TM1_A = 1640            # TM1.a  TopMetal1 width
TM1_B = 1640            # TM1.b  TopMetal1 space or notch

# cmim, SG13G2 layout rules section 6.11 MIM; Vmim stands in for TopVia1 inside a MIM and keeps its rules
MIM_A = 1140            # MIM.a  MIM width
MIM_B = 600             # MIM.b  MIM space
MIM_C = 600             # MIM.c  Metal5 enclosure of MIM
MIM_D = 360             # MIM.d  MIM enclosure of TopVia1
MIM_E = 600             # MIM.e  TopMetal1 space to MIM
MIM_F = 1300000         # MIM.f  least MIM area of a device, nm2 (1.3 um2)
MIM_G = 5625000000      # MIM.g  largest MIM area of a device, nm2 (5625 um2)

# The kit's PSP cards give 1 um as the reference distance of the well edge (scref), and a well edge more than
# five reference distances from a channel is taken as out of sight. The checker's well rule and the ring of a
# PMOS row both use it.
WELL_REACH = 5000

# finger width and length limits of the lv devices
W_MIN = 150
L_MIN = 130
L_MAX = 10000           # the kit's model range
W_FINGER_MAX = 10000    # nmos_maxW and pmos_maxW of the kit's PCells


def snap(value):
    """Round a length in nm down to the manufacturing grid."""
    return int(value) // GRID * GRID
