# Icarus messages on part selects in always_comb

## 1. Failure

Icarus Verilog 13 printed "sorry: constant selects in always_* processes are not fully
supported" for part selects such as channel[11:5] inside always_comb blocks.

## 2. Cause

Icarus makes such a process sensitive to the whole vector. The result is still right, but the
message would hide real warnings in the build log.

## 3. Fix

The affected logic is written as continuous assignments. natiq/rtl.py fails a build on any
warning or "sorry" message from iverilog, so a new one cannot pass unseen.
