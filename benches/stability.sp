* CTIA loop gain in reset and in amplification, OTA gain and headroom

.include benches/pins.inc
.include cells/ctia.sp

* The loop gain comes from the closed-loop transfer H from the OTA's positive
* input (the held copy of VREF, driven from the pin with CLR closed) to the
* summing node X, T = H / (1 - H). The loop is never broken, so every switch,
* capacitor and the jot source keep their loading. One channel is set to the
* reset, amplifying and test configurations in turn.

vdd vdd 0 {vdd}
ibias vdd ibias {ibias_pin}
vref_src vref_src 0 dc {vref_pin} ac 1
rvref vref_src vref {ranalog}
vinjh_src vinjh_src 0 {vinjh_pin}
rvinjh vinjh_src vinjh {ranalog}
vinjl_src vinjl_src 0 {vinjl_pin}
rvinjl vinjl_src vinjl {ranalog}
vjot_src jot_src 0 0.7
rjot jot_src jot {jot_rs}
cjot jot 0 {jot_c}

* static phases, reset configuration first
vclr clr_src 0 {vdd}
vrst rst_src 0 {vdd}
vrstb rstb_src 0 0
vshr shr_src 0 {vdd}
vshs shs_src 0 0
vinj inj_src 0 0
vinjb injb_src 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rclr clr_src clr {rlogic}
rrst rst_src rst {rlogic}
rrstb rstb_src rstb {rlogic}
rshr shr_src shr {rlogic}
rshs shs_src shs {rlogic}
rinj inj_src inj {rlogic}
rinjb injb_src injb {rlogic}

xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl clr rst rstb inj injb low high out vbp vbpc vbn vbnc ctia
xbank vdd 0 out shr shs low low low low outp outn cds_bank
cqp outp 0 1p
cqn outn 0 1p

* The open hold capacitors get a bench-only 1 Gohm to VREF. Without a DC path
* the operating point does not converge at slow_cold, and at the loop
* frequencies these resistors are open.
rdc_ra xbank.hold_ra vref 1g
rdc_sa xbank.hold_sa vref 1g
rdc_rb xbank.hold_rb vref 1g
rdc_sb xbank.hold_sb vref 1g
rdc_outp outp vref 1g
rdc_outn outn vref 1g

* Bench-only inductor from OUT to X: it holds the operating point of a closed
* reset when RST is open, and is an open circuit at every frequency used here.
lhold out xctia.x 1e9

.control
* The channel only converges with a looser reltol. The transient fallback
* cannot settle through the bench inductor, so each level is checked.
option reltol=1e-3

* reset loop: RST and SHR closed, Chr on the output
op
if abs(v(out) - v(xctia.x)) > 1m or abs(v(out) - v(vref)) > 30m
  echo "stability: reset operating point failed"
  quit 1
end
let supply = v(vdd)
set supply_level = $&supply
let reset_on_ohm = 1 / @n.xctia.xrst.nsg13_lv_nmos[gds]
echo "reset_on_ohm = $&reset_on_ohm"
ac dec 40 1 3g
let t_reset = (v(xctia.x) / v(xctia.vref_hold)) / (1 - v(xctia.x) / v(xctia.vref_hold))
let t_reset_db = db(t_reset)
let t_reset_ph = 180 / pi * cph(t_reset)
let f_reset = 1e30
let low_reset = -1e30
meas ac f_reset when t_reset_db=0 fall=1
meas ac low_reset find t_reset_db at=10k
if f_reset > 1e29 or low_reset < 20
  echo "stability: the reset loop does not cross unity"
  quit 1
end
meas ac ph_reset find t_reset_ph at=f_reset
let pm_reset = 180 + ph_reset
let f_reset_mhz = f_reset / 1e6
echo "f_reset_mhz = $&f_reset_mhz"
echo "pm_reset_deg = $&pm_reset"
set pm_reset_value = $&pm_reset

* amplifying loop, normal mode: RST open, SHS closed
alter vrst dc=0
alter vrstb dc=$supply_level
alter vshr dc=0
alter vshs dc=$supply_level
op
if v(shs) < 0.9 * $supply_level or v(rst) > 0.1
  echo "stability: phases did not change"
  quit 1
end
if abs(v(out) - v(xctia.x)) > 1m or abs(v(out) - v(vref)) > 30m
  echo "stability: amplifying operating point failed"
  quit 1
end

