abide-hold sampler: on-resistance of the T-switch and the pedestal, sampler alone
.param vin=0.34

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
* track falls at 10 us, hold rises 10 us later, with the sequencer's 5 ns edges
Vtrack track 0 PWL(0 {vdd_dig} 10u {vdd_dig} 10.005u 0)
Vhold hold 0 PWL(0 0 20u 0 20.005u {vdd_dig})
Xdut vdd 0 vin hn vout track hold sampler

* the OTA's place: vout follows hn
Evout vout 0 hn 0 1
* current drawn out of hn, swept in the DC run only
Iforce hn 0 dc 0

.control
* S1 and S2 in series: the voltage that -1 and +1 nA leave across them
dc Iforce -1n 1n 1n
if length(v(hn)) = 3
  let r_on_mohm = (v(hn)[0] - v(hn)[2]) / 2e-9 / 1e6
  echo "r_on_mohm = $&r_on_mohm"
else
  echo "r_on: the sweep stopped early"
end

* hn before track falls and once hold has settled
tran 0.05u 40u 0 0.2u
let hn_tracked = -1
let hn_held = -1
meas tran hn_tracked find v(hn) at=9.9u
meas tran hn_held find v(hn) at=39u
if hn_tracked > 0 and hn_held > 0
  let pedestal_mv = (hn_held - hn_tracked) * 1e3
  echo "pedestal_mv = $&pedestal_mv"
else
  echo "pedestal: a measure failed"
end
.endc
.end
