* Lock-in receiver top level
* The offset-trim logic sits outside: it reads cmp_out and drives cmp_en, dac0 to dac4 and dac_half.

.subckt receiver vdd vss in_p in_n ref out_p out_n
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ cmp_out cmp_en dac0 dac1 dac2 dac3 dac4 dac_half

xbias vdd vss vcm ib_tia ib_servo ib_lpf ib_cmp bias

* the loop break-outs of the core are joined here
xcore vdd vss in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

xmixer vdd vss ref tia_p tia_n mix_p mix_n mixer

* the filter's CMFB sense ports are joined to mid and out
xlpf vdd vss mix_p mix_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm ib_lpf dac0 dac1 dac2 dac3 dac4 dac_half lpf

* the comparator is clocked only in the last two ref periods of each trim bit (cmp_en high)
xcomparator vdd vss out_p out_n ref cmp_en ib_cmp cmp_out comparator

* estimated wire loads between blocks
cw_tia_p tia_p vss 40f
cw_tia_n tia_n vss 40f
cw_mix_p mix_p vss 30f
cw_mix_n mix_n vss 30f
cw_vcm vcm vss 60f
cw_out_p out_p vss 30f
cw_out_n out_n vss 30f
.ends receiver
