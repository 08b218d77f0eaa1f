* Channel noise at the CTIA input: CTIA through the CDS, hold and quantizer

.include benches/pins.inc
.include cells/ctia.sp
.include cells/qcore.sp

vdd vdd 0 {vdd}
ibias vdd ibias {ibias_pin}
vref_src vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}
vinjh_src vinjh_src 0 {vinjh_pin}
rvinjh vinjh_src vinjh {ranalog}
vinjl_src vinjl_src 0 {vinjl_pin}
rvinjl vinjl_src vinjl {ranalog}
vthp_src vthp_src 0 {vthcm_pin + vthdiff_pin/2}
rvthp vthp_src vthp {ranalog}
vthn_src vthn_src 0 {vthcm_pin - vthdiff_pin/2}
rvthn vthn_src vthn {ranalog}

* jot source, its own noise left out
vjot_src jot_src 0 dc 0.7 ac 1
rjot jot_src jot {jot_rs} noisy=0
cjot jot 0 {jot_c}

* Normal mode with SHS closed on bank A, while the quantizer reads bank B
* between CLR and STROBE.
vlow low 0 0
vhigh high 0 {vdd}
vread read 0 {vdd}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl low low high low high low high out vbp vbpc vbn vbnc ctia
xbank vdd 0 out low high low low low read read_p read_n cds_bank
xcore vdd 0 read_p read_n vthp vthn low decision_p decision_n vbpre qcore

* open clear switches and channel wires on the quantizer inputs
xclear_p read_p low vref 0 sg13_lv_nmos w=1u l=0.13u
xclear_n read_n low vref 0 sg13_lv_nmos w=1u l=0.13u
cwire_p read_p 0 10f
cwire_n read_n 0 10f

* Bench-only, noiseless DC paths for the open hold capacitors, which otherwise
* keep the operating point from converging in the cold corners.
rdc_ra xbank.hold_ra vref 1g noisy=0
rdc_sa xbank.hold_sa vref 1g noisy=0
rdc_rb xbank.hold_rb vref 1g noisy=0
rdc_sb xbank.hold_sb vref 1g noisy=0
rdc_hold xctia.vref_hold vref 10meg noisy=0

* Differential drive of the quantizer inputs, for their capacitance and the
* preamp gains. 10 Mohm holds the inputs near VREF against the preamp's gate
* leakage and leaves them floating above about 10 kHz, as between CLR and STROBE.
vdrive_p drive_p vref dc 0 ac 0.5
vdrive_n drive_n vref dc 0 ac 0.5 180
rdrive_p drive_p read_p 10meg noisy=0
rdrive_n drive_n read_n 10meg noisy=0

* Bench-only inductor from OUT to X, so the operating point is that of a closed
* reset while the reset switch is open for the noise.
lhold out xctia.x 1e9

* thermometer, two noisy 1 kohm resistors
vprobe probe_src 0 dc 0 ac 1
rprobe_a probe_src probe 1k
rprobe_b probe 0 1k

.control
option reltol=1e-3
op
if abs(v(out) - v(xctia.x)) > 1m or abs(v(out) - v(vref)) > 30m
  echo "noise: CTIA operating point failed"
  quit 1
end

* A failed let keeps the old value, so each level and gain starts out of range.
let pre1_level = -1
let pre2_level = -1
let pre1_level = (v(xcore.pre1p) + v(xcore.pre1n)) / 2
let pre2_level = (v(xcore.pre2p) + v(xcore.pre2n)) / 2
if abs(v(read_p) - v(vref)) > 5m or abs(v(read_n) - v(vref)) > 5m
  echo "noise: quantizer inputs are not at VREF"
  quit 1
end
if pre1_level < 0.1 or pre1_level > 0.6 or pre2_level < 0.1 or pre2_level > 0.6
  echo "noise: quantizer operating point failed"
  quit 1
end

let pin_mv = 1000 * (v(vthp) - v(vthn))
echo "pin_mv = $&pin_mv"

* CTIA gain, preamp gains and the input capacitance with bank B on the inputs
ac lin 1 100k 100k
let omega = 2 * pi * 100k
let gain = 0
let a1 = 0
let a2 = 0
let c_read = 0
let gain = mag(v(out) / v(jot_src))
let input_diff = v(read_p) - v(read_n)
let pre1_diff = v(xcore.pre1p) - v(xcore.pre1n)
let pre2_diff = v(xcore.pre2p) - v(xcore.pre2n)
let a1 = real(pre1_diff / input_diff)
let a2 = real(pre2_diff / pre1_diff)
let c_read = imag(-i(vdrive_p) / (v(read_p) - v(vref))) / omega
echo "signal_gain = $&gain"
echo "a1 = $&a1"
echo "a2 = $&a2"
if abs(gain - 10) > 1
  echo "noise: gain is not near 10"
  quit 1
end
if a1 < 1 or a2 < 1
  echo "noise: preamp gain below 1"
  quit 1
end
if c_read < 100f
  echo "noise: no capacitance on the quantizer inputs"
  quit 1
