# kelpair

kelpair is a Python library of matched-layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim), drawn with our own laygo2 technology module, and of the blocks built from them. The first block is a chopper-stabilised three-op-amp instrumentation amplifier for a hot-wire air-flow bridge.

## Set-up

```
make
make test
```

`make` creates the virtual environment in `.venv` when it is missing, installs kelpair into it and builds every layout and netlist into `build/`, the op-amp A1/A2 among them. `make test` does the same set-up, then runs the layout checker on every listed cell, the unit tests and the whole sign-off, `signoff run signoff/ia.toml`.

## Tools

The sign-off command `signoff` is a tool the project needs. It runs the kit's DRC and LVS, extracts parasitics and holds every figure against the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of work not done yet.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification's rows |
| KLayout (the `klayout` Python module) | writing and reading GDS, the kit's DRC deck through signoff |
| Magic and netgen | extraction and LVS through signoff |
| ngspice | the benches through signoff |
| the IHP SG13G2 kit in `$PDK_ROOT` (`/opt/pdk`) | rules, layer numbers, models and decks |

Every Python package is served from PyPI, and none stands in for another: laygo2, gdspy, numpy, pyyaml, klayout and matplotlib, which laygo2 imports when it loads. laygo2's own GDS writer (through gdspy) puts pin labels on layer 0 and ignores instance transforms, so kelpair writes every cell through one klayout.db exporter of its own (`kelpair/tech/export.py`).

## Primitives

```
kelpair prim diffpair --dev sg13_lv_pmos --w 8u --l 2u --nf 4 --order ABBA --dummies 2 --ring ntap -o build/dp
```

```python
from kelpair import grid, prim
g = grid.sg13g2()
prim.diff_pair(g, w=8e-6, order='ABBA')
```

`kelpair prim mos --dev sg13_lv_nmos --w 2u --l 0.13u --nf 2` draws one transistor template on its own body tie, with the ports D, G, S and B.

Each call writes CELL.gds, CELL.spice and CELL.json (the placement record) into the output folder, and the cell name encodes every parameter. Every GDS is written without the time stamps of its BGNLIB and BGNSTR records, so two calls with the same request write the same bytes. `w` is the width of each device and is split into `nf` equal fingers. The fingers are drawn as two-finger units that share their source, so each device needs an even number of units about the centre and `nf` must be a multiple of 4.

The kit's models set every layout-stress coefficient to zero, so the pair is matched by construction. A and B must see the same diffusion edges, and the order decides how that is done:

| Units a device (nf/2) | Drawn as | ABBA | ABAB |
|---|---|---|---|
| 4, 8, 12, ... | one shared diffusion: the order for half the units, then its complement, so that the mirror image swaps A and B | ABBABAAB (nf 8), ABBAABBABAABBAAB (nf 16) | ABBABAAB (nf 8), ABABBABABABAABAB (nf 16) |
| 2, 6, 10, ... | one island of diffusion a unit, with one dummy gate at each end of every island, so that every unit is drawn alike | ABBA (nf 4), ABBAABBAABBA (nf 12) | ABBA (nf 4), ABABABBABABA (nf 12) |

ABBA repeats ABBA, and ABAB interdigitates the first half and mirrors it in the second. At four units a device both orders give ABBABAAB, because no other one-row order is both common-centroid and its own complement in mirror. `--dummies` sets the dummy gates at each row end (at least 1). In a shared row they stand on the row's diffusion at the gate pitch. With islands they stand on a diffusion of their own, one gate slot beyond the last island. Every dummy has its gate, source and drain on S, so LVS drops it as a shorted device.

The gate heads of A are at the top and those of B at the bottom, each joined by a Metal2 strap that spans the whole row, so both straps have the same length and neighbours. The drains run on Metal2 tracks in the upper half (DA) and the lower half (DB) of the row. The source tracks are stacked up to plates on Metal3, Metal4 and Metal5 over the whole row, which keeps the offset from the source drop under 0.5 uV at 5 uA a device (the pair rows below). The body tie is a closed ring (ptap for NMOS, ntap for PMOS). With `--ring none` the pair still ties its own body, with tie bars above and below the row joined by Metal1 at both ends, so that the cell is clean in DRC and LVS on its own.

The ring of a PMOS row or array is widened in x where needed, by the same amount on both sides, so that every active channel lies more than 5 um from a side edge of the NWell (the well-proximity rule under Layout checks). The listed cells already did, and are drawn as before.

| Port | Description |
|---|---|
| DA, DB | drains of devices A and B (Metal2 tracks) |
| GA, GB | gates (Metal2 straps, A on top, B at the bottom) |
| S | common source (the Metal5 plate) |
| B | body, on the Metal1 of the bottom tie |

### Mirror

```
kelpair prim mirror --dev sg13_lv_nmos --ratio 1:4 --order ABAB
```

```python
prim.mirror(g, dev="sg13_lv_pmos", w="40u", l="4u", ratio="1:1", order="ABBA", ring="ntap")
```

A 1:N mirror has a diode-connected reference device A of width w and an output device B that is N times as wide. Only `--dev` is required. The other options default to `--w 4u --l 2u --ratio 1:4 --order ABAB --dummies 2 --ring none -o build/mirror`, as in the Python call, so the command above writes `build/mirror/cm_nlv_w4u_l2u_r1x4_abab_d2_none.*`.

Both devices are built from the pair's two-finger units, k units for A and kN for B, and the finger width is w/(2k). An even N puts one A unit at the centre. An odd N needs two A units, and the order decides where they go: ABAB spreads them evenly among the B units, and ABBA places them side by side at the centre.

| N | k | ABAB | ABBA |
|---|---|---|---|
| even | 1 | N/2 B units, A, N/2 B units (1:4 gives BBABB) | the same as ABAB |
| odd | 2 | g B units, A, 2N-2g B units, A, g B units, with g = (2N+1)//3 (1:3 gives BBABBABB, 1:5 gives BBBABBBBABBB) | N B units, A, A, N B units (1:3 gives BBBAABBB) |

1:1 gives BAAB in both orders. Every order is its own mirror image, so the centroids of A and B coincide exactly. A shared row with A at the centre would give A and B different diffusion edges, so every unit is drawn as an identical island with one dummy gate at each end, as in a pair of two units a device. `--dummies` sets the dummy gates at each row end.

