* CDS residue from settling, SHR lengthened by 200 ns

.include benches/pins.inc
.include cells/ctia.sp

* Two channels at zero electrons. The second opens SHR 500 ns after RST
* against 300 ns, with SHS moved by the same 200 ns. The hold capacitors start
* 30 mV below VREF, as after a read, so Chr has to settle.

vdd vdd 0 {vdd}
vref_src vref_src 0 {vref_pin}
vinjh_src vinjh_src 0 {vinjh_pin}
vinjl_src vinjl_src 0 {vinjl_pin}
vjot_src jot_src 0 0.7
vlow low_src 0 0
vhigh high_src 0 {vdd}
vclr clr_src 0 pwl(0 {vdd} 60n {vdd} 61n 0)
vrst rst_src 0 pwl(0 0 40n 0 41n {vdd} 160n {vdd} 161n 0)
vrstb rstb_src 0 pwl(0 {vdd} 40n {vdd} 41n 0 160n 0 161n {vdd})
vshr_short shr_short 0 pwl(0 0 40n 0 41n {vdd} 460n {vdd} 461n 0)
vshs_short shs_short 0 pwl(0 0 480n 0 481n {vdd} 940n {vdd} 941n 0)
vshr_long shr_long 0 pwl(0 0 40n 0 41n {vdd} 660n {vdd} 661n 0)
vshs_long shs_long 0 pwl(0 0 680n 0 681n {vdd} 1140n {vdd} 1141n 0)

.subckt residue_channel vdd vref_src vinjh_src vinjl_src jot_src low_src high_src clr_src rst_src rstb_src shr_src shs_src hold_r hold_s
ibias vdd ibias {ibias_pin}
rvref vref_src vref {ranalog}
rvinjh vinjh_src vinjh {ranalog}
rvinjl vinjl_src vinjl {ranalog}
rjot jot_src jot {jot_rs}
cjot jot 0 {jot_c}
rclr clr_src clr {rlogic}
rrst rst_src rst {rlogic}
rrstb rstb_src rstb {rlogic}
rshr shr_src shra {rlogic}
rshs shs_src shsa {rlogic}
rlow low_src low {rlogic}
rhigh high_src high {rlogic}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl clr rst rstb low high low high out vbp vbpc vbn vbnc ctia
xbank vdd 0 out shra shsa low low low low outp outn cds_bank
cqp outp 0 1p
cqn outn 0 1p
rhold_r xbank.hold_ra hold_r 1
rhold_s xbank.hold_sa hold_s 1
.ends residue_channel

xshort vdd vref_src vinjh_src vinjl_src jot_src low_src high_src clr_src rst_src rstb_src shr_short shs_short hr_short hs_short residue_channel
xlong vdd vref_src vinjh_src vinjl_src jot_src low_src high_src clr_src rst_src rstb_src shr_long shs_long hr_long hs_long residue_channel

.ic v(hr_short)={vref_pin - 30m} v(hs_short)={vref_pin - 30m} v(hr_long)={vref_pin - 30m} v(hs_long)={vref_pin - 30m}

.control
save hr_short hs_short hr_long hs_long
tran 0.5n 1200n
let r_short = 1e30
let s_short = 1e30
let r_long = 1e30
let s_long = 1e30
let r_start = 1e30
meas tran r_start find v(hr_short) at=1n
meas tran r_short find v(hr_short) at=960n
meas tran s_short find v(hs_short) at=960n
meas tran r_long find v(hr_long) at=1160n
meas tran s_long find v(hs_long) at=1160n
let worst = max(max(r_short, s_short), max(r_long, s_long))
if worst > 1e29 or r_start > 1e29
  echo "residue: a measure did not run"
  quit 1
end
if abs(r_short - r_start) < 10m
  echo "residue: Chr did not track the CTIA"
  quit 1
end
let cds_short_uv = 1e6 * (s_short - r_short) / 10
let cds_long_uv = 1e6 * (s_long - r_long) / 10
echo "cds_short_uv = $&cds_short_uv"
echo "cds_long_uv = $&cds_long_uv"
let residue_uv = abs(cds_long_uv - cds_short_uv)
echo "residue_uv = $&residue_uv"

* zero-electron result at the normal timing, gate leakage on Cf included
let zero_uv = cds_short_uv
echo "zero_uv = $&zero_uv"
.endc

.end