end
set gain_value = $&gain
set a1_value = $&a1
set a2_value = $&a2
set c_read_value = $&c_read

* aux pair against the main pair of preamp 2, driven from the threshold pins,
* whose setting subtracts from the signal
alter vdrive_p acmag = 0
alter vdrive_n acmag = 0
alter vthp_src acmag = 0.5
alter vthn_src acmag = 0.5
alter vthn_src acphase = 180
ac lin 1 100k 100k
let a_aux = 0
let a_aux = real((v(xcore.pre2p) - v(xcore.pre2n)) / (v(vthp) - v(vthn)))
let gm_ratio = -a_aux / $a2_value
echo "gm_ratio = $&gm_ratio"
if gm_ratio < 0.5 or gm_ratio > 2
  echo "noise: aux pair gain out of range"
  quit 1
end
alter vthp_src acmag = 0
alter vthn_src acmag = 0
alter vdrive_p acmag = 0.5
alter vdrive_n acmag = 0.5

* kT from the thermometer, onoise^2 = 4 kT 500
noise v(probe) vprobe dec 5 1k 10k
setplot previous
let kt = mean(onoise_spectrum^2) / 2000
set kt_value = $&kt

* CTIA output noise weighted by the CDS transfer 4 sin^2(pi f T)
noise v(out) vjot_src dec 50 1k 2g
setplot previous
let f = frequency
let weighted = onoise_spectrum^2 * 4 * sin(pi * f * 460n)^2
let area = integ(weighted)
let out_rms = sqrt(area[length(area) - 1])
let ota_uv = 1e6 * out_rms / $gain_value
echo "ota_uv = $&ota_uv"
set ota_value = $&ota_uv

* Preamp output noise from the read switches, preamps and threshold pins. Noise
* below 1 kHz moves the threshold of a whole test run rather than single
* decisions, and the StrongARM's integration window of about 0.5 ns ends the band.
noise v(xcore.pre2p, xcore.pre2n) vdrive_p dec 50 1k 1g
setplot previous
let area = integ(onoise_spectrum^2)
let pre2_rms = sqrt(area[length(area) - 1])
set pre2_rms_value = $&pre2_rms

* quantizer inputs alone: bank B disconnected, inputs held through 1 kohm
alter vread dc=0
alter rdrive_p 1k
alter rdrive_n 1k
op
let pre1_level = -1
let pre1_level = (v(xcore.pre1p) + v(xcore.pre1n)) / 2
if abs(v(read_p) - v(vref)) > 5m or pre1_level < 0.1 or pre1_level > 0.6
  echo "noise: quantizer operating point with bank B open failed"
  quit 1
end
ac lin 1 100k 100k
let cq = 0
let cq = imag(-i(vdrive_p) / (v(read_p) - v(vref))) / (2 * pi * 100k)
if cq < 10f
  echo "noise: no quantizer input capacitance"
  quit 1
end

* charge sharing between the hold capacitor and the quantizer input
let ch = $c_read_value - cq
let alpha = ch / $c_read_value
let cq_ff = 1e15 * cq
let ch_ff = 1e15 * ch
echo "cq_ff = $&cq_ff"
echo "ch_ff = $&ch_ff"
echo "alpha = $&alpha"
if alpha < 0.2 or alpha > 0.95
  echo "noise: alpha out of range"
  quit 1
end
let kelvin = $kt_value / 1.380649e-23
echo "kelvin = $&kelvin"

* Sampled terms. Each hold capacitor keeps kT/Ch. Each quantizer input keeps
* kT/Cq at CLR's opening, of which the fraction Cq/(Ch + Cq) survives the
* charge sharing.
let input_gain = alpha * $gain_value
let chain_gain = input_gain * $a1_value * $a2_value
let hold_ktc_uv = 1e6 * sqrt(2 * $kt_value / ch) / $gain_value
let clear_ktc_uv = 1e6 * sqrt(2 * $kt_value / cq) * (1 - alpha) / input_gain
let preamp_uv = 1e6 * $pre2_rms_value / chain_gain

* The StrongARM is clocked, which .noise cannot analyse, so its term is an
* estimate. Its input pair integrates its own thermal noise for the time T before
* the latch takes over, about 4 kT / (gm T) at its inputs with a noise factor of 1.
* gm T was 70 fF at fast_hot and up to 140 fF at slow_hot (schematic, 85 C), and
* the lowest is used.
let strongarm_gm_t = 70f
let strongarm_uv = 1e6 * sqrt(4 * $kt_value / strongarm_gm_t) / chain_gain
let quantizer_uv = sqrt(clear_ktc_uv^2 + preamp_uv^2 + strongarm_uv^2)
echo "hold_ktc_uv = $&hold_ktc_uv"
echo "clear_ktc_uv = $&clear_ktc_uv"
echo "preamp_uv = $&preamp_uv"
echo "strongarm_uv = $&strongarm_uv"
echo "quantizer_uv = $&quantizer_uv"

let noise_uv = sqrt($ota_value^2 + hold_ktc_uv^2 + quantizer_uv^2)
echo "noise_uv = $&noise_uv"
.endc

.end
