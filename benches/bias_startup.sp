* Bias start-up into the receiver's blocks after a 10 us supply ramp

* supply
* Op takes the dc value. The transient takes the ramp and starts from 0 V.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias block, each output through a sense source into its real load
xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias
vs_tia ib_tia load_tia 0
vs_servo ib_servo load_servo 0
vs_lpf ib_lpf load_lpf 0
vs_cmp ib_cmp load_cmp 0

* The op runs raise one reference at a time by 2% here to find each node's settling band.
* The sources carry no current in the transient.
ip_tia 0 load_tia dc 0
ip_servo 0 load_servo dc 0
ip_lpf 0 load_lpf dc 0
ip_cmp 0 load_cmp dc 0

* core at gain code 14, loop break-outs joined
rg0 0 gain_trim0 1k
rg1 vdd gain_trim1 1k
rg2 vdd gain_trim2 1k
rg3 vdd gain_trim3 1k
rg4 0 gain_trim4 1k
xcore vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm load_tia load_servo
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

* photodiode, no light
ipd in_n pd dc 0
cpd in_n pd 20p
rpd in_n pd 100meg
rser pd in_p 50

* mixer with ref held high
xmixer vdd 0 vdd tia_p tia_n mix_p mix_n mixer

* filter at DAC code 16 with the half step off, as after reset
rdac_lo 0 dac_lo 1k
rdac4 vdd dac4 1k
xlpf vdd 0 mix_p mix_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm load_lpf
+ dac_lo dac_lo dac_lo dac_lo dac4 dac_lo lpf

* comparator idle, clock low and enable low
xcomparator vdd 0 out_p out_n 0 0 load_cmp cmp_out comparator

* wire loads as in the receiver
cw_tia_p tia_p 0 40f
cw_tia_n tia_n 0 40f
cw_mix_p mix_p 0 30f
cw_mix_n mix_n 0 30f
cw_vcm vcm 0 60f
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f

* The trapezoidal rule made the sense currents ring from step to step by up to 4% at ss_cold, and
* at a 0.5 us step it ran three times longer than Gear.
.option method=gear

* KLU instead of the Sparse solver: 80 CPU-s at tt against 200. Each time moved by less than one
* 0.5 us sample (the slowest, vbd, from 29.72 to 29.92 us), because the samples fall elsewhere.
.option klu

.control
set tstop = 300u

* signals, the reference that feeds each (1 tia, 2 servo, 3 lpf, 4 cmp) and its figure
* The first four are the bias currents, the rest are gate nodes of the loads.
set probes = ( i(vs_tia) i(vs_servo) i(vs_lpf) i(vs_cmp) v(load_tia) v(load_servo) v(xcore.xservo.sb) v(xcore.xservo.pgate) v(xcore.xservo.vref) v(xcore.xservo.pcas) v(xcore.xservo.ncas) v(load_lpf) v(xlpf.vbp) v(xlpf.vbnc) v(xlpf.vbpc) v(xlpf.vbd) v(load_cmp) )
set feeds = ( 1 2 3 4 1 2 2 2 2 2 2 3 3 3 3 3 4 )
set figures = ( t_ib_tia_us t_ib_servo_us t_ib_lpf_us t_ib_cmp_us t_tia_gate_us t_servo_gate_us t_sb_us t_pgate_us t_vref_us t_pcas_us t_ncas_us t_vbn_us t_vbp_us t_vbnc_us t_vbpc_us t_vbd_us t_cmp_gate_us )
set count = 17
save vdd in_p in_n vcm i(vs_tia) i(vs_servo) i(vs_lpf) i(vs_cmp) load_tia load_servo load_lpf load_cmp
save xlpf.vbp xlpf.vbnc xlpf.vbpc xlpf.vbd xcore.xservo.sb xcore.xservo.pgate xcore.xservo.vref xcore.xservo.pcas xcore.xservo.ncas

* final operating point (op1), then each reference raised by 2% (op2 to op5)
* A node's band is how far its op value moves with its reference current 2% higher, so it follows
* every mirror and stack as biased at this corner.
op
let in_lift = (v(in_p) + v(in_n))/2 - v(vcm)
set sources = ( ip_tia ip_servo ip_lpf ip_cmp )
foreach feed 1 2 3 4
  let k = 1
  while k <= $count
    set index = "$&k"
    set probe = $probes[$index]
    let s$index = $probe
    let k = k + 1
  end
  set probe = $probes[$feed]
  let step = 0.02 * $probe
  set source = $sources[$feed]
  alter @$source[dc] = step
  op
  alter @$source[dc] = 0
end
let k = 1
while k <= $count
  set index = "$&k"
  set probe = $probes[$index]
  let s$index = $probe
  let k = k + 1
end

tran 0.5u $tstop

* supply ramp as applied
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let ramp_us = 1e6 * (vecmax(time * (v(vdd) lt 0.9 * vdd_end)) - vecmax(time * (v(vdd) lt 0.1 * vdd_end)))
print ramp_us

* Each time is the last sample outside the band around the op value. A signal still outside at the
* end of the run has not settled and reports 1000 us.
let t_us = 0
let k = 1
while k <= $count
  set index = "$&k"
  set probe = $probes[$index]
  set feed = $feeds[$index]
  set figure = $figures[$index]
  let final = op1.s$index
  if k <= 4
    let band = 0.02 * abs(final)
  end
  if k > 4
    if $feed = 1
      let band = abs(op2.s$index - final)
    end
    if $feed = 2
      let band = abs(op3.s$index - final)
    end
    if $feed = 3
      let band = abs(op4.s$index - final)
    end
    if $feed = 4
      let band = abs(op5.s$index - final)
    end
  end
  let outside = abs($probe - final) gt band
  let t = 1e6 * vecmax(time * outside)
  if outside[last] > 0
    let t = 1000
  end
  let t_us = max(t_us, t)
  echo "$figure = $&t"
  let k = k + 1
end

* Final currents in units of the bias block's 1 uA mirror (five for the TIA and the servo, four for
* the filter, one for the comparator) and the op's input lift must be plausible, and the ramp as applied.
let unit_tia = op1.s1 / 5e-6
let unit_servo = op1.s2 / 5e-6
let unit_lpf = op1.s3 / 4e-6
let unit_cmp = op1.s4 / 1e-6
let unit_low = min(min(unit_tia, unit_servo), min(unit_lpf, unit_cmp))
let unit_high = max(max(unit_tia, unit_servo), max(unit_lpf, unit_cmp))
let in_lift_mv = 1e3 * op1.in_lift
if (unit_low lt 0.5) or (unit_high gt 2) or (abs(in_lift_mv) gt 200) or (abs(ramp_us - 8) gt 1)
  let t_us = 1000
end
print unit_low unit_high in_lift_mv
print t_us
.endc