All gate heads are at the top, under one Metal2 strap on DA. At each end of the row a Metal2 bar joins the strap to the DA tracks, which run on past the other tracks to meet it. The DB tracks stay open at both ends. Source plates and the body tie are drawn as in the pair.

| Port | Description |
|---|---|
| DA | drain of A and every active gate (Metal2 track, joined to the gate strap) |
| DB | drain of B, the output (Metal2 track) |
| S | common source (the Metal5 plate) |
| B | body, on the Metal1 of the bottom tie |

The netlist holds two kit devices, `XMA DA DA S B dev w=W l=L ng=2k` and `XMB DB DA S B dev w=N*W l=L ng=2kN`.

Every ratio from 1:1 to 1:64 is drawn. Any other ratio is refused, and the refusal names the nearest ratio that is drawn:

| Request | Refusal ends with |
|---|---|
| 1:2.5 (N is not whole) | use 1:2 or 1:3 |
| 2:8 (not written as 1:N) | give it as 1:4 |
| 0:1, 1:0, -1:4 or 1:-4 (a side is not positive) | use 1:1 |
| 1:65 (over 1:64) | use 1:64 |
| 1:4 at nf=52 in 2 rows (260 fingers of A and B, over 256 a cell) | use nf=48 |
| w=4.01u at 1:3 (does not split into 4 fingers on the 5 nm grid) | use w=4u or w=4.02u |
| text that is not two numbers about a colon | (give it as 1:N, as in 1:4) |
| a digit that is not ASCII, as in 1:٤ | holds U+0664, which is not ASCII |

The device, sizes, order, ring and dummies are checked as for the pair. A finger that is too wide is refused with the largest w that fits, which is 20u for an even N and 40u for an odd N.

The mirror and the pair share their drawing code (`kelpair/prim/row.py`). `tests/cases/digests.txt` holds digests of the shapes, record and netlist of every pair and mirror cell in the sign-off, and a unit test redraws them, so a change that moves any of their shapes fails. The file is written by `tests/cases/dump_digests.py` when a cell is meant to change.

### Arrays

```
kelpair prim diffpair --dev sg13_lv_nmos --w 400u --l 4u --nf 40 --order ABBA --dummies 2 --ring ptap --rows 4
kelpair prim mirror --dev sg13_lv_pmos --w 750u --l 4u --ratio 1:1 --nf 80 --order ABBA --dummies 2 --ring ntap --rows 8
```

The amplifier's input devices need 1,600 um2 of gate or more and its loads about 3,000 um2, which no single row can hold. With `--rows N` (`rows=N` in Python) the pair and the mirror are drawn as an array of N rows. N is 1, the default, or an even number, and a cell of one row is drawn exactly as before. The cell name ends in `_rowsN`, and a mirror that is not at its fewest fingers also gets `_nfK`.

Every row of a pair holds nf/(2N) units of each device in the order's pattern (ABBA repeats ABBA, ABAB repeats AB), and the row above it holds the complement, so the input pair above reads ABBAABBAAB over BAABBAABBA twice. A and B then take the same positions over each two rows. Their centroids coincide in both axes and they see exactly the same diffusion edges, so the rows share their diffusion with the dummies at both ends, as a single row of four units a device does. A 1:1 mirror array is drawn the same way, with `--nf` giving the fingers of A. A 1:N mirror array with N over 1 repeats its one-row order (BBABB for 1:4) in every row, as islands, and `--nf` must then be a multiple of the one-row fingers of A times the rows.

| Request | Refusal ends with |
|---|---|
| rows=3 | use rows=2 or rows=4 |
| rows=10 (over 8 rows) | use rows=8 |
| pair nf=20 in 4 rows (not a multiple of 2N) | use nf=16 or nf=24 |
| pair nf=132 (over 128 fingers a device) | use nf=128 |
| 1:3 mirror, nf=6 in 2 rows | use nf=8 |
| 1:63 mirror in 2 rows (at least 512 fingers, over 256 a cell) | use rows=1 |

The rows stand in pairs, 480 nm apart. Between two pairs of rows lies a tie band of 1.92 um with a full-width tie row (ptap for NMOS, ntap for PMOS) joined to both sides of the ring on Activ and Metal1, so every row has a tie or the ring beside it and the tie rows are placed symmetrically about the centre. No part of a source or drain diffusion is then more than 11.3 um from a tie in the listed arrays, against the 20 um of the kit's LU.a and LU.b. A pair of rows is 24 um tall at most, so its source plates on Metal3 to Metal5 stay under the 30 um width at which the rules ask for slits. The plates of the row pairs are joined on Metal5 by three stripes at the ends and the centre.

Each drain and gate net is taken from every row on Metal2 to a vertical Metal3 trunk on both sides of the array, with one Via2 for each wire on each side. The trunks of DA and DB swap their slots between the left and the right side, and so do those of GA and GB, so both nets of a pair have the same Metal2 length, the same trunk length and the same number of vias. The record holds this wiring for each net (segments, Via2 count and length), and for the listed arrays the lengths of A and B are equal.

| Port | Array |
|---|---|
| DA, DB, GA, GB | Metal3 trunk on the left side (the right-hand trunk is the same net) |
| S | Metal5 centre stripe over the full height |
| B | Metal1 of the bottom tie |

The record adds `rows` (the order of each row), `ties` (the box of each inner tie row) and `routes` to the single-row record, and every unit carries its row.

| Cell | Gate area a device | Cell area | Drawing time |
|---|---|---|---|
| dp_nlv_w400u_l4u_nf40_abba_d2_ptap_rows4 | 1,600 um2 | 5,559 um2 | 2.8 s |
| cm_plv_w750u_l4u_r1x1_nf80_abba_d2_ntap_rows8 | 3,000 um2 | 10,981 um2 | 5.8 s |

The areas are from the sign-off run of `signoff/ia.toml` on commit 322d691, and the drawing times are wall-clock times of one `kelpair prim` call on this machine.

### Passive templates

```
kelpair prim res --res rppd --w 1.4u --l 20.2u -o build/res
kelpair prim mim --w 32.6u --l 32.6u -o build/cap
```

