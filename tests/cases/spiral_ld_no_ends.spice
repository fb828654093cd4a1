* spiral_ld cut short: the .ends line is missing
.subckt spiral_ld plus minus sub
XL1 plus minus sub inductor w=6u s=2.1u d=110u nr_r=2 m=1
