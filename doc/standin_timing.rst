Chop-run time on a stand-in of the amplifier
============================================

The CI budget rests on the time of one 300 us chop run. We timed it on a schematic stand-in with the
amplifier's device and resistor counts before the amplifier is assembled. The deck
``benches/standin/standin.sp`` is written by ``benches/standin/make_standin.py``, and
``benches/standin/time_standin.py`` runs it and computes the chop figures.

The stand-in
------------

Four copies of the provisional first-stage op-amp stand for A1, A2 and the two halves of A3. Each half of A3
inverts, with R3 of 32 units from its first-stage output to its inverting input, R4 of 256 units from its own
output back to that input, and its non-inverting input at VDD/2. The 118-unit gain string runs between the A1
and A2 outputs. The top code's taps (nodes 57 and 61, 4 units apart about the centre) are switched to the
inverting inputs of A1 and A2, and the switches of the three lower codes are present and off. A Cf of 1.6 pF
(cap_cmim 32.6u by 32.6u) runs from each first-stage output to its inverting input. The gain string, each R3
and each R4 has a dummy unit at each end, with both heads on the substrate.

Every switch is a transmission gate of an NMOS 4u/0.13u and a PMOS 8u/0.13u. The input chopper takes the bridge
to the non-inverting inputs of A1 and A2, and the output chopper follows A3 and opens all four of its switches
for 2 us after each edge. Each output carries 5 pF. The bridge (100 ohm arms excited from VDD, the active arm at
+1 % until 175 us and -1 % after), the supply, the four 2 uA bias currents and the clock phases (10 kHz, rail to
rail, 1 ns edges, 5 ns of non-overlap) are bench elements. The run is at mos_ss, res_wcs and cap_wcs, -40 C and
1.08 V.

==========================  =====  ===============================================================
Element                     Count  Where
==========================  =====  ===============================================================
PSP devices                 104    72 in the op-amps (18 each), 32 in the 16 transmission gates
rppd units                  712    120 in the gain string, 2 x 34 in R3, 2 x 258 in R4, 8 inside
                                   the op-amps (two each, 160 um and 40 um long)
MIM capacitors              6      4 Miller capacitors in the op-amps, 2 Cf
Transmission gates          16     4 in the input chopper, 4 in the output chopper, 8 tap switches
==========================  =====  ===============================================================

The op-amp's sizes are copied as drafted. XM3A/B (22.5 um) and XM5A/B (24 um) have fingers wider than the kit's
10 um PCell limit, which moves no count.

Settings
--------

=========  ===========  ============  ==========================================  ==================
Setting    Solver       Maximum step  Forced time points                          Nodes saved
=========  ===========  ============  ==========================================  ==================
reference  Sparse 1.3   100 ns        none                                        every node
fast       KLU          2 us          a PWL source with a corner every 100 ns     the four measured
                                      for 20 us after each edge (50 to 250 us)    nodes
=========  ===========  ============  ==========================================  ==================

Both run one ngspice thread (``set num_threads=1`` in the deck and OMP_NUM_THREADS=1) in a fresh run folder with
the kit's .spiceinit beside the deck, and write the outputs and the bridge outputs to a raw file. The script
checks the solver that ngspice reports. The figures are computed as the chop bench defines them, with the
settling taken over the edges at 50, 100, 200 and 250 us, whose half periods lie inside the windows. In both
settings the operating point needs gmin stepping.

A3 oscillates
-------------

As specified, the stand-in does not work as an amplifier. Both halves of A3 oscillate at 430 kHz from about
40 us on, with 0.93 V peak to peak at the differential output, while A1 and A2 settle. The inverting inputs
of A3 swing by about 30 mV peak to peak at the same frequency, which points at the pole of A3's input gate
(about 3.5 pF for a 500u/4u device) with R3 and R4 in parallel. In 60 us diagnostic runs the oscillation went on with the 5 pF loads taken off, and stopped with a
MIM of 0.44 pF (cap_cmim 17.1u by 17.1u) across each R4, which makes A3's divider flat (R4 C equal to R3 times
the input capacitance).

We timed that variant too (``--a3-lead``). It is not in the committed deck, and it is not a design of A3, which
is to be a fully differential op-amp with its own compensation. It has 8 MIM capacitors and otherwise the counts
above.

Times
-----

Each call ran the reference and then the fast setting, one at a time, with nothing else of ours running. The
machine was shared with other work (load average 2.8 to 3.7 where it was recorded). The two commits differ only
in the printing of the load, and the decks are the same.

::

   .venv/bin/python benches/standin/time_standin.py
   .venv/bin/python benches/standin/time_standin.py --a3-lead