The technology module holds native templates for the kit's rppd resistor and cap_cmim capacitor, drawn from rectangles on the kit's layers. `prim.resistor(g, res="rppd", w=1.4e-6, l=20.2e-6)` draws one rppd unit in its own ptap ring as `res_rppd_w1p4u_l20p2u`, and `prim.capacitor(g, cap="cap_cmim", w=32.6e-6, l=32.6e-6)` draws one MIM capacitor as `cap_cmim_w32p6u_l32p6u`. Both are listed cells. Their netlists hold one kit device each, `XR0 PLUS MINUS SUB rppd w=1.4u l=20.2u` and `XC0 PLUS MINUS cap_cmim w=32.6u l=32.6u`, with the MIM's top plate first as signoff's LVS expects. The lead capacitor of A1 and A2 is the 1.71 pF cell `cap_cmim_w33p7u_l33p7u` from the same template.

The rppd body is PolyRes under SalBlock, w wide and l long, and the kit's model takes l as the SalBlock length. Each end carries a GatPoly head of 430 nm with one row of Cont, held exactly 200 nm from the SalBlock edge (Rppd.c), under a Metal1 pad. pSD and EXTBlock enclose the whole poly by 200 nm (Rppd.b, Rppd.d, 180 nm), and SalBlock runs 200 nm past its sides (Sal.c). The rules are taken from the SG13G2 layout rules, sections 5.12 (EXTBlock), 5.13 (SalBlock) and 6.3 (Rppd). The library's unit is 1.4 um by 20.2 um, 3.77 kohm at the typical corner, with 28 um2 of body for the ratio matching of the gain network.

The MIM plate of w by l sits 0.6 um inside a Metal5 bottom plate (MIM.c). Vmim cuts of 0.42 um at 0.42 um spacing are centred over it, at least 0.36 um inside the MIM edge (MIM.d). Inside a MIM, Vmim stands in for TopVia1 (SG13G2 layout rules, section 6.11), so the cuts keep the TopVia1 rules of section 5.21. The TopMetal1 plate encloses them by 0.42 um (TV1.d), and a narrow MIM gets a plate of 1.64 um (TM1.a).

| Port | Resistor | Capacitor |
|---|---|---|
| PLUS | top head (Metal1 pad) | TopMetal1 plate |
| MINUS | bottom head (Metal1 pad) | Metal5 rim beside the MIM |
| SUB | the ptap ring (Metal1) | |

The routing grids `g.m3m4()`, `g.m4m5()` and `g.m5tm1()` carry 240 nm tracks at 240 + 480 n on Metal3, Metal4 and Metal5. On m5tm1, Metal5 tracks are 620 nm wide at 240 + 960 n and TopMetal1 tracks 1.64 um wide at 1640 + 3280 m. The MINUS rim is reached through Via4 from Metal4, and the PLUS plate by a TopMetal1 track. The plate of the listed capacitor lies 730 nm inside the cell edge, so two capacitors placed side by side need 180 nm between their cells to keep 1.64 um of TopMetal1 space (TM1.b), and their Metal5 plates must not touch. The kit's deck checks neither MIM.b nor MIM.e, so that spacing is the placer's to keep.

| Request | Refusal names |
|---|---|
| `--res nokit_res`, `--cap nokit_cap` | the kit's resistors or capacitors |
| rppd w or l under 0.5u | Rppd.a, Rppd.e |
| rppd w over 20u or l over 200u | the bound of a unit (a longer body is drawn as units in series) |
| MIM w or l under 1.14u | MIM.a |
| MIM area under 1.3 um2 or over 5625 um2 | MIM.f, MIM.g |
| MIM side over 1000u | cmim_maxLW of the kit's PCells |

We check both templates against the kit's model cards (`tests/test_passive_figures.py`). Each cell is extracted with `signoff extract` and simulated with ngspice, and every model figure is read from the kit's model files.

| Cell | Extracted | Hand value | Difference |
|---|---|---|---|
| rppd 1.4u x 20.2u, 1 V at res_typ | 3769.56 ohm | 260 ohm/sq x 20.2/1.4 + 2 x 25 ohm = 3801.43 ohm | -0.84 % |
| rppd at half length | 1909.80 ohm | 3801.43 ohm | -49.8 %, must fail |
| cap_cmim 32.6u x 32.6u, 1 MHz at cap_typ | 1.6018 pF | 1.5 fF/um2 x 1062.76 um2 + 40 aF/um x 130.4 um = 1.5994 pF | +0.15 % |
| cap_cmim at half length | 0.8029 pF | 1.5994 pF | -49.8 %, must fail |

The head resistance is rzspec/w with rzspec = 35e-6 ohm m. The rppd hand value lies 0.84 % above the simulation because the model widens w by 12 nm in all. The extracted MIM adds 2.4 fF of wiring between the plates. Each comparison must hold within 2 %, and the half-length cells must fail it.

### Resistor arrays

```
kelpair prim ladder --res rppd --bits 8 --dummies 1 -o build/ladder
kelpair prim string --res rppd --units 118 --taps 4,8,16,32 --dummies 1 -o build/gain
kelpair prim ratio --res rppd --a 32 --b 256 --dummies 1 -o build/gain
```

```python
prim.ladder(g, res="rppd", bits=8, dummies=1)
prim.resistor_string(g, units=118, taps=(4, 8, 16, 32), dummies=1)
prim.resistor_ratio(g, a=32, b=256, dummies=1)
```

Every resistor is one rppd unit of the same w and l (`--w` and `--l`, 1.4u and 20.2u by default), and every row carries `--dummies` dummy units at both ends, with both heads on the ring. The units of a row stand 2 um apart (600 nm between bodies) and share one pSD, one EXTBlock and one SalBlock band. Each head is taken by a Metal1 stripe to its net's Metal2 wire in the channel above or below the row, and a net wired in several channels is joined by one Metal3 link in the gap between two units, so that no body has metal above it and every unit of a matched set is covered alike. A ptap ring ties the substrate, which is the rppd's body terminal, and its bottom side is the pin SUB.

