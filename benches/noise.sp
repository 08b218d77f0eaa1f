* CTIA noise through the CDS, referred to the jot

.include benches/pins.inc
.include cells/ctia.sp

.param cds_time = 460n
.param hold_c = 1.2p
.param quant_c = 1.2p
.param alpha_gain = 5

vdd vdd 0 {vdd}
ibias vdd ibias {ibias_pin}
vref_src vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}
vinjh_src vinjh_src 0 {vinjh_pin}
rvinjh vinjh_src vinjh {ranalog}
vinjl_src vinjl_src 0 {vinjl_pin}
rvinjl vinjl_src vinjl {ranalog}

* jot source, its own noise left out
vjot_src jot_src 0 dc 0.7 ac 1
rjot jot_src jot {jot_rs} noisy=0
cjot jot 0 {jot_c}

* amplifying, normal mode, SHS closed
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl low high low high low high out vbp vbpc vbn vbnc ctia
xbank vdd 0 out low high low low low low outp outn cds_bank
cqp outp 0 1p
cqn outn 0 1p

* Bench-only, noiseless DC paths for the open hold capacitors, which otherwise
* keep the operating point from converging in the cold corners.
rdc_ra xbank.hold_ra vref 1g noisy=0
rdc_sa xbank.hold_sa vref 1g noisy=0
rdc_rb xbank.hold_rb vref 1g noisy=0
rdc_sb xbank.hold_sb vref 1g noisy=0
rdc_outp outp vref 1g noisy=0
rdc_outn outn vref 1g noisy=0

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
  echo "noise: operating point failed"
  quit 1
end

* signal gain in the same run
ac lin 1 100k 100k
let gain = mag(v(out) / v(jot_src))
echo "signal_gain = $&gain"
if abs(gain - 10) > 1
  echo "noise: gain is not near 10"
  quit 1
end
set gain_value = $&gain

* kT from the thermometer, onoise^2 = 4 kT 500
noise v(probe) vprobe dec 5 1k 10k
setplot noise1
let kt = mean(onoise_spectrum^2) / 2000
set kt_value = $&kt

* CTIA output noise weighted by the CDS transfer 4 sin^2(pi f T)
noise v(out) vjot_src dec 50 1k 2g
setplot noise3
let f = frequency
let weighted = onoise_spectrum^2 * 4 * sin(pi * f * 460n)^2
let area = integ(weighted)
let out_rms = sqrt(area[length(area) - 1])
let ota_uv = 1e6 * out_rms / $gain_value
echo "ota_uv = $&ota_uv"

* sampled terms: two hold samples over G, and the quantizer input at 1.2 pF
* on both inputs over alpha G = 5
let hold_ktc_uv = 1e6 * sqrt(2 * $kt_value / 1.2p) / $gain_value
let quantizer_uv = 1e6 * sqrt(2 * $kt_value / 1.2p) / 5
let kelvin = $kt_value / 1.380649e-23
echo "kelvin = $&kelvin"
echo "hold_ktc_uv = $&hold_ktc_uv"
echo "quantizer_uv = $&quantizer_uv"
let noise_uv = sqrt(ota_uv^2 + hold_ktc_uv^2 + quantizer_uv^2)
echo "noise_uv = $&noise_uv"
.endc

.end
