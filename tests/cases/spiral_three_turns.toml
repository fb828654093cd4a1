# The first-cut stack with a three-turn spiral of other sizes, so that each spiral key is seen to reach the layout.

[pa_core]
l_um = 0.13

[pa_core.lower]
w_um = 400.0
finger_w_um = 5.0
nf = 80

[pa_core.upper]
w_um = 400.0
finger_w_um = 5.0
nf = 80

[spiral_ld]
width_um = 5.0
space_um = 2.5
diameter_um = 100.0
turns = 3
