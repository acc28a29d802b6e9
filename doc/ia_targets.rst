Amplifier design targets beyond the specification's rows
========================================================

These targets bind the parts of the amplifier that are not built yet. Each comes from a case in the design review and has its own row in the sign-off configuration.

Common-mode loop of A1 and A2
-----------------------------

For a common-mode input R1 carries no current, so A1 and A2 run as unity-gain followers through R2 into the gate capacitance of their input pairs. The compensation of A1 and A2 must give this loop enough phase margin at every gain code, and not only the differential loop at codes 01 and 00. The codes bench drives the inputs in common mode as well and prints ``cm_peaking_db``, the larger peaking at the A1 and A2 outputs relative to 10 Hz. The row cm_peaking holds it to 1 dB at every crossing.

Offset at ss_hot
----------------

The input pair is closest to losing its Vds at mos_ss, 1.08 V and 125 C, and the specification's offset row applies mismatch only at tt, ss and ff. The row offset_ss_hot holds the residual offset to 20 uV at 3 sigma there, on the 40 samples that the yield row already runs.
