# The stack at the width the sizing is likely to choose, 240 fingers of 5 um a device.

[pa_core]
l_um = 0.13

[pa_core.lower]
w_um = 1200.0
finger_w_um = 5.0
nf = 240

[pa_core.upper]
w_um = 1200.0
finger_w_um = 5.0
nf = 240

[spiral_ld]
width_um = 6.0
space_um = 2.1
diameter_um = 110.0
turns = 2
