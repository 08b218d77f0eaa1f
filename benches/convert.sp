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

.save v(dout)

.control
tran 1n 106u uic
wrdata dout.txt v(dout)
.endc

.end
