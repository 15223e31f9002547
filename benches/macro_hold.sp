abide-hold macro_hold: held error on the whole extracted macro
.include conversion.inc
.param vin=0.34

* Signal wells
* Magic extracts no well capacitance, so each signal well's junction to the substrate is added
* here as cells/abide_hold.spice adds it above the leaves: values from layout/ota.py and
* layout/sampler.py at 0.34 V. The extracted macro is flat, so mid is xsampler_mid.
Cwell_inp xdut.hn 0 20.2f
Cwell_inn vout 0 44.4f
Cwell_mid xdut.xsampler_mid 0 31.9f

* track falls at 125 us, hold rises at 135 us
Vs vs 0 PWL(0 {vin} 140u {vin} 141u {0.8*vin})

.tran 0.1u 340u 0 0.5u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
let sp = v(xdut.xota_xin_sp)
let mid = v(xdut.xsampler_mid)
wrdata hold.dat sp v(vout) hn mid v(vs) v(en) v(track) v(hold) v(ready)
.endc
.end
