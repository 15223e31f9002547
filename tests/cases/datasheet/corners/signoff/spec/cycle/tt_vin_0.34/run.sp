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
.model sequencer_logic d_cosim simulation="ivlng"  sim_args=["./cosim1234"] delay=1n
.ends sequencer
Xdut vdd 0 ibias vin en track hold vout abide_hold
.tran 0.1u 1200u
.end
