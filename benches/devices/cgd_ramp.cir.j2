sg13_lv_nmos unit device at {{ corner.name }}: gate charge under a drain ramp

{{ corner.model_lines() }}

* The gate source holds the bias, so the charge the drain ramp pulls through it is Cgd times the step.
vg g 0 {{ bias }}
vd d 0 pwl(0 {{ vds - ramp / 2 }} {{ start }} {{ vds - ramp / 2 }} {{ stop }} {{ vds + ramp / 2 }} {{ end }} {{ vds + ramp / 2 }})
x d g 0 0 {{ unit.instance() }}

.control
set num_threads=1
tran {{ step }} {{ end }} 0 {{ step }}
linearize
write ramp.raw v(d) i(vg)
.endc

.end
