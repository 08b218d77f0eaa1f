Enaquil power-up: supply ramp, four flush periods, then eight conversions

.include benches/pins.inc
.include benches/timing.inc
.include benches/channel.inc

* supply from 0 V over the first period; the timing bus runs from the start
vsupply vdd_src 0 pwl(0 0 1u {vdd})

* jot: reset level 0.7 V, electrons 2 0 1 2 1 0 0 2 in periods 4 to 11
vjot jot_src 0 pwl(0n 0.700000 4480n 0.700000 4481n 0.699320 5050n 0.699320 5055n 0.700000
+ 6480n 0.700000 6481n 0.699660 7050n 0.699660 7055n 0.700000
+ 7480n 0.700000 7481n 0.699320 8050n 0.699320 8055n 0.700000
+ 8480n 0.700000 8481n 0.699660 9050n 0.699660 9055n 0.700000
+ 11480n 0.700000 11481n 0.699320 12050n 0.699320 12055n 0.700000)

* normal mode
vinj inj_src 0 0
rinj inj_src inj {rlogic}
vistep istep_src 0 0
ristep istep_src istep {rlogic}

.save v(dout) v(vdd_src)

.control
* step settings of the convert bench, and its decision windows
option method=trap xmu=0.4
tran 1n 14u 0 10n uic

* flush periods 0 to 3 carry 0 e- and are read at p + 2 us + 360 ns
compose electrons values 0 0 0 0 2 0 1 2 1 0 0 2
let supply = v(vdd_src)[length(v(vdd_src)) - 1]
let wrong = 0
let flush_wrong = 0
let index = 0
while index < 12
  let tread = (index + 2) * 1u + 360n
  let level = -1
  meas tran level find v(dout) at=$&tread
  let want = electrons[index] gt 0
  let good = 0
  if want and (level > 0.9 * supply)
    let good = 1
  end
  if (not want) and (level >= 0) and (level < 0.1 * supply)
    let good = 1
  end
  if good = 0
    if index < 4
      let flush_wrong = flush_wrong + 1
    else
      let wrong = wrong + 1
    end
  end
  let index = index + 1
end
echo "flush_wrong = $&flush_wrong"
echo "wrong = $&wrong"
.endc

.end
