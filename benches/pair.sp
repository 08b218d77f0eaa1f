* Input offset of one preamp 1 pair, for the per-device mismatch coefficient

.include benches/pins.inc

* Each side is two separate halves, as drawn, so every half draws its own mismatch.
* Gate B is swept across gate A, and the offset is where both sides carry the same current.
vdd vdd 0 {vdd}
itail vdd tail 15u
vgate_a gate_a 0 {vref_pin}
vgate_b gate_b 0 {vref_pin}
xa1 drain_a gate_a tail tail sg13_lv_pmos w=64u l=1u ng=8
xa2 drain_a gate_a tail tail sg13_lv_pmos w=64u l=1u ng=8
xb1 drain_b gate_b tail tail sg13_lv_pmos w=64u l=1u ng=8
xb2 drain_b gate_b tail tail sg13_lv_pmos w=64u l=1u ng=8

* drains at the preamp output level
vsense_a drain_a out_level 0
vsense_b drain_b out_level 0
vout out_level 0 0.23

.control
op
let low = v(gate_a) - 3m
let high = v(gate_a) + 3m
set center_value = $&v(gate_a)
set low_value = $&low
set high_value = $&high
dc vgate_b $low_value $high_value 20u
let imbalance = i(vsense_a) - i(vsense_b)
let crossing = 1e30
meas dc crossing when imbalance=0 cross=1
if crossing > 1e29
  echo "pair: no balance within 3 mV"
  quit 1
end
let offset_uv = 1e6 * (crossing - $center_value)
echo "offset_uv = $&offset_uv"
.endc

.end
