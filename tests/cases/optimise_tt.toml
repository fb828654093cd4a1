# Plan of the optimiser's CI case: every stage at tt on short records, so that four trials take a few minutes.
rating_corners = ["tt"]
screen_corners = ["tt"]
full_corners = ["tt"]
locate = { cycles = 20, step_ps = 1.0 }
stress = { cycles = 20, step_ps = 1.0 }
sweep = { cycles = 20, step_ps = 1.0 }
steady = { cycles = 30, step_ps = 1.0 }
rating_runs = 60
screen_runs = 10
full_runs = 48
sparam_decks = 1
steady_runs = 2
