sg13_lv_nmos unit device at {{ corner.name }}: two-port Y-parameters at the class-B bias

{{ corner.model_lines() }}

* GATE EXCITED
vg_one g_one 0 {{ bias }} ac 1
vd_one d_one 0 {{ vds }} ac 0
x_one d_one g_one 0 0 {{ unit.instance() }}

* DRAIN EXCITED
vg_two g_two 0 {{ bias }} ac 0
vd_two d_two 0 {{ vds }} ac 1
x_two d_two g_two 0 0 {{ unit.instance() }}

.control
set num_threads=1
op
* PSP reports the intrinsic cgd and the overlap cgdol apart.
let cgd_intrinsic = @n.x_one.nsg13_lv_nmos[cgd]
let cgd_overlap = @n.x_one.nsg13_lv_nmos[cgdol]
write op.raw cgd_intrinsic cgd_overlap i(vd_one)
ac lin 1 {{ low_frequency }} {{ low_frequency }}
write low.raw i(vg_one) i(vd_one) i(vg_two) i(vd_two)
ac lin 1 {{ frequency }} {{ frequency }}
write f0.raw i(vg_one) i(vd_one) i(vg_two) i(vd_two)
.endc

.end