| Cell | Units | Ports | Area |
|---|---|---|---|
| lad_rppd_w1p4u_l20p2u_b8_d1 | 25, 7 dummies inside, 2 at the ends | B0 to B7 (B7 the most significant), OUT, TERM, SUB | 2,052 um2 |
| str_rppd_w1p4u_l20p2u_u118_t4x8x16x32_d1 | 118, 2 dummies | E1, E2, T4A, T4B, T8A, T8B, T16A, T16B, T32A, T32B, SUB | 5,931 um2 |
| rr_rppd_w1p4u_l20p2u_a32_b256_rows4_d1 | 32 + 256 in 4 rows, 8 dummies | A1, A2, B1, B2, SUB | 14,162 um2 |

The areas are from the sign-off run of `signoff/ia.toml` on commit c342d82. The ladder's 25 units hold 707 um2 of body, and its 34 drawn units 962 um2, so the wiring, the ring and the dummies take a little over half its area.

The ladder is R-2R, and every 2R is two units in series. Bit i drives the leg from Bi to node Ni, the series unit from Ni to Ni+1 is R, the termination is a 2R leg from TERM to N0, and the most significant node is OUT. With TERM at 0 V and the bits at VREF or 0 V, V(OUT) = VREF code / 2^bits, and the output resistance is one unit. Each leg's two units stand mirror-wise about the centre of the row, the most significant leg nearest it, so that every leg's centroid is the row's centre. The series units stand between the legs on the right and a dummy fills the mirror place of each on the left. The node of even legs is on their top heads and that of odd legs on their bottom heads, so that every series unit reaches both of its nodes one pitch away.

Note that the wiring enters the bit weights directly. A 2R leg 1 % high moves the DNL at the most significant step by -1.27 LSB (Ladder bench), so about 6 ohm of wiring that one leg has and the others lack costs 0.1 LSB. The ladder is therefore extracted with "rc". A first drawing, with the series units at the ends and the centre of the row, read +0.644 LSB on its rc extraction, because its node wires crossed the row, against +0.039 LSB as drawn now (a DC sweep of the extracted netlist of commit c6b0cf0 outside the bench, and the sign-off run on commit 4f6a8e9).

The string runs from E1 to E2 in one row, each unit joined to the next in the channel that the two share. A tap span s brings out the nodes s/2 units either side of the centre as TsA (towards E1) and TsB, so the four codes of the first stage take R1 between the taps as 4, 8, 16 and 32 units, and 1 + 2 R2/R1 is 29.5, 14.75, 7.375 and 3.6875. The centre of the string is the centre of the row, so R1 and the two halves of R2 share one centroid.

The ratio array holds two strings, A of a units from A1 to A2 and B of b units from B1 to B2, in rows of a/rows A units and b/rows B units. The A units are spread evenly and mirror-symmetric about the centre of every row (BBBBABBBBBBBBABBBB... for 8 in 72), every row is the same, and each string runs left to right in even rows and back in odd ones. The centroids of A and B then coincide in both axes. Without `--rows` the row count that keeps the array nearest to square is taken (4 for 32 and 256).

| Request | Refusal ends with |
|---|---|
| --bits 0, --bits 11 | must be at least 1, use bits=10 |
| --bits eight | is not a whole number |
| --res nokit_res | (known: rppd) |
| --dummies=-1, --dummies 0, --dummies 17 | must be at least 1, use dummies=16 |
| string --units 117 | use units=116 or units=118 |
| string --taps 3, --taps 4,4 or a span of the whole string | odd, holds a span twice, needs more than its units |
| ratio --rows 3 for 32 and 256 | use rows=1 or rows=2 or rows=4 or rows=8 |
| ratio a=6, b=10 in 2 rows | cannot stand symmetric about the centre of a row of 8; use rows=1 |

Note that SPICE and netgen fold case, so a net named a1 inside a cell whose port is A1 would short them in LVS. The drawer refuses nets that differ in case only.

### Refusals and failures

Every request is checked before anything is drawn. A request outside the kit's limits is refused with one line on stderr that starts with `kelpair: refused:` and names the limit. The finger width w/nf must lie between 0.15 um and 10 um on the 5 nm grid (10 um is nmos_maxW and pmos_maxW of the kit's PCells), and the length between 0.13 um and 10 um. When a finger is too wide, the refusal names the smallest nf that the command accepts (for the pair a multiple of 4), or says that there is none. The search for it stops at the nf bound below.

A request is also held to what a matched cell can use, and the refusal names the bound and the value to use.

| Bound | Value | Reason |
|---|---|---|
| dummy gates at each row end | 16 | every drawn order gives A and B the same edges with one dummy, and a shared row without the complementary order would need about 16 an end for 0.5 % |
| rows of an array | 8 | the load mirror array, the largest that the amplifier needs |
| active fingers of a cell | 256 (pair nf 128, mirror (1+N) nf, transistor nf 256) | a 1:63 mirror at its fewest fingers draws 4 fingers for A and 252 for B |

Sizes, counts and ratios are read in the ASCII digits 0 to 9 only. A width that does not split into nf fingers on the grid is refused with the nearest widths that do.

| Request | Refusal ends with |
|---|---|
| --dummies 17 | use dummies=16 |
| pair --nf 132 | use nf=128 |
| --w ８u | holds U+FF18, which is not ASCII |
| pair --w 8.42u --nf 8 | use w=8.4u or w=8.44u |

The bounds do not bound the drawing time, which follows the area. The largest accepted cells, with fingers of 10 um by 10 um, took 30 to 45 s and up to 814 MB (a 1:63 mirror at its fewest fingers) in one `kelpair prim` call on this machine.

```
$ kelpair prim mos --dev sg13_lv_nmos --w 20u --l 0.13u
kelpair: refused: finger width w/nf=20u is over the kit's maximum of 10u; use nf=2
```

The three files are written into a hidden folder inside the output folder and renamed together at the end. A folder or file that cannot be written is reported in one line, and the command leaves no file behind, removes any folder that it made, and keeps older copies of the cell as they were. An older copy that cannot be moved back is left in the hidden folder, and the message names that folder. A malformed command line is reported in one line too, without the usage text (`--help` prints it). Note that argparse reads a value that starts with a minus sign as an option, so such a value is given as `--w=-8u`.

| Exit status | Meaning |
|---|---|
| 0 | the three files are written and their paths are printed on stdout |
| 1 | a folder or file cannot be written, or an unexpected fault |
| 2 | a malformed command line or a refused request |

