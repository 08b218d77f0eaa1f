Quantizer alone with a model of the read bank

.include benches/pins.inc
.include benches/timing.inc
.include cells/qcore.sp
.include cells/quantizer.sp

* probe step on the hold pair
.param step_probe = 2m
.param vthp_on = {vthcm_pin + vthdiff_pin/2}
.param vthn_on = {vthcm_pin - vthdiff_pin/2}

* supply, the quantizer's own current through vsense
vdd vdd 0 {vdd}
vsense vdd vddq 0

* channel bias, its OTA outputs unloaded
* The preamp units follow the bias block's constant-gm cell, as in the channel.
iibias vdd ibias {ibias_pin}
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias

* reference pin
vvref vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}

* threshold pins, reversed in the third period to measure the aux pair
vvthp vthp_src 0 pwl(0 {vthp_on} 2.0u {vthp_on} 2.001u {vthn_on})
vvthn vthn_src 0 pwl(0 {vthn_on} 2.0u {vthn_on} 2.001u {vthp_on})
rvthp vthp_src vthp {ranalog}
rvthn vthn_src vthn {ranalog}

* read bank model
* Chs and Chr are loaded from bench levels until 45 ns and read from 62 ns, after CLR. Both
* switches start closed so that the operating point sees no floating input.
vhs hs_src 0 pwl(0 {vref_pin} 1.0u {vref_pin} 1.001u {vref_pin + step_probe} 2.0u {vref_pin + step_probe} 2.001u {vref_pin})
vhr hr_src 0 {vref_pin}
vfill fill_src 0 pulse({vdd} 0 45n {tedge} {tedge} 955n 1u)
vread read_src 0 pulse({vdd} 0 0 {tedge} {tedge} 61n 1u)
rfill fill_src fill {rlogic}
rread read_src read {rlogic}
xfills hs fill hs_src 0 sg13_lv_nmos w=2u l=0.13u
xfillr hr fill hr_src 0 sg13_lv_nmos w=2u l=0.13u
chs hs 0 1.2p
chr hr 0 1.2p
xreads inp read hs 0 sg13_lv_nmos w=2u l=0.13u
xreadr inn read hr 0 sg13_lv_nmos w=2u l=0.13u

xq vddq 0 inp inn vref clr strobe vthp vthn vbpre dout quantizer

* next stage
xdoutload doutb dout vdd 0 sg13g2_inv_1

.save v(inp) v(inn) v(xq.xcore.pre1p) v(xq.xcore.pre1n) v(xq.xcore.pre2p) v(xq.xcore.pre2n)
.save v(vthp) v(vthn) v(vthp_src) v(vthn_src) v(hr_src) v(hs_src) v(dout) v(vdd) i(vsense)
.save @n.xq.xcore.xpre1.xtail.nsg13_lv_pmos[vds] @n.xq.xcore.xpre1.xtail.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xtailm.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xtailm.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xtaila.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xtaila.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre1.xinp1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre1.xinp1.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre1.xinn1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre1.xinn1.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xinp1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xinp1.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xinn1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xinn1.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xthp1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xthp1.nsg13_lv_pmos[vdss]
.save @n.xq.xcore.xpre2.xthn1.nsg13_lv_pmos[vds] @n.xq.xcore.xpre2.xthn1.nsg13_lv_pmos[vdss]

.control
* samples on a 0.5 ns grid: 770 ns settled, 700 ns for the settling check, 960 ns for DOUT
let grid = 0.5e-9

* periods: no step, probe step, no step with the threshold reversed
tran 0.5n 3u
linearize
let vdd_run = v(vdd)[0]
let vref_level = v(hr_src)[0]
let in_diff = v(inp) - v(inn)
let pre1_diff = v(xq.xcore.pre1p) - v(xq.xcore.pre1n)
let pre2_diff = v(xq.xcore.pre2p) - v(xq.xcore.pre2n)
let th_diff = v(vthp) - v(vthn)
let step_probe_run = v(hs_src)[1500e-9/grid] - v(hs_src)[500e-9/grid]
let i1 = 770e-9/grid
let i2 = 1770e-9/grid
let i3 = 2770e-9/grid
let j1 = 700e-9/grid
let j2 = 1700e-9/grid

* gains from the probe step, the aux pair from the reversed threshold
let alpha = (in_diff[i2] - in_diff[i1])/step_probe_run
let a1 = (pre1_diff[i2] - pre1_diff[i1])/(in_diff[i2] - in_diff[i1])
let a2 = (pre2_diff[i2] - pre2_diff[i1])/(pre1_diff[i2] - pre1_diff[i1])
let pre2_drift = abs((pre2_diff[i2] - pre2_diff[i1]) - (pre2_diff[j2] - pre2_diff[j1]))
let ratio = (pre2_diff[i3] - pre2_diff[i1] - a2*(pre1_diff[i3] - pre1_diff[i1]))/(a2*(th_diff[i1] - th_diff[i3]))
let dout1 = v(dout)[960e-9/grid]
let dout3 = v(dout)[2960e-9/grid]
let power = mean(i(vsense)[0,1999])*vdd_run

