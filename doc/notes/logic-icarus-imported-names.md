# Package names in port connections under Icarus

## 1. Failure

The first build of natiq_logic gave "implicit definition of wire 'CAL'" (and ACQUIRE,
LOCKED) from iverilog, where the state codes of natiq_pkg were compared in the port
connections of the beat counter, the lock detector and the loop core. Yosys read the same
source without a message.

## 2. Cause

Icarus Verilog 13 does not resolve a name that a module imports with a wildcard when the name
is first used in a port connection. It then makes an implicit net, which would compare the
state with an unknown value.

## 3. Fix

The state decode is assigned to named wires (in_cal, in_acquire, in_locked, closed) ahead of
the instances, and the connections use those. natiq/rtl.py fails a build on any warning, so the
same slip cannot pass unseen.
