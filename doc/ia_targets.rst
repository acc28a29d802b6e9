Amplifier design targets beyond the specification's rows
========================================================

These targets bind the parts of the amplifier that are not built yet. Each comes from a case in the design review, and both rows, cm_peaking and offset_ss_hot, are now part of the locked limits.

Common-mode loop of A1 and A2
-----------------------------

For a common-mode input R1 carries no current, so A1 and A2 run as unity-gain followers through R2 into the gate capacitance of their input pairs. The compensation of A1 and A2 must give this loop enough phase margin at every gain code, and not only the differential loop at codes 01 and 00.

A lead capacitor Cf across each R2 sets the high-frequency feedback of both loops to Cf/(Cf+Cin). The common-mode gain then rises by design from 1 to 1 + Cin/Cf above about 100 kHz, which a figure taken against the gain at 10 Hz would read as 8 to 9 dB of peaking for Cf = 1.6 pF (design review, T1). The codes bench therefore drives the inputs in common mode and also runs the same network around an ideal op-amp (a bench element of very large gain). ``cm_peaking_db`` is the largest ratio over the sweep of the common-mode response at the A1 and A2 outputs to that reference response, which is the loop's own peaking T/(1+T). The row cm_peaking holds it to 1 dB at every crossing, which corresponds to a phase margin of about 60 degrees.

Offset at ss_hot
----------------

The input pair is closest to losing its Vds at mos_ss, 1.08 V and 125 C, and the specification's offset row applies mismatch only at tt, ss and ff. The row offset_ss_hot holds the residual offset to 20 uV at 3 sigma there, on the 40 samples that the yield row already runs.
