# The default plan with the signoff benches' record in the screen and the full sweep, against which the trials'
# shorter record is measured on the seed.
sweep = { cycles = 120, step_ps = 0.5 }
