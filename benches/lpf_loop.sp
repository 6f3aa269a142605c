Filter common-mode loops, broken at the CMFB sense ports of the lpf cell

.include ../spice/bias.spice
.include ../spice/mixer.spice
.include ../spice/comparator.spice

* supply and receiver bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias

* reference low, so the mixer's crossed path is on and the comparator clock is low
vref ref 0 0

* mixer with the TIA outputs at vcm
xmixer vdd 0 ref vcm vcm mix_p mix_n mixer

* filter at DAC code 16, half step off, as after reset
rdac_lo 0 dac_lo 1k
rdac_half 0 dac_half 1k
rcmp_en 0 cmp_en 1k
rdac4 vdd dac4 1k
xlpf vdd 0 mix_p mix_n out_p out_n mid_p mid_n sense_mid_p sense_mid_n sense_out_p sense_out_n vcm ib_lpf
+ dac_lo dac_lo dac_lo dac_lo dac4 dac_half lpf

* comparator as the output load
* We keep it disabled, as outside a trim decision. Enabled as during a trim, it moved the out
* loop's margin by at most 0.13 degrees, and upwards at each of tt, ss_cold and ff_hot.
xcomparator vdd 0 out_p out_n ref cmp_en ib_cmp cmp_out comparator

* wire loads as in the receiver
cw_mix_p mix_p 0 30f
cw_mix_n mix_n 0 30f
cw_vcm vcm 0 60f
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f

* loop probes, 0 V DC, in series with the CMFB gates
vprobe_mid_p sense_mid_p mid_p dc 0 ac 1
vprobe_mid_n sense_mid_n mid_n dc 0 ac 1
vprobe_out_p sense_out_p out_p dc 0 ac 0
vprobe_out_n sense_out_n out_n dc 0 ac 0

.control
save mid_p mid_n sense_mid_p sense_mid_n out_p out_n sense_out_p sense_out_n vcm

op
echo "loop_op mid $&v(mid_p) $&v(mid_n) out $&v(out_p) $&v(out_n) vcm $&v(vcm)"

* mid loop
ac dec 40 1 100meg
let loop = -(v(mid_p) + v(mid_n)) / (v(sense_mid_p) + v(sense_mid_n))
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
let margin = 180 + phase
let fc = 0
let pm = -180
* The margin is the least over every unity crossing, wrapped into -180 to 180 degrees so that a loop
* of the wrong sign cannot read as a margin above 180. A return ratio that starts below one, or near
* +180 degrees (positive feedback around a left-half-plane pole), prints a margin of -180 degrees.
if gain[0] > 1
  if phase[0] < 90
    let k = 1
    let pm = 360
    while k < length(gain)
      if (gain[k-1] - 1) * (gain[k] - 1) < 0
        let w = ln(gain[k-1]) / (ln(gain[k-1]) - ln(gain[k]))
        let cross_pm = margin[k-1] + w * (margin[k] - margin[k-1])
        let cross_pm = cross_pm - 360 * floor((cross_pm + 180) / 360)
        if fc = 0
          let fc = exp(ln(real(frequency[k-1])) + w * (ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        end
        if cross_pm < pm
          let pm = cross_pm
        end
      end
      let k = k + 1
    end
    if fc = 0
      let pm = -180
    end
  end
end
echo "cm_fc_hz = $&fc"
echo "cm_pm_deg = $&pm"

* out loop
* This return ratio starts near -180 degrees and rises to -90 by a few hundred hertz. xdamp's inputs
* are its own outputs, and a rise of its input common mode raises its output current a little, which
* puts one open-loop pole in the right half-plane. The return ratio is well above one there, so the
* closed loop is stable and the margin is read at the crossing as for the mid loop.
alter vprobe_mid_p acmag = 0
alter vprobe_mid_n acmag = 0
alter vprobe_out_p acmag = 1
alter vprobe_out_n acmag = 1
ac dec 40 1 100meg
let loop = -(v(out_p) + v(out_n)) / (v(sense_out_p) + v(sense_out_n))
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
let margin = 180 + phase
let fc = 0
let pm = -180
if gain[0] > 1
  if phase[0] < 90
    let k = 1
    let pm = 360
    while k < length(gain)
      if (gain[k-1] - 1) * (gain[k] - 1) < 0
        let w = ln(gain[k-1]) / (ln(gain[k-1]) - ln(gain[k]))
        let cross_pm = margin[k-1] + w * (margin[k] - margin[k-1])
        let cross_pm = cross_pm - 360 * floor((cross_pm + 180) / 360)
        if fc = 0
          let fc = exp(ln(real(frequency[k-1])) + w * (ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        end
        if cross_pm < pm
          let pm = cross_pm
        end
      end
      let k = k + 1
    end
    if fc = 0
      let pm = -180
    end
  end
end
echo "cm_fc_hz = $&fc"
echo "cm_pm_deg = $&pm"
.endc
.end
