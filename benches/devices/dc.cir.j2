sg13_lv_nmos unit device at {{ corner.name }}: transfer sweep, on-resistance and saturation current

{{ corner.model_lines() }}

* TRANSFER SWEEP AT LOW VDS
vg_sweep g_sweep 0 0
vd_sweep d_sweep 0 {{ vds_linear }}
x_sweep d_sweep g_sweep 0 0 {{ unit.instance() }}

* ON-RESISTANCE
vg_ron g_ron 0 {{ corner.vdd }}
vd_ron d_ron 0 {{ vds_ron }}
x_ron d_ron g_ron 0 0 {{ unit.instance() }}

* SATURATION CURRENT
vg_sat g_sat 0 {{ corner.vdd }}
vd_sat d_sat 0 {{ corner.vdd }}
x_sat d_sat g_sat 0 0 {{ unit.instance() }}

.control
set num_threads=1
op
write drive.raw i(vd_ron) i(vd_sat)
dc vg_sweep 0 {{ corner.vdd }} {{ vgs_step }}
write transfer.raw v(g_sweep) i(vd_sweep)
.endc

.end
