* Core fixture: supply, receiver bias, gain code 14, photodiode, mixer and filter load

* Only the blocks around the core are read here, so the core comes from the configuration, as its
* schematic or its extracted layout. Where these blocks are cells of the configuration too, signoff
* drops their copies here, and ngspice warns that lpf_ota, lpf_ota_small and lpf_bias (read again
* through lpf.spice) are redefined. Both copies are the same file.
.include ../spice/bias.spice
.include ../spice/mixer.spice
.include ../spice/lpf.spice

* supply
* Op, ac and noise take the dc value. A transient takes the ramp, from 0 V over 10 us.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias block
xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias

* comparator tail diodes on ib_cmp
xdcmp1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdcmp2 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain code 14, tied to the rails
rg0 0 gain_trim0 1k
rg1 vdd gain_trim1 1k
rg2 vdd gain_trim2 1k
rg3 vdd gain_trim3 1k
rg4 0 gain_trim4 1k

* photodiode, DC and AC set by each bench
ipd in_n pd dc {photo_dc} ac {photo_ac}
cpd in_n pd 20p
rpd in_n pd 100meg
rser pd in_p 50

* mixer with ref held high, straight path on
xmixer vdd 0 vdd tia_p tia_n mix_p mix_n mixer

* filter at DAC code 16, as after reset
rdac_lo 0 dac_lo 1k
rdac4 vdd dac4 1k
xlpf vdd 0 mix_p mix_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm ib_lpf dac_lo dac_lo dac_lo dac_lo dac4 dac_lo lpf

* wire loads as in the receiver
cw_tia_p tia_p 0 40f
cw_tia_n tia_n 0 40f
cw_mix_p mix_p 0 30f
cw_mix_n mix_n 0 30f
cw_vcm vcm 0 60f
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f
