* CTIA gain through the test-mode injection

.include benches/pins.inc
.include cells/ctia.sp

.param vinj_step = 5m
.param vinj_mid = 0.30
.param t_rst = 40n
.param period = 1u

* supplies and analog pins
vdd vdd 0 {vdd}
ibias vdd ibias {ibias_pin}
vref_src vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}
vinjh_src vinjh_src 0 {vinj_mid + vinj_step/2}
rvinjh vinjh_src vinjh {ranalog}
vinjl_src vinjl_src 0 {vinj_mid - vinj_step/2}
rvinjl vinjl_src vinjl {ranalog}

* jot held at its reset level
vjot_src jot_src 0 0.7
rjot jot_src jot {jot_rs}
cjot jot 0 {jot_c}

* Phases for two periods, bank A fills first. INJ rises inside the first reset,
* so the first conversion is discarded and bank B holds the measured one.
vrst   rst_src   0 pulse(0 {vdd} {t_rst} {tedge} {tedge} 120n {period})
vrstb  rstb_src  0 pulse({vdd} 0 {t_rst} {tedge} {tedge} 120n {period})
vshra  shra_src  0 pwl(0 0 40n 0 41n {vdd} 460n {vdd} 461n 0)
vshsa  shsa_src  0 pwl(0 0 480n 0 481n {vdd} 940n {vdd} 941n 0)
vshrb  shrb_src  0 pwl(0 0 1040n 0 1041n {vdd} 1460n {vdd} 1461n 0)
vshsb  shsb_src  0 pwl(0 0 1480n 0 1481n {vdd} 1940n {vdd} 1941n 0)
vrda   rda_src   0 pwl(0 0 1060n 0 1061n {vdd})
vrdb   rdb_src   0 pwl(0 0 60n 0 61n {vdd} 1000n {vdd} 1001n 0)
vclr   clr_src   0 pulse(0 {vdd} 0 {tedge} {tedge} 60n {period})
vinj   inj_src   0 pwl(0 0 60n 0 61n {vdd})
vinjb  injb_src  0 pwl(0 {vdd} 60n {vdd} 61n 0)
vistep istep_src 0 pwl(0 0 480n 0 481n {vdd} 1060n {vdd} 1061n 0 1480n 0 1481n {vdd})
vistpb istepb_src 0 pwl(0 {vdd} 480n {vdd} 481n 0 1060n 0 1061n {vdd} 1480n {vdd} 1481n 0)
rrst rst_src rst {rlogic}
rrstb rstb_src rstb {rlogic}
rshra shra_src shra {rlogic}
rshsa shsa_src shsa {rlogic}
rshrb shrb_src shrb {rlogic}
rshsb shsb_src shsb {rlogic}
rrda rda_src rda {rlogic}
rrdb rdb_src rdb {rlogic}
rclr clr_src clr {rlogic}
rinj inj_src inj {rlogic}
rinjb injb_src injb {rlogic}
ristep istep_src istep {rlogic}
ristpb istepb_src istepb {rlogic}

* channel under test
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl clr rst rstb inj injb istep istepb out vbp vbpc vbn vbnc ctia
xbank vdd 0 out shra shsa shrb shsb rda rdb outp outn cds_bank

* quantizer input stand-in, about 1 pF with its clear switches to VREF
cqp outp 0 1p
cqn outn 0 1p
xclrp outp clr vref 0 sg13_lv_nmos w=2u l=0.13u
xclrn outn clr vref 0 sg13_lv_nmos w=2u l=0.13u

.control
save out vinjh vinjl xbank.hold_rb xbank.hold_sb
tran 0.5n 2000n
let hold_r = 1e30
let hold_s = 1e30
let pin_h = 1e30
let pin_l = 1e30
meas tran hold_r find v(xbank.hold_rb) at=1970n
meas tran hold_s find v(xbank.hold_sb) at=1970n
meas tran pin_h find v(vinjh) at=1470n
meas tran pin_l find v(vinjl) at=1470n
if hold_r > 1e29 or hold_s > 1e29 or pin_h > 1e29 or pin_l > 1e29
  echo "gain: a measure did not run"
  quit 1
end
let step_in = pin_h - pin_l
let step_out = hold_s - hold_r
let step_in_mv = 1000 * step_in
let step_out_mv = 1000 * step_out
echo "step_in_mv = $&step_in_mv"
echo "step_out_mv = $&step_out_mv"
if abs(abs(step_out) - 10 * abs(step_in)) > 0.1 * 10 * abs(step_in)
  echo "gain: output step is not near 10 times the input step"
  quit 1
end
let gain = step_out / step_in
echo "gain = $&gain"
.endc

.end
