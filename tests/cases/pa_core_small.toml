# A small stack for fast layout tests, with unequal devices.

[pa_core]
l_um = 0.13

[pa_core.lower]
w_um = 12.0
finger_w_um = 2.0
nf = 6

[pa_core.upper]
w_um = 8.0
finger_w_um = 2.0
nf = 4

[spiral_ld]
width_um = 6.0
space_um = 2.1
diameter_um = 110.0
turns = 2
