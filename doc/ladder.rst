Ladder DNL under mismatch
=========================

The 8-bit R-2R ladder (lad_rppd_w1p4u_l20p2u_b8_d1) reads a DNL of +0.039 LSB at tt on its rc-extracted
netlist without mismatch, which is all that the stretch row ladder_dnl holds in CI. The figure below is the
spread that the kit's resistor mismatch adds to it. It was made once, outside CI, on commit 4f6a8e9 with

::

   make prims
   signoff sim signoff/ia.toml ladder --corner tt --samples 40

which runs the ladder bench on the extracted netlist with cornerRES.lib res_typ_mismatch and a fixed seed for
each sample.

Results
-------

=================================  ==============  ==============
Figure                             dnl_lsb         inl_lsb
=================================  ==============  ==============
nominal, no mismatch               +0.039          -0.022
mean of 40 samples                 +0.123          -0.232
sigma of 40 samples                0.474           0.124
worst sample                       +0.992 (no. 32) -0.523 (no. 32)
samples beyond 0.5 LSB             12 of 40        1 of 40
=================================  ==============  ==============

The worst DNL of a sample sits at the most significant step (code 127 to 128) in 28 of the 40 samples, at the
steps into 192 and 64 in 6 and 4, and at those into 32 and 16 in one each, because an error in the leg of bit i
moves the step into code 2^i about 2^i times as much as the step of bit 0. A 2R leg 1 % high moves the MSB
step by -1.27 LSB (Ladder bench), so a sigma of 0.47 LSB corresponds to about 0.37 % of mismatch between the
MSB leg and the rest of the ladder. Taking the MSB leg and the rest of the ladder as two units each, that is
an estimate of about 0.37 % for one unit of 28 um2.

What it means
-------------

- The drawn ladder is not an 8-bit DAC at 0.5 LSB over mismatch. With sigma falling as one over the root of the
  unit area, 3 sigma within 0.5 LSB needs about eight times the body area, some 230 um2 a unit.
- The offset-trim DAC of the next release is calibrated by a binary search, so its monotonicity matters more
  than its DNL. A step below -1 LSB would break monotonicity, and none of the 40 samples came near it
  (least -0.742 LSB).
- The gain network uses the same unit, where the errors average over many units. With 0.37 % a unit, R4/R3 of
  256 and 32 units spreads by about 0.07 %, or 0.006 dB, and the first stage's R1 of 4 units by about 0.19 %,
  or 0.016 dB at the top code.
