# ref_buffer input bias

## 1. DC-coupled squarer

The first version took the source directly on a minimum inverter. Its trip point moves away from
vdd/2 with the corner, and on a 0.8 Vpp sine at 96 MHz every 10 mV of offset costs about 40 ps.
The delay from the source to the DTC input was 370 ps at tt, 67 ps at ff and 718 ps at ss, and
the duty cycle moved with it. The input is now AC coupled and biased at the trip point of a
replica inverter, which holds the duty cycle at 49.4 to 49.6% at all three corners.

## 2. Slow bias drift

Biasing g through a feedback resistor around the first stage, and then through 93 kOhm from the
replica, both left the buffer delay drifting by 30 to 40 ps over the first 100 ns of a run.
Under signal the bias settles a few mV away from the operating point, and with a time constant
of about 50 ns the move spans a dozen reference periods. The DTC curve then showed falling
delay over its first codes. The bias resistor is now 12 kOhm with 0.52 pF. With the replica's
own output resistance the time constant is near 10 ns, and a run settles to 0.3 ps within six
reference periods. The price is a constant lead of about 10 degrees at the input.
