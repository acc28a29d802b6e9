Common-mode loop of A1 as a unity-gain follower through R2 into its input gate capacitance
* A1 as a single-pole op-amp: 80 dB, 20 MHz gain-bandwidth
.param gbw=20e6 a0=1e4 r2=215k cin=4p
vin inp 0 dc 0 ac 1
egain int 0 inp inn {a0}
rpole int out 1k
cpole out 0 {a0/(2*3.14159265*gbw*1k)}
rfb out inn {r2}
cg inn 0 {cin}

.control
foreach c 3p 4p 6p
  alterparam cin = $c
  reset
  ac dec 200 1k 100meg
  let mag = db(v(out))
  meas ac peak_db max mag
  meas ac lf_db find mag at=1k
  let peaking = peak_db - lf_db
  echo "cin = $c peaking_db = $&peaking"
end
.endc
.end
