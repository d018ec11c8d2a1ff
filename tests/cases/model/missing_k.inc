* ladder_k4 left out
.param ladder_k1 = 0.25
.param ladder_k2 = 0.2
.param ladder_k3 = 0.15
.param ladder_k5 = 0.25
