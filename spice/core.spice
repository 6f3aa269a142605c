* TIA and DC servo core
.include tia.spice
.include servo.spice

.subckt core vdd vss in_p in_n tia_p tia_n fb_p fb_n sense_p sense_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
xtia vdd vss in_p in_n tia_p tia_n fb_p fb_n vcm ib_tia gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 tia
xservo vdd vss in_p in_n sense_p sense_n ib_servo servo

.ends core
