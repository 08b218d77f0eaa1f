* CTIA settling, reset release and droop

.include benches/pins.inc
.include cells/ctia.sp

.param jot_step = 5m
.param jot_level = 0.7
.param t_step = 480n

* Two channels, one with the jot step and one without. Their difference removes
* the reset pedestal and the gate-leakage drift, which are the same in both.
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref_pin}
vinjh_src vinjh_src 0 {vinjh_pin}
vinjl_src vinjl_src 0 {vinjl_pin}

* phases, one long period with SHS held to the end
vclr   clr_src   0 pwl(0 {vdd} 60n {vdd} 61n 0)
vrst   rst_src   0 pwl(0 0 40n 0 41n {vdd} 160n {vdd} 161n 0)
vrstb  rstb_src  0 pwl(0 {vdd} 40n {vdd} 41n 0 160n 0 161n {vdd})
vshr   shr_src   0 pwl(0 0 40n 0 41n {vdd} 460n {vdd} 461n 0)
vshs   shs_src   0 pwl(0 0 480n 0 481n {vdd})
vlow   low_src   0 0
vhigh  high_src  0 {vdd}
vjot_step jot_src1 0 pwl(0 {jot_level} {t_step} {jot_level} {t_step + tedge} {jot_level - jot_step})
vjot_flat jot_src0 0 {jot_level}

.subckt settle_channel vdd jot_src vref_src vinjh_src vinjl_src clr_src rst_src rstb_src shr_src shs_src low_src high_src out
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
rinj low_src inj {rlogic}
rinjb high_src injb {rlogic}
ristep low_src istep {rlogic}
ristepb high_src istepb {rlogic}
rlow_b low_src bank_low {rlogic}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl clr rst rstb inj injb istep istepb out vbp vbpc vbn vbnc ctia
xbank vdd 0 out shra shsa bank_low bank_low bank_low bank_low outp outn cds_bank
cqp outp 0 1p
cqn outn 0 1p
.ends settle_channel

xstep vdd jot_src1 vref_src vinjh_src vinjl_src clr_src rst_src rstb_src shr_src shs_src low_src high_src out1 settle_channel
xflat vdd jot_src0 vref_src vinjh_src vinjl_src clr_src rst_src rstb_src shr_src shs_src low_src high_src out0 settle_channel

.control
save out1 out0 xstep.jot
tran 0.5n 2480n
let diff = v(out1) - v(out0)

* results start at sentinels, so a measure that fails is caught
let jot_before = 1e30
let jot_after = 1e30
let d_sample = 1e30
let d_early = 1e30
let d_late = 1e30
let d_droop0 = 1e30
let d_droop1 = 1e30
let rst_start = 1e30
let rst_final = 1e30
let rst_max = 1e30
let rst_min = 1e30
let flat_droop0 = 1e30
let flat_droop1 = 1e30
meas tran jot_before find v(xstep.jot) at=470n
meas tran jot_after find v(xstep.jot) at=1400n
meas tran d_sample find diff at=930n
meas tran d_early find diff at=1680n
meas tran d_late find diff at=2480n
meas tran d_droop0 find diff at=1080n
meas tran d_droop1 find diff at=1480n
meas tran rst_start find v(out0) at=159n
meas tran rst_final find v(out0) at=455n
meas tran rst_max max v(out0) from=163n to=455n
meas tran rst_min min v(out0) from=163n to=455n
meas tran flat_droop0 find v(out0) at=1080n
meas tran flat_droop1 find v(out0) at=1480n
let worst = max(abs(jot_before), abs(jot_after))
let worst = max(worst, max(abs(d_sample), abs(d_early)))
let worst = max(worst, max(abs(d_late), abs(d_droop0)))
let worst = max(worst, max(abs(d_droop1), abs(rst_start)))
let worst = max(worst, max(abs(rst_final), abs(rst_max)))
let worst = max(worst, max(abs(rst_min), abs(flat_droop1)))
if worst > 1e29
  echo "settle: a measure did not run"
  quit 1
end

* The difference droops through the reset switch, so the final value at the
* sample time is the late straight line extrapolated back.
let slope = (d_late - d_early) / 800n
let final = d_early - slope * 750n
let step_in = jot_before - jot_after
if abs(abs(final) - 10 * step_in) > 0.1 * 10 * step_in
  echo "settle: output step is not near 10 times the jot step"
  quit 1
end
let error_pct = 100 * abs(d_sample - final) / abs(final)
echo "error_pct = $&error_pct"

let beyond_high = 1000 * (rst_max - rst_final)
let beyond_low = 1000 * (rst_final - rst_min)
let overshoot_mv = 0
if rst_final > rst_start
  let overshoot_mv = max(beyond_high, 0)
else
  let overshoot_mv = max(beyond_low, 0)
end
let pedestal_mv = 1000 * (rst_final - rst_start)
echo "pedestal_mv = $&pedestal_mv"
echo "overshoot_mv = $&overshoot_mv"

let droop_pct = 100 * abs(d_droop0 - d_droop1) / abs(final)
let drift_uv = 1e6 * (flat_droop1 - flat_droop0)
echo "drift_uv = $&drift_uv"
echo "droop_pct = $&droop_pct"
.endc

.end
