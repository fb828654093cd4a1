"""Sizing, layout and sign-off of a 10 GHz outphasing PA with a current-mode combiner on IHP SG13G2."""
