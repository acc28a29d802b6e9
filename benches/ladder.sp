8-bit R-2R ladder, output voltage at every code
.lib cornerRES.lib res_typ
.param vdd=1.2
* Newton stops at the default reltol of 1e-3 with outputs up to 2 uV from their solution, 0.00045 LSB of DNL
* on the schematic. At 1e-6 every code reads the same to the last of 13 digits as at 1e-12.
.options reltol=1e-6

* LADDER
X1 B0 B1 B2 B3 B4 B5 B6 B7 OUT TERM SUB lad_rppd_w1p4u_l20p2u_b8_d1
VTERM TERM 0 0
VSUB SUB 0 0

* BITS
* The bits are decoded from one swept source, so that every code is a DC point of its own. The code is
* rounded before it is split, to keep a sweep value a hair under a whole number from reading as the code below.
.func bit(whole, k) {floor(whole / pow(2, k)) - 2 * floor(whole / pow(2, k + 1))}
VCODE CODE 0 0
BB0 B0 0 V = {vdd} * bit(floor(v(code) + 0.5), 0)
BB1 B1 0 V = {vdd} * bit(floor(v(code) + 0.5), 1)
BB2 B2 0 V = {vdd} * bit(floor(v(code) + 0.5), 2)
BB3 B3 0 V = {vdd} * bit(floor(v(code) + 0.5), 3)
BB4 B4 0 V = {vdd} * bit(floor(v(code) + 0.5), 4)
BB5 B5 0 V = {vdd} * bit(floor(v(code) + 0.5), 5)
BB6 B6 0 V = {vdd} * bit(floor(v(code) + 0.5), 6)
BB7 B7 0 V = {vdd} * bit(floor(v(code) + 0.5), 7)

* SWEEP
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vcode 0 255 1
wrdata ladder_codes.txt v(out)
.endc
.end
