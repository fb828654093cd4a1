* spiral_ld as xschem netlists it from xschem/spiral_ld.sch with design/pa_cell.toml
.subckt spiral_ld plus minus sub
*.PININFO plus:B minus:B sub:B
XL1 plus minus sub inductor w=6u s=2.1u d=110u nr_r=2 m=1
.ends
