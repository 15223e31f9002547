* run at tt, 0.5 V, 27 C
.param vdd=0.5
.include cells.spice
.subckt abide_hold vdd vss ibias vin en track hold vout
Xota vdd vss ibias en hn vout vout ota
Xsampler vdd vss vin hn vout track hold sampler
Cwell vout vss 44.4f
.ends abide_hold
.subckt sequencer clk rst_n start en track hold ready
alogic [clk_d rst_n_d start_d] [en_d track_d hold_d ready_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"  sim_args=["./cosim987"] delay=1n
.ends sequencer
.param vlow=0.30 vhigh=0.38
Vdd vdd 0 {vdd}
Vstart start 0 PWL(0 0 10u 0 10.005u {vdd_dig} 250u {vdd_dig} 250.005u 0)
Xseq clk rst_n start en track hold ready sequencer
Xlow vdd 0 ibiaslow vinlow en track hold voutlow abide_hold
Xhigh vdd 0 ibiashigh vinhigh en track hold vouthigh abide_hold
.tran 0.5u 1350u 0 2u
.param vdd=0.5
.end
