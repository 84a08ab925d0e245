# DTC steps at low codes

With minimum transmission gates (0.42 um) and 4.2 fF units, the ss curve rose by only 0.2 to 0.5
LSB a code over the first eight codes and by about 1.1 LSB a code near the top. The INL was -19 to
-24 ps at ss, -13 ps at tt and -6 ps at ff, bowed towards the low codes, which the bow loop's
parabola does not fit. Each unit charges through its own gate, and at low codes x falls in about
100 ps, too fast for a unit RC near 60 ps at ss to follow. The gates are now 0.84 um, the units
3.1 fF, and a fixed pedestal of 32 units on x slows its fall at code 0. The pull-down was widened
from 2.1 to 2.25 um to bring the ff full scale back to 480 ps.
