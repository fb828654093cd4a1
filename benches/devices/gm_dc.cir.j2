sg13_lv_nmos unit device at {{ corner.name }}: drain current either side of the class-B bias

{{ corner.model_lines() }}

vg g 0 {{ bias }}
vd d 0 {{ vds }}
x d g 0 0 {{ unit.instance() }}

.control
set num_threads=1
dc vg {{ bias - gate_step }} {{ bias + gate_step }} {{ gate_step }}
write gm_dc.raw v(g) i(vd)
.endc

.end
