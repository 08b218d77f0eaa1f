* Enaquil timing bus, one period of 1 us on a 20 ns grid
* Each phase is a 1 ns edge source behind rlogic; BANK toggles every period at 20 ns.
* Pulse widths count from the start of the rising edge to the start of the falling edge.

vclr   clr_src    0 pulse(0 {vdd} 0    {tedge} {tedge} 60n  1u)
vbank  bank_src   0 pulse(0 {vdd} 20n  {tedge} {tedge} 1u   2u)
vrst   rst_src    0 pulse(0 {vdd} 40n  {tedge} {tedge} 120n 1u)
vshr   shr_src    0 pulse(0 {vdd} 40n  {tedge} {tedge} 420n 1u)
vshs   shs_src    0 pulse(0 {vdd} 480n {tedge} {tedge} 460n 1u)
vstrb  strobe_src 0 pulse(0 {vdd} 780n {tedge} {tedge} 80n  1u)

rclr   clr_src    clr    {rlogic}
rbank  bank_src   bank   {rlogic}
rrst   rst_src    rst    {rlogic}
rshr   shr_src    shr    {rlogic}
rshs   shs_src    shs    {rlogic}
rstrb  strobe_src strobe {rlogic}

* bus lines, about a row of channels long
cbus_clr clr 0 500f
cbus_bank bank 0 500f
cbus_rst rst 0 500f
cbus_shr shr 0 500f
cbus_shs shs 0 500f
cbus_strobe strobe 0 500f
