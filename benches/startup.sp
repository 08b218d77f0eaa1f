* Bias start-up under a supply ramp

.include benches/pins.inc

.param t_ramp_start = 1u
.param ramp_length = {ramp_us}
.param t_ramp_end = {t_ramp_start + ramp_length * 1u}
.param t_stop = {t_ramp_end + 10u}

* Two bias blocks with the same loads. The first is powered by the ramp, the
* second from the DC operating point, for the reference current.
vdd_ramp vdd_ramp 0 pwl(0 0 {t_ramp_start} 0 {t_ramp_end} {vdd})
vdd_on vdd_on 0 {vdd}

.subckt startup_load vdd unit_drain
ibias vdd ibias pwl(0 0 {t_ramp_start} 0 {t_ramp_end} {ibias_pin})
vref vref 0 pwl(0 0 {t_ramp_start} 0 {t_ramp_end} {vref_pin})
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xunit unit_drain vbpre vdd vdd sg13_lv_pmos w=2u l=2u
xtails tail_drain vbpre vdd vdd sg13_lv_pmos w=2u l=2u m=11
vtails tail_drain 0 0
xota vdd 0 vref out out vbp vbpc vbn vbnc ctia_ota
.ends startup_load

xramp vdd_ramp unit_ramp startup_load
vunit_ramp unit_ramp 0 0
xon vdd_on unit_on startup_load
vunit_on unit_on 0 0

.tran 10n {t_stop} 0 20n

.control
save i(vunit_ramp) i(vunit_on) vdd_ramp vdd_on
run
let t_stop = time[length(time) - 1]
let supply = v(vdd_on)
let supply_top = 0.999 * supply[0]
let t_ramp_end = 1e30
meas tran t_ramp_end when v(vdd_ramp)=supply_top cross=1
if t_ramp_end > 1e29
  echo "startup: supply ramp not found"
  quit 1
end
let t_window = t_stop - 1u
set t_window_value = $&t_window
set t_stop_value = $&t_stop
let i_ramp = i(vunit_ramp)
let i_on = i(vunit_on)
let final_ramp = 1e30
let final_on = 1e30
meas tran final_ramp avg i_ramp from=$t_window_value to=$t_stop_value
meas tran final_on avg i_on from=$t_window_value to=$t_stop_value
if final_ramp > 1e29 or final_on > 1e29
  echo "startup: a measure did not run"
  quit 1
end
let unit_ua = 1e6 * final_on
echo "unit_ua = $&unit_ua"

* A dead reference cell gives a failing ratio.
if final_on < 1u or final_on > 5u
  echo "startup: reference cell outside 1 to 5 uA"
  echo "current_ratio = 0"
  quit 1
end
let current_ratio = final_ramp / final_on
echo "current_ratio = $&current_ratio"

* last time the current is outside 2 % of its final value
* ngspice reads > in a let line as a redirection to a file, so the comparison is gt.
let outside = abs(i_ramp - final_ramp) gt (0.02 * abs(final_ramp))
let t_last = vecmax(time * outside)
let settle_us = max(0, (t_last - t_ramp_end) * 1e6)
echo "settle_us = $&settle_us"
.endc

.end
