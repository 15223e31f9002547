abide-hold hold: held error with the input stepped down after sampling
.include conversion.inc
.param vin=0.34

* track falls at 125 us, hold rises at 135 us
Vs vs 0 PWL(0 {vin} 140u {vin} 141u {0.8*vin})

.tran 0.1u 340u 0 0.5u
.control
set wr_singlescale
set wr_vecnames
run
let hn = v(xdut.hn)
* the extracted OTA's flat name for xin.sp, which signoff does not map inside abide_hold
let sp = v(xdut.xota.xin_sp)
wrdata hold.dat sp v(vout) hn v(vs) v(en) v(track) v(hold) v(ready)
.endc
.end
