Enaquil power: flush, then ten conversions that must all be correct

.include benches/pins.inc
.include benches/timing.inc
.include benches/channel.inc

* The run starts at power-up: the operating point of the whole channel does not converge
* reliably with the reset open, and the flush periods exist for exactly this start.
vsupply vdd_src 0 pwl(0 0 100n {vdd})

* jot: reset level 0.7 V, electrons 1 0 2 0 1 2 2 0 1 0 in periods 4 to 13
vjot jot_src 0 pwl(0n 0.700000 4480n 0.700000 4481n 0.699660 5050n 0.699660 5055n 0.700000
+ 6480n 0.700000 6481n 0.699320 7050n 0.699320 7055n 0.700000
+ 8480n 0.700000 8481n 0.699660 9050n 0.699660 9055n 0.700000
+ 9480n 0.700000 9481n 0.699320 10050n 0.699320 10055n 0.700000
+ 10480n 0.700000 10481n 0.699320 11050n 0.699320 11055n 0.700000
+ 12480n 0.700000 12481n 0.699660 13050n 0.699660 13055n 0.700000)

* normal mode
vinj inj_src 0 0
rinj inj_src inj {rlogic}
vistep istep_src 0 0
ristep istep_src istep {rlogic}

.save v(dout) i(vsupply) i(vvref) v(vdd_src) v(jot) v(xenaquil.xchannel.ctia_out) v(xenaquil.xchannel.read_p) v(xenaquil.xchannel.read_n)

.control
* step settings of the convert bench
option method=trap xmu=0.4
tran 1n 16u 0 10n uic
wrdata waves.txt v(jot) v(xenaquil.xchannel.ctia_out) v(xenaquil.xchannel.read_p) v(xenaquil.xchannel.read_n) v(dout)

* conversions: period p is read at p + 2 us + 360 ns
compose electrons values 1 0 2 0 1 2 2 0 1 0
let supply = v(vdd_src)[length(v(vdd_src)) - 1]
let correct = 0
let index = 0
while index < 10
  let tread = (index + 6) * 1u + 360n
  let level = -1
  meas tran level find v(dout) at=$&tread
  let want = electrons[index] gt 0
  if want and (level > 0.9 * supply)
    let correct = correct + 1
  end
  if (not want) and (level >= 0) and (level < 0.1 * supply)
    let correct = correct + 1
  end
  let index = index + 1
end
echo "conversions_correct = $&correct"

* average supply power over the ten conversion periods
meas tran supply_charge integ i(vsupply) from=4u to=14u
let power_uw = -supply_charge * supply / 10u * 1e6

* average current into the VREF pin over the same periods
let vref_charge = 1e30
meas tran vref_charge integ i(vvref) from=4u to=14u
if abs(vref_charge) > 1e29
  echo "power: the VREF measure did not run"
  quit 1
end
let vref_na = abs(vref_charge) / 10u * 1e9

if correct = 10
  echo "power_uw = $&power_uw"
  echo "vref_na = $&vref_na"
else
  echo "power not printed: $&correct of 10 conversions correct"
end
.endc

.end
