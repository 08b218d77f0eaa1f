* CDS error from jot reset-level moves through a slow source

.include benches/pins.inc
.include cells/ctia.sp

* An in-pixel follower at about 1 uA on a column line
.param source_rs = 30k
.param source_c = 0.5p

* supplies and analog pins
vdd vdd 0 {vdd}
ibias vdd ibias {ibias_pin}
vref_src vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}
vinjh_src vinjh_src 0 {vinjh_pin}
rvinjh vinjh_src vinjh {ranalog}
vinjl_src vinjl_src 0 {vinjl_pin}
rvinjl vinjl_src vinjl {ranalog}

* Zero-electron jots whose reset level moves at 50 ns, as in the convert bench's pattern. Bank A fills
* in even periods and bank B in odd ones. Periods 1 and 2 hold the level and give each bank's
* reference, the rest move it by +150, -150, -150, +150, +50 and -100 mV.
vjot_src jot_src 0 pwl(0 0.70 3050n 0.70 3055n 0.85 4050n 0.85 4055n 0.70 5050n 0.70 5055n 0.55
+ 6050n 0.55 6055n 0.70 7050n 0.70 7055n 0.75 8050n 0.75 8055n 0.65)
rjot jot_src jot {source_rs}
cjot jot 0 {source_c}

* Phases on the timing bus's grid. The run starts inside CLR, RST and bank A's SHR, so the operating
* point has the reset loop closed.
vclr   clr_src   0 pulse({vdd} 0 60n {tedge} {tedge} 939n 1u)
vrst   rst_src   0 pulse({vdd} 0 160n {tedge} {tedge} 879n 1u)
vrstb  rstb_src  0 pulse(0 {vdd} 160n {tedge} {tedge} 879n 1u)
vshra  shra_src  0 pulse({vdd} 0 460n {tedge} {tedge} 1579n 2u)
vshsa  shsa_src  0 pulse(0 {vdd} 480n {tedge} {tedge} 460n 2u)
vshrb  shrb_src  0 pulse(0 {vdd} 1040n {tedge} {tedge} 420n 2u)
vshsb  shsb_src  0 pulse(0 {vdd} 1480n {tedge} {tedge} 460n 2u)
vrda   rda_src   0 pulse(0 {vdd} 1062n {tedge} {tedge} 937n 2u)
vrdb   rdb_src   0 pulse(0 {vdd} 62n {tedge} {tedge} 937n 2u)
vlow   low_src   0 0
vhigh  high_src  0 {vdd}
rclr clr_src clr {rlogic}
rrst rst_src rst {rlogic}
rrstb rstb_src rstb {rlogic}
rshra shra_src shra {rlogic}
rshsa shsa_src shsa {rlogic}
rshrb shrb_src shrb {rlogic}
rshsb shsb_src shsb {rlogic}
rrda rda_src rda {rlogic}
rrdb rdb_src rdb {rlogic}
rlow low_src low {rlogic}
rhigh high_src high {rlogic}

* channel under test, normal mode
xbias vdd 0 ibias vbp vbpc vbn vbnc vbpre bias
xctia vdd 0 jot vref vinjh vinjl clr rst rstb low high low high out vbp vbpc vbn vbnc ctia
xbank vdd 0 out shra shsa shrb shsb rda rdb outp outn cds_bank

* quantizer input stand-in, about 1 pF with its clear switches to VREF
cqp outp 0 1p
cqn outn 0 1p
xclrp outp clr vref 0 sg13_lv_nmos w=1u l=0.13u
xclrn outn clr vref 0 sg13_lv_nmos w=1u l=0.13u

* The operating point converges with the reset closed, these levels and 1 pA/V from every node to ground.
.nodeset v(xctia.x)={vref_pin} v(out)={vref_pin} v(xctia.vref_hold)={vref_pin}
.option rshunt=1e12

.control
save xbank.hold_ra xbank.hold_sa xbank.hold_rb xbank.hold_sb jot
tran 0.5n 9000n 0 2n

* each period's CDS result at the CTIA input, read at 980 ns before its bank is read
let moves = vector(9) * 0
let moves[3] = 150
let moves[4] = -150
let moves[5] = -150
let moves[6] = 150
let moves[7] = 50
let moves[8] = -100
let cds = vector(9) * 0
let period = 0
while period < 9
  let t = period * 1u + 980n
  let hold_r = 1e30
  let hold_s = 1e30
  if period % 2 = 0
    meas tran hold_r find v(xbank.hold_ra) at=$&t
    meas tran hold_s find v(xbank.hold_sa) at=$&t
  else
    meas tran hold_r find v(xbank.hold_rb) at=$&t
    meas tran hold_s find v(xbank.hold_sb) at=$&t
  end
  if hold_r > 1e29 or hold_s > 1e29
    echo "jot_source: a hold measure did not run"
    quit 1
  end
  let cds[period] = 1e6 * (hold_s - hold_r) / 10
  let period = period + 1
end

* The source must have settled on each level by the next move, or the references mean nothing.
let jot_end = 1e30
meas tran jot_end find v(jot) at=8990n
if abs(jot_end - 0.65) > 1m
  echo "jot_source: the jot did not reach its last level"
  quit 1
end

* each moved jot against its own bank's reference (period 2 for bank A, 1 for bank B)
let reference_a_uv = cds[2]
let reference_b_uv = cds[1]
let worst = 0
let period = 3
while period < 9
  let reference = reference_b_uv
  if period % 2 = 0
    let reference = reference_a_uv
  end
  let move = moves[period]
  let error = cds[period] - reference
  let per_mv = abs(error / move)
  echo "move $&move mV, CDS error $&error uV"
  if per_mv > worst
    let worst = per_mv
  end
  let period = period + 1
end
echo "reference_a_uv = $&reference_a_uv"
echo "reference_b_uv = $&reference_b_uv"
echo "error_uv_per_mv = $&worst"
.endc

.end
