* abide-hold built from its blocks, a sense source in each block's supply
* The OTA's blocks stay their schematics here, also where the OTA is simulated from its layout;
* the sampler is a listed leaf, so it is the same netlist as in the IP.
.include ../cells/bias.spice
.include ../cells/input_stage.spice
.include ../cells/second_stage.spice
.include ../cells/output_stage.spice
.include ../cells/trim_dac.spice
.include ../cells/sampler.spice

.subckt branches vdd vss ibias vin en track hold trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vout
Vibias ibias ibias_s 0
Vbias vdd vdd_bias 0
Vinput vdd vdd_input 0
Vsecond vdd vdd_second 0
Voutput vdd vdd_output 0
Vsampler vdd vdd_sampler 0
Vtrim vdd vdd_trim 0

Xbias vdd_bias vss ibias_s en vbn vbp bias
Xin vdd_input vss hn vout vbn vbp en n1 nd input_stage
Xtrim vdd_trim vss vbp en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] nd n1 trim_dac
Xsecond vdd_second vss n1 vbp en n2 second_stage
Xout vdd_output vss n1 n2 vbp en vout output_stage
XCC1 n1 vout cap_cmim w=22u l=22u
XCC2 n1 n2 cap_cmim w=8.5u l=8.5u
Xsampler vdd_sampler vss vin hn vout track hold sampler
.ends branches
