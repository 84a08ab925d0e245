# Unknown outputs reported by Icarus where none were

## 1. Failure

After the trim and bow registers were added to the loop core, natiq_loop_tb reported an unknown
output on every cycle in loop mode with a trace file, while each output printed with %b showed
no x or z bit.

## 2. Cause

Icarus Verilog 13 returns a wrong result from $isunknown in some cases. A concatenation wider
than 64 bits of known values ({g, g} with a 36-bit g) gives 1 in a four-line module, and in the
testbench a 17-bit concatenation gave 1 or 0 depending on what else the task did. The check
had 84 bits once the new registers were in.

## 3. Fix

The testbench tests for unknown bits with an XOR reduction compared with 1'bx by ===, which is
x whenever any bit is x or z and does not depend on $isunknown. A one-bit x put into the word
is still reported.
