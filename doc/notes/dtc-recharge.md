# DTC recharge of the delay node

With the pull-up of the delay stage at twice the pull-down width (4.2 um), the ss curve showed a
pair of steps at every large carry, 11.9 ps and then 3.1 ps at 95 to 97 against a 7.1 ps LSB,
which gave a DNL of 0.84 LSB and an S-shaped INL of -19 to +16 ps. The node x took 4.5 ns to
return from ground and was still 40 mV below vdd at the next rising edge, so each delay carried
part of the previous period's load. The pull-up is now 10 um. The first period after the step
from 95 to 96 then differs from the settled delay by 0.5 ps.
