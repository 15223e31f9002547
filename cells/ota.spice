* abide-hold OTA: three-stage reversed nested Miller
.include bias.spice
.include input_stage.spice
.include second_stage.spice
.include output_stage.spice
.include trim_dac.spice

.subckt ota vdd vss ibias en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] inp inn out
Xbias vdd vss ibias en vbn vbp bias
Xin vdd vss inp inn vbn vbp en n1 nd input_stage
Xtrim vdd vss vbp en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] nd n1 trim_dac
Xsecond vdd vss n1 vbp en n2 second_stage
Xout vdd vss n1 n2 vbp en out output_stage

* compensation, top plates on n1
XCC1 n1 out cap_cmim w=22u l=22u                  $ 0.72 pF, from loop-gain runs over corners and vin
XCC2 n1 n2 cap_cmim w=8.5u l=8.5u                 $ 0.11 pF, smaller damps the non-dominant pair
.ends ota
