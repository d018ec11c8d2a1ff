Design failures
===============

Each note gives what failed, its cause and its fix, and names the run that
showed it.

Ladder constants from the LC prototype
--------------------------------------

The constants K = omega T / g of the doubly terminated prototype at the
246.8 kHz ripple edge (0.270, 0.226, 0.157) do not give the specified
response once the terminations are z^-1 branches and the cells alternate
phases. The sampled-data response of ``model/ladder_design.py`` misses the
280 kHz point by more than 2 kHz with those constants
(``tests/test_ladder_design.py``, test_unfitted_prototype_misses). A first
fit that kept the prototype's shape and moved only the frequency and the
design ripple met 0.1 dB and 280 kHz, but its passband peaks were unequal
(+0.07 dB at 205 kHz above the DC peak). The fit now moves K1 = K5, K2 = K4
and K3 on their own, with equal peaks as a third target, and gives 0.2937,
0.2329 and 0.1437.
