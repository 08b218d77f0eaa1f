* Quantizer core decisions at a small input of each sign, with its gain and offset

.include benches/pins.inc
.include cells/qcore.sp

* differential input at the core, 0.3 mV is about 55 uV at the CTIA input
.param step_in = 0.3m
.csparam step_in = {step_in}

* supply
vdd vdd 0 {vdd}

* preamp bias, one unit device as diode at the bias block's 2.5 uA
ipre vbpre 0 2.5u
xpred vbpre vbpre vdd vdd sg13_lv_pmos w=2u l=2u

* inputs around VREF: +, -, -, + in four periods, each settling for 780 ns before the strobe
.param hi = {vref_pin + step_in/2}
.param lo = {vref_pin - step_in/2}
vinp_src inp_src 0 pwl(0 {hi} 1u {hi} 1.001u {lo} 3u {lo} 3.001u {hi})
vinn_src inn_src 0 pwl(0 {lo} 1u {lo} 1.001u {hi} 3u {hi} 3.001u {lo})
rinp inp_src inp {ranalog}
rinn inn_src inn {ranalog}

* threshold pair at zero threshold
vthp thp 0 {vthcm_pin}
vthn thn 0 {vthcm_pin}

* strobe as on the timing bus
vclk clk_src 0 pulse(0 {vdd} 780n {tedge} {tedge} 80n 1u)
rclk clk_src clk {rlogic}

xdut vdd 0 inp inn thp thn clk outp outn vbpre qcore

* next stage, about one inverter input each
cloadp outp 0 3f
cloadn outn 0 3f

.save v(inp) v(inn) v(xdut.pre2p) v(xdut.pre2n) v(outp) v(outn) v(vdd)

.control
tran 0.5n 4u
linearize
let grid = 0.5e-9
let vdd_run = v(vdd)[0]
let in_diff = v(inp) - v(inn)
let pre2_diff = v(xdut.pre2p) - v(xdut.pre2n)
let out_diff = v(outp) - v(outn)

* settled levels 770 ns into the first two periods, and 700 ns for the settling check
let a = 770e-9/grid
let b = 1770e-9/grid
let in_step = in_diff[a] - in_diff[b]
let pre2_step = pre2_diff[a] - pre2_diff[b]
let drift = abs(pre2_diff[a] - pre2_diff[700e-9/grid]) + abs(pre2_diff[b] - pre2_diff[1700e-9/grid])
if (in_step > 1.8*step_in) & (drift < 0.01*abs(pre2_step))
  let gain = pre2_step/in_step
  let offset_uv = -1e6*(pre2_diff[a] + pre2_diff[b])/(2*gain)
  echo gain = $&gain
  echo offset_uv = $&offset_uv
end

* decisions 60 ns after the strobe rises; a level short of the rails counts as wrong
let right = 0
let sign = vector(4)
let sign[0] = 1
let sign[1] = -1
let sign[2] = -1
let sign[3] = 1
let k = 0
while k < 4
  let t = (k*1e-6 + 840e-9)/grid
  let seen = in_diff[(k*1e-6 + 770e-9)/grid]*sign[k]
  if (seen > 0.9*step_in) & (out_diff[t]*sign[k] > 0.9*vdd_run)
    let right = right + 1
  end
  let k = k + 1
end
echo right = $&right
.endc

.end