The Python calls raise `prim.Refused` (a ValueError) for a refused request and `prim.WriteError` (an OSError) for a failure to write.

## Layout checks

A removed dummy or an opened ring leaves every netlist simulation unchanged, and LVS drops shorted dummies, so `kelpair check` holds the matching intent on the GDS itself. It reads a placement record and the GDS that the record names, and prints one line for each finding.

```
kelpair check build/prim/dp_nlv_w40u_l4u_nf8_abba_d2_ptap.json
```

A cell without findings prints nothing. The exit status is 0 when no cell has a finding, 1 when one has, and 2 when a cell cannot be judged at all: a missing or unreadable record or GDS, a GDS without the record's cell, a missing or garbled ring record, or a record of a kind the checker does not know (it knows `diff_pair`, `mirror`, `transistor`, `resistor`, `ladder`, `resistor_string` and `resistor_ratio`). `make test` runs it on every cell listed in `signoff/ia.toml` but the MIM capacitor, which has no units to match, before the unit tests.

The role of each gate is read from the wiring in the GDS, not from the record. Starting from the pin labels on Metal1 and Metal2 (and Metal3 in an array), each net is followed through Metal3, Via2, Metal2, Via1, Metal1 and Cont into the poly and into the diffusion beside the channels. In a pair, an A gate has its poly on GA and a side on DA, a B gate has GB and DB, and a dummy has neither. In a mirror, A and B gates have their poly on DA and a side on DA or DB.

| Rule | Finding when |
|---|---|
| request | the request and the record's drawing differ in device, w, l, nf, ratio or ring, or the request holds an unknown order or a dummy count under 1 |
| positions | a channel is drawn that the record does not hold, or a recorded gate has no channel of exactly its box |
| roles | a gate is wired as another role than the record gives it, or as neither A, B nor a dummy |
| order | the units of a row, left to right, differ from the order that the request draws for that row (see the order tables and Arrays) |
| centroids | the gate-area-weighted centroids of A and B, over all rows, lie more than a quarter of the gate pitch apart in x or in y |
| dummies | an end of any row holds another number of dummy gates than requested, an active gate ends its diffusion, or two gates on one diffusion are not one gate pitch apart |
| edges | the edge-stress rule below |
| ring | the ring's diffusion (ptap: Activ with pSD outside NWell, ntap: Activ in NWell without pSD) or, on its own, its Metal1 is not one polygon with one hole for each pair of rows (one hole in a single row) that together hold every channel |
| tie rows | an array's recorded inner tie row is not covered by tie diffusion and Metal1 in the GDS, the GDS holds a tie row that the record does not, or the record holds other than rows/2 - 1 of them |
| contacts | a ring side (bottom, top, left or right), a tie bar of a pair or mirror with ring none, or an inner tie row of an array holds another number or added-up length of contacts, inside both its tie diffusion and its Metal1, than the generator draws for the side's recorded length |
| routes | in an array, a recorded wire of DA, DB, GA or GB is not on that net's metal, the net has Metal3 or outer Metal2 that the record does not hold, the recorded length is not the sum of its wires, the lengths of DA and DB (or GA and GB) differ by more than 480 nm (one track pitch), their layers differ, or the Via2 count in the GDS differs from the record or between the two |
| latch-up | any part of a source or drain diffusion lies more than 20 um from a tie of the body's kind (ptap for n+, ntap for p+ in NWell) |
| wells | the mean over A's channels of 1/d to the nearest NWell edge, in x or in y, differs from B's by more than 1 % of the mean of the two, counting only edges within 5 um (the well-proximity rule below) |

The checker's own cases are in `tests/cases/check`. `make_cases.py` there draws pairs, mirrors and small arrays with the generator and edits each copy as its case needs (a dummy gate taken out, a ring side cut, every other contact of a ring side taken out, an island moved by a few nanometres past or inside the quarter-pitch limit, an inner tie row removed or added, a trunk cut 480 nm or 485 nm short), and writes it as text with its record.

A transistor has no ring to test, and a pair or mirror with ring none has only its two tie bars, whose Metal1 sides carry no contacts. A single row has no routes to test, because its pins are on the row's own tracks and straps.

The contacts rule takes each side from the record's ring outline and inner box. The bottom and top run across the whole outline and the left and right lie between them, as the generator draws its segments. A contact counts only when it lies wholly inside the side, its tie diffusion and its Metal1, and the contacted length adds up the contacts' extents along the side. The count and the length must equal those of the generator's own tie segment of that length, which keeps 120 nm free of contacts at each end (`TIE_CONTACT_MARGIN`), so a side one contact short or one contact over fails. Contacts are read merged, so two that touch count as one, with their length still added up.

The latch-up rule holds the kit's LU.a and LU.b as the layout rules state them, for every part of the diffusion. The kit's KLayout deck as installed, which signoff runs, implements LU.b as `nact_fet.not_interacting` with the ptaps grown by 20 um, so it reports an n+ diffusion only when no part of it comes within 20 um of a ptap, while the SG13G2 layout rules (section 7.2.2) hold any portion of it. IHP-Open-PDK pull request 949 replaces the rule with a region subtraction upstream. The installed deck passed the four-row input pair with its inner tie row left out, although parts of two rows were 22.6 um from every tie. That weakness is listed in signoff/pending as `kelpair:tool:lu_b`, and the fault tie_row_removed plants the same drawing for the checker. The ties are grown with corners cut inside the circle, so the rule can report a part near a tie's corner a little early but never late.

### Resistor cells

`kelpair check` also reads the records of the resistor cells (kinds `resistor`, `ladder`, `resistor_string` and `resistor_ratio`). A body is PolyRes under SalBlock, one rectangle a unit, and its heads are the GatPoly beyond its two ends. The nets are extracted from the GDS through Metal3, Via2, Metal2, Via1, Metal1 and Cont into the heads, and are named by the pin labels on Metal1 and Metal2. A dummy has both heads on SUB, the ring. In a ratio array the roles come from the two series chains, A from A1 to A2 and B from B1 to B2, which are followed head to head across each body. In a ladder, a string or a single unit, each head must be on the net that the record gives it. A pin net is known by its label, and each internal net of the record must be one GDS net of its own, the one that most of its heads are on.