==============  =========  ===  =======  ======  ======  ===========
Deck            Setting    Run  Commit   Wall    CPU     Time points
==============  =========  ===  =======  ======  ======  ===========
as specified    reference  1    4938e6a  37.0 s  37.0 s  3348
as specified    fast       1    4938e6a  52.3 s  52.3 s  5904
as specified    reference  2    fcb308f  39.1 s  39.1 s  3348
as specified    fast       2    fcb308f  53.3 s  53.3 s  5904
variant         reference  1    4938e6a  22.9 s  22.9 s  3250
variant         fast       1    4938e6a  28.5 s  28.5 s  4756
variant         reference  2    fcb308f  25.3 s  25.3 s  3250
variant         fast       2    fcb308f  26.8 s  26.8 s  4756
==============  =========  ===  =======  ======  ======  ===========

Wall and CPU time agreed within 0.1 s in every run, so each ran on one thread. The fast setting was slower than
the reference on both decks. After every breakpoint ngspice cuts the step to a tenth of the smaller of the last
step and the gap to the next breakpoint, and restarts at first order, so each 100 ns corner of the grid source
costs four to five time points. On the variant 4582 of the fast run's 4756 points fall in the 100 us of forced
grid (the reference has 1230 of its 3250 there), and only 174 in the other 200 us. A time point cost about
5.8 ms in the fast run against 7.4 ms in the reference, but the grid more than took that back.

Chop figures
------------

==============  =========  ========  ========  ==========
Deck            Setting    gain_db   vos_uv    tsettle_us
==============  =========  ========  ========  ==========
as specified    reference  47.2784   31.4255   50.000
as specified    fast       47.3100   2.3451    50.000
variant         reference  47.1893   -1.3370   14.081
variant         fast       47.1891   -1.3256   14.086
==============  =========  ========  ========  ==========

Both runs of each gave the same figures to every printed digit. On the variant the fast setting agrees with the
reference within the bar (offset within 0.1 uV, gain within 0.005 dB, settling within 0.1 us). It reads
+0.0114 uV, -0.0002 dB and +0.005 us against the reference. On the deck as specified it does not agree
(-29.08 uV and +0.0316 dB). The settling reads a full half period in both runs there, because the oscillating
output never stays within 0.1 %, so its agreement means nothing. These are figures of a draft op-amp in a
stand-in. The variant's 14.1 us of settling and 47.19 dB of gain describe that op-amp at this corner, not the
amplifier.

CI budget
---------

The plan has 208 chop runs: 12 nominal, 160 mismatch and 36 in the faults (12 each for the gain, tail and
chopper-short faults). Its other items take 41 CPU minutes (DRC, LVS and extraction 8, noise, codes and ac 2,
the chopnoise short form 10, the three fault extractions 10, the layout-checker and operating-point faults 3,
unit tests and build 8). With the measured time of a chop run in place of the 20 s target:

===========================================  ==========  =========  =============  =============
Time of a chop run                           Chop runs   Total      2 cores,       8 cores,
                                             (CPU min)   (CPU min)  at least       at least
===========================================  ==========  =========  =============  =============
20 s, the plan's target                      69          110        55 min         14 min
25.3 s, variant, reference                   88          129        64 min         16 min
28.5 s, variant, fast                        99          140        70 min         17 min
39.1 s, as specified, reference              136         177        88 min         22 min
53.3 s, as specified, fast                   185         226        113 min        28 min
===========================================  ==========  =========  =============  =============

Each run's time is the slower of its two. Dividing by the cores gives the least time that CI can take, not the
most (design review, U4).

The budget does not fit. At the best time we measured, 25.3 s a run on the variant, the plan needs about
129 CPU minutes, which is 64 minutes or more on 2 cores against the 60-minute limit. It would fit only at
22.8 s a run or less, packed perfectly. The deck as specified needs 88 minutes or more. On 8 cores every case
fits, at 16 to 28 minutes or more, which leaves room for the 10 minutes of the chopnoise short form on one
core. By the plan's own rule the plan comes back for review with these figures. No row, sample count or corner
is dropped here.

Limits of this timing
---------------------

- The stand-in is a schematic and has no parasitics. The amplifier is extracted with capacitance only, and an
  earlier stand-in with 800 parasitic capacitors took 39 to 68 s a run, so the extracted amplifier needs the
  same timing again, and its budget will be larger.
- Only one corner was timed (mos_ss, -40 C, 1.08 V), without the kit's mismatch sections. The other corners may
  take longer.
- The tail fault's 12 reruns are counted as chop runs, as in the plan's table. If they are noise runs, the chop
  runs fall to 196, about 5 CPU minutes fewer at 25 s a run.
- The fast setting as given is not faster. The 2 us step and KLU can only pay off if the fine points near the
  edges are forced without a breakpoint every 100 ns. We did not try another way, because the settings were to
  be judged as given.
