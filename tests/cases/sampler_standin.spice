* Stand-in sampler for the bench's own test: an ideal 1 MOhm switch from vin to hn, closed while
* track is above 0.6 V, 2 pF on hn and 2 fF from track to hn, so track falling steps hn by
* -1.2 V x 2 fF / 2.002 pF = -1.199 mV.
.subckt sampler vdd vss vin hn vout track hold
Strack vin hn track vss switch
.model switch sw vt=0.6 vh=0 ron=1meg roff=1e15
Chold hn vss 2p
Ctrack track hn 2f
.ends sampler