| Rule | Finding when |
|---|---|
| request | the request, read as the generator reads it, is refused or differs from the record's drawing in res, w, l, bits, units, taps, a, b, rows or dummies, or the record's unit pitch is not w + 600 nm |
| positions | a body is drawn that the record does not hold or that is not a rectangle, or a recorded body has no drawn body of exactly its box |
| roles | two pins are one net. In a ratio array, a chain does not run from its first pin to its last, or a unit is wired as another role than the record gives it, or as neither A, B nor a dummy. In a ladder, a string or a unit, a head is not on the net that the record gives it, or two internal nets of the record are one net |
| order | the units of a row between its end dummies, left to right, differ from what the request draws (the ladder's legs with the dummies between them, the string's units, the ratio array's rows) |
| dummies | an end of any row holds another number of dummy units than requested, a dummy's body is not w by l, or the dummies and the active unit beside them are not one unit pitch apart |
| centroids | in a ratio array, the body-area-weighted centroids of A and B lie more than a quarter of the unit pitch apart in x or in y |
| ring | the ptap ring's diffusion or, on its own, its Metal1 is not one polygon with one hole that holds every body, or a side holds another number or added-up length of contacts than the generator draws |

The latch-up, edge-stress and well-proximity rules do not apply to the resistor cells, because their only Activ is the ring. The resistor cases are drawn from a 3-bit ladder, a string of 12 units, ratio arrays of 4:12 in two rows and 2:6 in one row, and the three listed arrays. The centroid cases move both A units of the one-row array by 495 or 505 nm in y, with their heads and SalBlock, against the limit of 500 nm (a quarter of the 2 um pitch). Note that the ladder's and the string's record nets are held against the wiring but not rebuilt from the request's topology, so a generator that drew the record and the wiring wrong in the same way would pass. The unit tests of the networks (`tests/test_resistors.py`) solve each netlist for its codes and resistances instead. On this machine `kelpair check` takes 1.1 to 1.3 s wall clock on each listed resistor cell, almost all of it Python start-up.

### Edge-stress rule

`kelpair.check.check_edges("CELL.json")` checks that devices A and B see the same diffusion edges, and `kelpair check` applies it to every pair and mirror.

Every channel (GatPoly over Activ) must match a recorded gate box exactly. SA and SB are measured along x from the gate's two edges to the ends of its diffusion, within the channel's own y band. The diffusion is taken to run on for as long as Activ covers the whole band, so a contact pad wider than a narrow finger counts as part of its strip, and a step that leaves part of the band bare ends it. The figure of a device is the mean over its fingers of 1/(SA+L/2) + 1/(SB+L/2), and A and B must agree within 1 % of the mean of the two.

| Field of the report | Contents |
|---|---|
| `passed` | true when there is no finding |
| `findings` | one line for each channel drawn but not recorded, recorded gate not drawn, channel that cannot be measured, and a broken rule |
| `means`, `difference` | the figures of A and B (exact, in 1/nm) and their difference relative to their mean |
| `fingers` | role, unit, channel box, SA and SB of every measured channel, dummies included |

A missing or unreadable record or GDS, a record without A or B fingers or a GDS without any channel raises `EdgeCheckError`, because the rule cannot be decided.

### Well-proximity rule

The kit's models set every well-proximity coefficient to zero, so a well edge that only one device sees is invisible to every simulation. `kelpair check` therefore holds that A and B of every pair and mirror see the same NWell edges. It works on the channels that the edge rule has matched to the record, and dummies are not counted.

For each channel, the distance to the nearest NWell edge is measured along x within the channel's own y band, and along y within its own x band, and the nearer of the two sides counts. A PMOS channel sees the edge of the well that holds it, which is the first place where NWell no longer covers the whole band (an outer edge or the edge of a hole). An NMOS channel sees the first place where any NWell enters its band. An edge farther than 5 um is not seen, and its term is 0. The kit's PSP cards give 1 um as the reference distance of the well edge (scref), and we take an edge five reference distances away as out of sight. Note that without that reach no single row of islands could pass, because ABBA islands put A at both ends, nearer the side edges of the well than B (in the listed PMOS island pairs the x terms of A and B would differ by 55 to 68 %, measured outside CI on commit fe29fd3).

The figure of a device is the mean of 1/d over its channels, for x and for y separately. When neither device sees an edge on an axis, the two are equal. Otherwise they must agree within 1 % of their mean. A PMOS channel that NWell does not cover, an NMOS channel in NWell, or a channel that touches an NWell edge cannot be measured, and the cell is not judged (exit status 2).

The case well_hole cuts a hole of 1 um by 3.96 um in the NWell between the two B islands of dp_plv_w8u_l2u_nf4_abba_d2_none, 540 nm from both. The cell passes DRC and LVS, and the rule reports B at 0.1534/um against 0 for A in x. In y the rule is stricter than the centroid rule on small PMOS cells: the centroid cases that lift the A islands by 225 nm, inside the centroid limit, fail on it at 8.13 %.

## Pair bench

`benches/pair.py CELL` measures a pair cell on its netlist extracted with parasitics "rc". signoff runs it as a command bench at every corner, with one [[cell]], one [[bench]] and three rows for each pair in `signoff/ia.toml`. A new pair is listed in `[library]` and the Makefile and gets the same four entries, and a unit test checks that every listed `dp_` cell has them.

The bench holds both drains at one fixed voltage, ties the body to its rail and draws a 10 uA tail through S, so each device carries 5 uA. The offset is the gate difference at which the two drain currents are equal. It is found by a secant through two operating points 20 uV apart, and then by a second secant about the first result. On the schematic netlist it reads under 0.001 uV at every corner.

| Node | NMOS pair | PMOS pair |
|---|---|---|
| B | 0 | VDD |
| GA, GB (common mode) | VDD/2 | VDD/2 - 0.25 V |
| DA, DB | VDD - 0.25 V | 0.25 V |
| S | 10 uA to ground | 10 uA from VDD |

| Figure | Meaning |
|---|---|
| vos_uv | V(GA) - V(GB) at equal drain currents, in uV |
| cga_ff, cgb_ff | extracted capacitance of every piece of GA or GB (NET and NET__*) to all other nets |
| cg_mismatch_pct | 100 \|cga - cgb\| / mean |
| cdagb_ff, cdbga_ff | coupling between the pieces of DA and GB, and of DB and GA |
| cross_mismatch_pct | 100 \|cdagb - cdbga\| / mean |

We check the sign and size of vos_uv with a 2 ohm resistor in series with the source of A or B of the NMOS 40u/4u and PMOS 8u/2u schematics (`tests/cases/pair_degenerated.spice`), at tt. A resistor under A of the NMOS pair raises A's source by I R (10 uV), so GA must sit above GB. In tests/test_pair_figures.py on commit cd499d5 the bench reads +11.2896 uV there and -11.6987 uV under A of the PMOS pair, and the same figures with the opposite sign under B. The first-order value I R (gm + gmb + gds) / gm, with gm, gmb and gds of A from an operating point of the plain pair, is +11.2953 uV and -11.7046 uV.

The bench exits non-zero and prints no figure when the netlist or header is missing, a netlist line is not understood, a port net has no piece, or ngspice fails or prints no current.

## Mirror bench

`benches/mirror.py CELL` measures a mirror cell on its netlist extracted with parasitics "rc". signoff runs it as a command bench at every corner, with one [[cell]], one [[bench]] and one row for each mirror in `signoff/ia.toml`, and a unit test checks that every listed `cm_` cell has them. The mirror and pair benches read netlists, run ngspice and print their figures through the same module, `benches/spicebench.py`.

The bench ties S and B to the rail and drives 5 uA into the diode at DA. DB is held at the voltage of DA by a voltage-controlled voltage source, so both devices see the same Vds, and the current through that source is the output current.

| Node | NMOS mirror | PMOS mirror |
|---|---|---|
| S, B | 0 | VDD |
| DA | 5 uA from VDD | 5 uA to ground |
| DB | V(DA), through the holding source | V(DA), through the holding source |

N is read from the cell's placement record (`build/prim/CELL.json`, `"device": {"ratio": [1, N]}`), and `--record` names another record. The widths of the devices in the netlist under test must give the same N within one part in a million. A device with its gate on DA counts as A when its channel runs from DA to S and as B when it runs from DB to S. Every other device must be a shorted dummy.

| Figure | Meaning |
|---|---|
| ratio_err_pct | 100 (Iout / (N Iin) - 1), with Iin = 5 uA |
| i_out_ua | Iout, in uA |
| v_diode_mv | \|V(DA) - V(S)\|, in mV |

The row holds ratio_err_pct between -0.1 % and 0.1 % at every corner, which keeps the systematic error well under the random mismatch of these devices (about 1 to 2 % one sigma). The run of `signoff run signoff/ia.toml` on commit 51cd024 gave:

| Corner | NMOS 1:4 ratio_err_pct | i_out_ua | v_diode_mv | PMOS 1:1 ratio_err_pct | i_out_ua | v_diode_mv |
|---|---|---|---|---|---|---|
| tt | -0.00347 | 19.99931 | 339.402 | -0.00342 | 4.99983 | 436.115 |
| ss | -0.00352 | 19.99930 | 406.600 | -0.00178 | 4.99991 | 506.805 |
| ss_hot | -0.00278 | 19.99944 | 341.928 | -0.00174 | 4.99991 | 429.768 |
| ff | -0.00429 | 19.99914 | 257.428 | -0.00831 | 4.99958 | 330.265 |

Note that the schematic does not read zero either. The kit's models carry gate tunnelling and junction currents, which the input current feeds and the output device adds to or takes from its drain. The channel currents of A and B agree within one part in a million on the schematic, yet the figure reads from -0.00011 % (NMOS at ss) to -0.00861 % (PMOS at ff). The unit test that asks for under 0.0001 % on the schematic is therefore kept as an expected failure with these figures, one row a corner (`kelpair:miss:mirror_schematic_*`) in signoff/pending.

We check the sense and scale of the figure with a resistor in series with the source of one device of the PMOS 1:1 schematic (`tests/cases/mirror_degenerated.spice`), at tt:

- With 136 ohm under B the bench reads -1.1748 %. The first-order value -100 gs R / (1 + gs R) is -1.1761 %, where gs = gm + gmb + gds of B (87.50 uS) comes from an operating point of the plain mirror. A rise of the source moves Vsb and Vds as well as Vgs, so gm alone (73.37 uS) gives -0.9880 %, which is 19 % short and is kept as an expected failure (`kelpair:miss:mirror_hand_gm_alone`).
- 10.5 and 11.5 ohm under B give -0.0950 % and -0.1037 %, and 11.5 and 12 ohm under A give 0.0974 % and 0.1018 %, on either side of the row's limits.

The bench exits non-zero and prints no figure when the netlist, header or record is missing or unreadable, a netlist line is not understood, a port net has no piece, a device is neither A, B nor a shorted dummy, the record and the widths disagree, ngspice fails or prints no current, or the rail current differs from Iin + Iout by more than 1 %.

### Arrays on the benches

The input pair and load mirror arrays are measured by the same benches on their netlists extracted with "rc" (33,516 and 69,042 wiring resistors). The run of `signoff run signoff/ia.toml` on commit 322d691 gave:

| Corner | Input pair vos_uv | cg_mismatch_pct | cross_mismatch_pct | Load mirror ratio_err_pct |
|---|---|---|---|---|
| tt | -0.0009 | 0.000 | 0.000 | -0.00654 |
| ss | -0.0007 | 0.000 | 0.000 | -0.00285 |
| ss_hot | -0.0014 | 0.000 | 0.000 | -0.00258 |
| ff | -0.0013 | 0.000 | 0.000 | -0.01711 |

At tt the pair's gates read 401.1035 fF each and its cross couplings 15.5985 fF each. The two gate nets and the two drain nets are drawn alike about the array, with their trunks in swapped slots, so the extraction gives them the same capacitance to the last printed digit.

The benches run ngspice with reltol 1e-5, abstol 1e-12 and vntol 1e-8. With the earlier abstol of 1e-14, ngspice found no operating point of the input pair's schematic at ss_hot with the gates 10 uV apart, although the points beside it and the extracted netlist solved. In a run outside CI on commit 74f9cc1, against reltol 1e-8 on every listed cell at every corner, the present tolerances move vos_uv by at most 6e-6 uV and ratio_err_pct by at most 1e-6 % on the extracted netlists. The eight-row mirror's schematic converges slowly, and its ratio_err_pct moves by up to 2e-5 % between tolerance settings, as it did with the earlier ones.

## Ladder bench

The ladder bench (`benches/ladder.sp`) holds TERM and SUB of the 8-bit ladder at 0 V and drives each bit at vdd or 0 V. It solves one DC point at each of the 256 codes, with the bits decoded by behavioural sources from one swept source. The deck writes the output at every code to `ladder_codes.txt` in its run folder, and `benches/ladder_dnl.py`, its post script, turns that file into two figures in LSB of the end-point line, LSB = (V(255) - V(0)) / 255. signoff runs it on the ladder's netlist extracted with "rc" for the stretch row ladder_dnl at tt.

| Figure | Definition |
|---|---|
| dnl_lsb | the step DNL (step / LSB - 1) of largest magnitude, with its sign |
| inl_lsb | (V(code) - V(0) - code LSB) / LSB of largest magnitude, with its sign |

A code file with a missing, repeated, out-of-order, garbled or non-finite entry, or an output that does not rise from code 0 to code 255, gives no figure and a non-zero exit. A step that falls while the ladder still rises end to end is measured, as a DNL below -1. The deck runs at reltol 1e-6, because at ngspice's default Newton stops with outputs up to 2 uV off, which moved the schematic's DNL by 0.00045 LSB.

We compare the bench with a nodal solve of an ideal ladder (`benches/ladder_nodal.py`). The unit tests make one 2R leg high by giving both of its units m = 1/1.01. On the schematic at tt (commit 0040a1f):

| Netlist | dnl_lsb, bench | dnl_lsb, nodal solve |
|---|---|---|
| as drawn | -0.000014 | 0 |
| B7 leg 1 % high | -1.268676 | -1.268662 |
| B0 leg 1 % high | 0.008293 | 0.008291 |
| B7 leg 2 % high | -2.524826 | -2.524812 |

The bench and the solve must agree within 0.01 LSB, and the B0 and 2 % rows show that a swapped bit order or a factor of 2 would not. With the MSB leg off alone, INL(127) = -INL(128), so the sign of inl_lsb is then decided by the last digits, and the comparison holds INL by magnitude only.

On the extracted ladder the sign-off run on commit 4f6a8e9 read dnl_lsb = +0.039 and inl_lsb = -0.022 at tt, against the stretch bound of 0.5 LSB. Over 40 mismatch samples at tt, outside CI, the DNL spread with a sigma of 0.474 LSB and 12 samples lay beyond 0.5 LSB (the note "Ladder DNL under mismatch", which names the command).
## Sizing tables

`kelpair.sizing` holds gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at mos_tt, mos_ss and mos_ff and at -40, 27 and 125 C, one file for each device, corner and temperature in `kelpair/sizing/data` (7.2 MB in all). `make tables` regenerates them with two ngspice runs at a time (`python -m kelpair.sizing.tables --workers 2`, about a minute), and the same inputs give the same bytes. Each table comes from DC sweeps of one 10 um finger and holds, per um of width, the drain current, gm/ID, gds, the whole gate capacitance, the thermal drain-current noise, the flicker noise at 10 kHz, Vth and Vdsat.

| Axis | Grid |
|---|---|
| L | 0.13, 0.25, 0.5, 1, 2, 4, 8, 16 um |
| Vsb | 0, 0.25, 0.5 V |
| Vds | 0.05 to 0.3 V in 50 mV steps, then 0.4, 0.5, 0.6, 0.8, 1.0, 1.2 V |
| Vgs | 0 to 0.85 V in 50 mV steps, then 1.0, 1.2 V |

```python
from kelpair.sizing.lookup import load
load("sg13_lv_nmos", "mos_ss", 125).by_gm_id(4, 20, 0.3, 0.3)   # l in um, voltages in V
```

Voltages are magnitudes, so for a PMOS they are Vsg, Vsd and Vbs. A point outside the grid, or a table that is missing or damaged, raises `SizingError`. The figures hold for fingers of about 10 um. Narrower NMOS fingers carry up to 41 % more current per um at the same Vgs, so the sizing draws every mirror from whole fingers of its reference. The unit tests compare one grid point of each device at tt 27 C and ss 125 C with a direct operating point of a 40 um, 4-finger device (within 2 %), and the noise with .noise through a sense source (within 5 %). On an earlier grid with lengths a factor of sqrt(2) apart below 1 um, gm/ID between grid points was within 0.8 % (NMOS) and 1.4 % (PMOS) in weak and moderate inversion for L of 0.25 um and over. The present grid has lengths a factor of 2 apart and was not measured again between lengths.

## First-stage op-amp

```
make opamp      # python -m kelpair.blocks.opamp -o build/opamp
```

`kelpair.sizing.opamp.size_a1a2` sizes A1/A2 from the targets in `design/ia_targets.toml` and the gm/ID tables, and `kelpair.blocks.opamp` writes the subcircuit `opamp_a1a2` (ports VDD, VSS, INP, INN, OUT, IB) with its sizing record, `build/opamp/opamp_a1a2.json`, which holds every device's W, L, fingers and current and each branch current. `make` builds both. IB takes 2 uA from the bench until the amplifier has its own bias generator. The topology, the sizes and the figures at every crossing are in the note "First-stage op-amp A1/A2".

| Bench | Deck | Figures |
|---|---|---|
| opamp | `benches/opamp.sp` | gain_db (loaded, 1 Hz), pair_vds_v, idd_ua, vn_10k_nv, dm_peaking_db and cm_peaking_db (worst of the four codes), with each code's figure printed beside them |
| opamp_step | `benches/opamp_step.sp` | tau_us and tsettle_us after a 5.4 mV step at the inputs of the code-11 network |
| opamp_offset | `benches/opamp_offset.sp` | vos_raw_uv, the first stage's raw offset at code 11, run by hand over mismatch |

The three decks are written by `benches/make_opamp_benches.py` from the sizing, and a unit test holds the committed decks equal to what it writes. The op-amp has no layout yet, so its rows in `signoff/ia.toml` stand in signoff/pending and signoff holds the schematic to them at tt, ss and ff, each at -40 and 125 C and at 1.08 and 1.32 V.