* headroom at 770 ns of the first period, -1 V for a device that can't be read
let margin = 1
let headroom = -1
let headroom = @n.xq.xcore.xpre1.xtail.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre1.xtail.nsg13_lv_pmos[vdss][i1]
if headroom < margin
  let margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xtailm.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xtailm.nsg13_lv_pmos[vdss][i1]
if headroom < margin
  let margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xtaila.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xtaila.nsg13_lv_pmos[vdss][i1]
if headroom < margin
  let margin = headroom
end
let pair_margin = 1
let headroom = -1
let headroom = @n.xq.xcore.xpre1.xinp1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre1.xinp1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre1.xinn1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre1.xinn1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xinp1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xinp1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xinn1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xinn1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xthp1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xthp1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end
let headroom = -1
let headroom = @n.xq.xcore.xpre2.xthn1.nsg13_lv_pmos[vds][i1] - @n.xq.xcore.xpre2.xthn1.nsg13_lv_pmos[vdss][i1]
if headroom < pair_margin
  let pair_margin = headroom
end

let chain_ok = 0
if (step_probe_run > 1e-3) & (alpha > 0.2) & (alpha < 1) & (a1 > 1) & (a2 > 1) & (pre2_drift < 0.01*abs(pre2_diff[i2] - pre2_diff[i1]))
  let chain_ok = 1
end
let polarity_ok = 0
if (dout1 < 0.1*vdd_run) & (dout3 > 0.9*vdd_run) & (ratio > 0.5) & (ratio < 2)
  let polarity_ok = 1
end

if chain_ok
  echo alpha = $&alpha
  echo a1 = $&a1
  echo a2 = $&a2
end
if chain_ok & polarity_ok
  let vth_in = th_diff[i1]*ratio/(alpha*a1*10)
  let vth_in_uv = 1e6*vth_in
  let margin_mv = 1e3*margin
  let pair_margin_mv = 1e3*pair_margin
  echo gm_ratio = $&ratio
  echo vth_in_uv = $&vth_in_uv
  echo margin_mv = $&margin_mv
  echo pair_margin_mv = $&pair_margin_mv
  if power > 0
    let power_uw = 1e6*power
    echo power_uw = $&power_uw
  end
end

* decisions 60 uV below, above and below the threshold, referred to the CTIA input
if chain_ok & polarity_ok
  let level_low = vref_level + 10*(vth_in - 60e-6)
  let level_high = vref_level + 10*(vth_in + 60e-6)
  let thp_level = v(vthp_src)[0]
  let thn_level = v(vthn_src)[0]
  set vdd_keep = $&vdd_run
  set low_keep = $&level_low
  set high_keep = $&level_high
  reset
  alter @vhs[pwl] = [ 0 $&level_low 1u $&level_low 1.001u $&level_high 2u $&level_high 2.001u $&level_low ]
  alter @vvthp[pwl] = [ 0 $&thp_level 3u $&thp_level ]
  alter @vvthn[pwl] = [ 0 $&thn_level 3u $&thn_level ]
  tran 0.5n 3u
  linearize v(dout) v(hs_src) v(inp) v(inn)
  let in_diff = v(inp) - v(inn)
  let applied_ok = 0
  if (abs(v(hs_src)[500e-9/grid] - $low_keep) < 1e-9) & (abs(v(hs_src)[1500e-9/grid] - $high_keep) < 1e-9)
    let applied_ok = 1
  end
  let dout_low_ok = 0
  if applied_ok & (v(dout)[960e-9/grid] < 0.1*$vdd_keep) & (v(dout)[2960e-9/grid] < 0.1*$vdd_keep)
    let dout_low_ok = 1
  end
  let dout_high_ok = 0
  if applied_ok & (v(dout)[1960e-9/grid] > 0.9*$vdd_keep)
    let dout_high_ok = 1
  end
  echo dout_low_ok = $&dout_low_ok
  echo dout_high_ok = $&dout_high_ok

* what the high step leaves on the next, equal, low step
  let step_seen = in_diff[1770e-9/grid] - in_diff[770e-9/grid]
  if applied_ok & (step_seen > 0)
    let carry_pct = 100*(in_diff[2770e-9/grid] - in_diff[770e-9/grid])/step_seen
    echo carry_pct = $&carry_pct
  end

* clear time constant: time from CLR's rise until the high step has fallen to 1/e
  let k0 = 2000e-9/grid
  let k = k0
  while (in_diff[k] > in_diff[k0]/2.718) & (k < k0 + 120)
    let k = k + 1
  end
  if applied_ok & (in_diff[k0] > 0) & (k < k0 + 120)
    let clear_tau_ns = (k - k0)*grid*1e9
    echo clear_tau_ns = $&clear_tau_ns
  end
end
.endc

.end
