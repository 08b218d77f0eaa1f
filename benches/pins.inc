* Enaquil pin settings shared by the benches

* analog pins
.param vref_pin = 0.33
.param ibias_pin = 5u
.param vinj_pin = 0.30
.param vinjh_pin = {vinj_pin}
.param vinjl_pin = {vinj_pin}
.param vthcm_pin = 0.30
.param vthdiff_pin = 6.16m

* jot model: 340 uV/e- behind 10 kohm and 200 fF
.param jot_uv_per_e = 340u
.param jot_rs = 10k
.param jot_c = 200f

* pin drivers
.param rlogic = 200
.param ranalog = 1k
.param tedge = 1n
