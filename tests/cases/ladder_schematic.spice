* The 8-bit R-2R ladder, following the ladder generator's netlist, with the dummy units left out. Every resistor
* is one rppd unit. Leg k is two units from Bk to Nk, the termination two units from TERM to N0, and one unit
* joins Nk to Nk+1. N7 is OUT.
.subckt lad_rppd_w1p4u_l20p2u_b8_d1 B0 B1 B2 B3 B4 B5 B6 B7 OUT TERM SUB
* LEGS
XR0 B0 L0 SUB rppd w=1.4u l=20.2u
XR1 L0 N0 SUB rppd w=1.4u l=20.2u
XR2 B1 L1 SUB rppd w=1.4u l=20.2u
XR3 L1 N1 SUB rppd w=1.4u l=20.2u
XR4 B2 L2 SUB rppd w=1.4u l=20.2u
XR5 L2 N2 SUB rppd w=1.4u l=20.2u
XR6 B3 L3 SUB rppd w=1.4u l=20.2u
XR7 L3 N3 SUB rppd w=1.4u l=20.2u
XR8 B4 L4 SUB rppd w=1.4u l=20.2u
XR9 L4 N4 SUB rppd w=1.4u l=20.2u
XR10 B5 L5 SUB rppd w=1.4u l=20.2u
XR11 L5 N5 SUB rppd w=1.4u l=20.2u
XR12 B6 L6 SUB rppd w=1.4u l=20.2u
XR13 L6 N6 SUB rppd w=1.4u l=20.2u
XR14 B7 L7 SUB rppd w=1.4u l=20.2u
XR15 L7 OUT SUB rppd w=1.4u l=20.2u
* TERMINATION
XR16 TERM T SUB rppd w=1.4u l=20.2u
XR17 T N0 SUB rppd w=1.4u l=20.2u
* SERIES
XR18 N0 N1 SUB rppd w=1.4u l=20.2u
XR19 N1 N2 SUB rppd w=1.4u l=20.2u
XR20 N2 N3 SUB rppd w=1.4u l=20.2u
XR21 N3 N4 SUB rppd w=1.4u l=20.2u
XR22 N4 N5 SUB rppd w=1.4u l=20.2u
XR23 N5 N6 SUB rppd w=1.4u l=20.2u
XR24 N6 OUT SUB rppd w=1.4u l=20.2u
.ends lad_rppd_w1p4u_l20p2u_b8_d1
