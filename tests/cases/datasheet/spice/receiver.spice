* Made-up receiver ports for the datasheet tests
.subckt receiver vdd vss in_p in_n ref out_p out_n
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ cmp_out cmp_en dac0 dac1 dac2 dac3 dac4 dac_half
.ends
