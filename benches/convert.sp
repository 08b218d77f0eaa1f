Enaquil convert: four flush periods, then 100 jot steps of 0, 1 and 2 e-

.include benches/pins.inc
.include benches/timing.inc
.include benches/convert_jot.inc
.include benches/channel.inc

* The run starts at power-up: the operating point of the whole channel does not converge
* reliably with the reset open, and the flush periods exist for exactly this start.
vsupply vdd_src 0 pwl(0 0 100n {vdd})

* normal mode
vinj inj_src 0 0
rinj inj_src inj {rlogic}
vistep istep_src 0 0
ristep istep_src istep {rlogic}

.save v(dout) v(xenaquil.xchannel.xbank.hold_ra) v(xenaquil.xchannel.xbank.hold_sa) v(xenaquil.xchannel.xbank.hold_rb) v(xenaquil.xchannel.xbank.hold_sb)

.control
* Trapezoidal steps of at most 10 ns, damped with xmu=0.4, because the pure rule kept picosecond
* modes at the logic pins ringing until the step control gave up. reltol 1e-3 throughout stops at
* power-up or at STROBE. Each jot's CDS result stays within 1 uV of the gear run with 1 ns steps.
* The bench runs at reltol 1e-3 from 900 ns on, except from 775 to 900 ns of each period, which run
* with gear at 1e-4, and repeats the run with the settings here where that stops.
option method=trap xmu=0.4
tran 1n 106u 0 10n uic
wrdata dout.txt v(dout)
wrdata holds.txt v(xenaquil.xchannel.xbank.hold_ra) v(xenaquil.xchannel.xbank.hold_sa) v(xenaquil.xchannel.xbank.hold_rb) v(xenaquil.xchannel.xbank.hold_sb)
.endc

.end