* headroom of tail and output devices, output at VREF
let m_tail = @n.xctia.xota.xtail.nsg13_lv_pmos[vds] - @n.xctia.xota.xtail.nsg13_lv_pmos[vdss]
let m_reg_tail = @n.xctia.xota.xreg_tail.nsg13_lv_pmos[vds] - @n.xctia.xota.xreg_tail.nsg13_lv_pmos[vdss]
let m_regd_tail = @n.xctia.xota.xregd_tail.nsg13_lv_pmos[vds] - @n.xctia.xota.xregd_tail.nsg13_lv_pmos[vdss]
let m_sink = @n.xctia.xota.xsink_out.nsg13_lv_nmos[vds] - @n.xctia.xota.xsink_out.nsg13_lv_nmos[vdss]
let m_cascode_n = @n.xctia.xota.xcasn_out.nsg13_lv_nmos[vds] - @n.xctia.xota.xcasn_out.nsg13_lv_nmos[vdss]
let m_cascode_p = @n.xctia.xota.xcasp_out.nsg13_lv_pmos[vds] - @n.xctia.xota.xcasp_out.nsg13_lv_pmos[vdss]
let m_load = @n.xctia.xota.xload_out.nsg13_lv_pmos[vds] - @n.xctia.xota.xload_out.nsg13_lv_pmos[vdss]
let margin = min(m_tail, m_reg_tail)
let margin = min(margin, min(m_regd_tail, m_sink))
let margin = min(margin, min(m_cascode_n, m_cascode_p))
let margin = min(margin, m_load)
let margin_mv = 1000 * margin
let tail_mv = 1000 * m_tail
let reg_tail_mv = 1000 * min(m_reg_tail, m_regd_tail)
let sink_mv = 1000 * m_sink
let cascode_n_mv = 1000 * m_cascode_n
let cascode_p_mv = 1000 * m_cascode_p
let load_mv = 1000 * m_load
echo "tail_mv = $&tail_mv"
echo "reg_tail_mv = $&reg_tail_mv"
echo "sink_mv = $&sink_mv"
echo "cascode_n_mv = $&cascode_n_mv"
echo "cascode_p_mv = $&cascode_p_mv"
echo "load_mv = $&load_mv"
echo "margin_mv = $&margin_mv"
let r_mode_cs = 1 / @n.xctia.xmode_cs.nsg13_lv_nmos[gds]
set r_mode_cs_value = $&r_mode_cs
let reset_off_ns = 1e9 * @n.xctia.xrst.nsg13_lv_nmos[gds]
echo "reset_off_ns = $&reset_off_ns"

ac dec 40 1 3g
let ota_gain_db = db(v(out) / (v(xctia.vref_hold) - v(xctia.x)))
let a0_db = -1e30
meas ac a0_db find ota_gain_db at=1
if a0_db < -1e29
  echo "stability: no OTA gain"
  quit 1
end
echo "a0_db = $&a0_db"
let t_amp = (v(xctia.x) / v(xctia.vref_hold)) / (1 - v(xctia.x) / v(xctia.vref_hold))
let t_amp_db = db(t_amp)
let t_amp_ph = 180 / pi * cph(t_amp)
let f_amp = 1e30
let low_amp = -1e30
meas ac f_amp when t_amp_db=0 fall=1
meas ac low_amp find t_amp_db at=10k
if f_amp > 1e29 or low_amp < 10
  echo "stability: the amplifying loop does not cross unity"
  quit 1
end
meas ac ph_amp find t_amp_ph at=f_amp
let pm_amp = 180 + ph_amp
let f_amp_mhz = f_amp / 1e6
echo "f_amp_mhz = $&f_amp_mhz"
echo "pm_amp_deg = $&pm_amp"
set pm_amp_value = $&pm_amp

* amplifying loop, test mode
alter vinj dc=$supply_level
alter vinjb dc=0
op
if abs(v(out) - v(xctia.x)) > 1m or abs(v(out) - v(vref)) > 30m
  echo "stability: test-mode operating point failed"
  quit 1
end
let r_mode_inj = 1 / @n.xctia.xmode_inj.nsg13_lv_nmos[gds]
let mode_switch_ohm = max($r_mode_cs_value, r_mode_inj)
echo "mode_switch_ohm = $&mode_switch_ohm"
ac dec 40 1 3g
let t_test = (v(xctia.x) / v(xctia.vref_hold)) / (1 - v(xctia.x) / v(xctia.vref_hold))
let t_test_db = db(t_test)
let t_test_ph = 180 / pi * cph(t_test)
let f_test = 1e30
let low_test = -1e30
meas ac f_test when t_test_db=0 fall=1
meas ac low_test find t_test_db at=10k
if f_test > 1e29 or low_test < 10
  echo "stability: the test-mode loop does not cross unity"
  quit 1
end
meas ac ph_test find t_test_ph at=f_test
let pm_test = 180 + ph_test
echo "pm_test_deg = $&pm_test"

let pm_deg = min($pm_reset_value, min($pm_amp_value, pm_test))
echo "pm_deg = $&pm_deg"
.endc

.end
