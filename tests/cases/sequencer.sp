* abide-hold sequencer, co-simulated logic
.param vdd_dig=1.2
* tests/test_sequencer.py fills in the include path
.include @sequencer_inc@

* Clock, edges at 5 us + n * 10 us
Vclk clk 0 PULSE(0 {vdd_dig} 5u 5n 5n {5u - 5n} 10u)

* Reset, asserted at 0.1 us and released at 1 us, then asserted again from 462 us to 482 us
* while ready. Held low from time zero, rst_n would give Icarus no falling edge.
Vrst rst_n 0 PWL(0 {vdd_dig} 0.1u {vdd_dig} 0.105u 0 1u 0 1.005u {vdd_dig}
+ 462u {vdd_dig} 462.005u 0 482u 0 482.005u {vdd_dig})

* Start: full conversion, early fall in track, conversion ended by reset
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig}
+ 182u {vdd_dig} 182.005u 0 222u 0 222.005u {vdd_dig}
+ 282u {vdd_dig} 282.005u 0 322u 0 322.005u {vdd_dig}
+ 472u {vdd_dig} 472.005u 0)

Xsequencer clk rst_n start en track hold ready sequencer

* Output load
Cen en 0 20f
Ctrack track 0 20f
Chold hold 0 20f
Cready ready 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 500u
wrdata sequencer.txt v(clk) v(rst_n) v(start) v(en) v(track) v(hold) v(ready)
.endc
.end
