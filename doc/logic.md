# natiq loop logic

## 1. Design

The loop logic is synthesisable SystemVerilog clocked by the 96 MHz reference (clk from
ref_buffer). It holds the channel accumulator, the DTC code pipeline with first-order error
feedback and the sign-LMS loop on the DTC gain. The sequencer, band search, calibration counts,
bow and offset loops, lock detection and the register block are not built yet. They will sit
around natiq_loop_logic and drive its settings ports, which are now tied to preset values.

The modules are listed below.

| File | Module | Contents |
|---|---|---|
| rtl/natiq_pkg.sv | natiq_pkg | modulus, fixed-point widths, stuck limit |
| rtl/natiq_accumulator.sv | natiq_accumulator | channel split, accumulator, ratio bits |
| rtl/natiq_dtc_code.sv | natiq_dtc_code | code sum, rounding with error feedback, residue pipeline |
| rtl/natiq_gain_lms.sv | natiq_gain_lms | gain register, LMS update, stuck-sign flag |
| rtl/natiq_loop_logic.sv | natiq_loop_logic | the three blocks and the static outputs |
| rtl/natiq_cosim.sv | natiq_cosim | d_cosim wrapper for ngspice (simulation only) |
| rtl/tb/natiq_loop_tb.sv | natiq_loop_tb | self-checking testbench |

natiq/logic_model.py is the golden model. It repeats the integer arithmetic register for
register, so every ratio, code and gain word of the RTL must equal the model's exactly.

## 2. Ports

The ports of natiq_loop_logic are shown below. The reset is synchronous and active high, and
it is sampled on both clock edges.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 96 MHz reference clock |
| rst | in | 1 | synchronous reset |
| channel | in | 12 | channel in MHz, 2390 to 2495 |
| gain_preset | in | 16 | DTC gain g in code LSBs per VCO period, 8 fraction bits |
| bow | in | 24 | bow weight h in code LSBs, signed, 16 fraction bits (0 until the bow loop exists) |
| step_shift | in | 5 | LMS step mu = 2^-step_shift |
| lms_enable | in | 1 | gain loop runs (LOCKED state) |
| band_preset, icode_preset, filter_preset, trim_preset | in | 4, 5, 2, 4 | static analog settings |
| sign | in | 1 | DTC sampling flop, 1 when the divider edge came after the delayed reference edge |
| code | out | 7 | DTC code, changes on the falling edge |
| ratio | out | 4 | divider bits d[3:0], N = 16 + d, changes on the falling edge |
| band, icode, preset, trim | out | 4, 5, 2, 4 | registered copies of the presets |
| gain | out | 36 | gain register, g x 6144 x 2^16 |
| gain_stuck | out | 1 | the sign stayed constant for 4096 updates |

## 3. Arithmetic

### 3.1 Accumulator and ratio

The modulus is M = 6144. A channel of ch MHz is split into N0 = floor(ch / 96) and a step of
(ch mod 96) x 64. The division is done as ((ch >> 5) x 171) >> 9, which is exact for every
12-bit channel. The accumulator adds the step on each rising edge, and its carry gives
N = N0 + carry, so the band from 2390 to 2495 MHz uses the ratios 24, 25 and 26 (d = 8, 9 and 10).
Channel 2400 has a zero step. The ratio register resets to d = 9.

### 3.2 DTC code

Reference edge j is delayed by

    code(j) = round( g (M - a)/M + h ((a/M - 1/2)^2 - 1/12) ),  a = acc(j-2)

The sum is formed exactly in units of 2^-16 / M^2 code LSB, which avoids any division by 3.
The gain register holds G = g M 2^16, so the linear term is G (M - a), and the bow term is
h 2^16 ((a - M/2)^2 - M^2/12). The previous rounding error is added, the sum is rounded half
up to whole LSBs (a division by 9 x 2^38, done as a shift and w x 7282 >> 16), and the new error
is kept for the next code. A code outside 0 to 127 is clipped and its error is dropped, so the
feedback cannot wind up at the ends of the range.

### 3.3 Gain loop

On each rising edge with lms_enable asserted and a fractional channel, the gain register is
updated with the sign of reference edge j and the residue a = acc(j-2) that set its delay:

    G += (+1 if sign else -1) x (((M/2 - a) << 16) >>> step_shift)

This is g += mu sign (r - 1/2) with r = (M - a)/M. The loop holds its state at integer
channels because the residue carries no information there. The preset is loaded on reset as
G = preset x 3 << 19, and G is clipped to 0 and 128 x M x 2^16 - 1. gain_stuck is set after
4096 equal signs in a row and is cleared only by reset. A dead sampling flop gives such a run.
With the golden model closed around a linear DTC, no channel from 2390 to 2495 MHz gives a run
longer than 253 cycles with g started 50% low to 10% high. A future FINE word close to an
integer channel can give runs of thousands of cycles, and the limit must then be raised.

## 4. Timing

The pipeline is shown below for rising edge k, where acc(k) is the accumulator after edge k.

| Edge | Register | Value |
|---|---|---|
| rising k | accumulator | acc(k) |
| rising k | ratio_next | N0 + carry(k) - 16 |
| rising k | code_next, error | code from acc(k-1), the code of reference edge k + 1 |
| rising k | gain | update with the sign of edge k - 1 and acc(k-3) |
| falling k + 1/2 | ratio | ratio_next |
| falling k + 1/2 | code | code_next |

prog_latch loads the ratio at divider edge k + 1, and the divider uses it for the cycle that
ends at edge k + 2, which is therefore early by acc(k)/M of a VCO period. The code of reference
edge k + 2 is formed from the same acc(k) at rising edge k + 1, so the code register runs one
reference cycle behind the ratio. Every multiplier and adder sits in
a full-period path between rising edges. Only plain register copies cross to the falling edge,
so the half-period paths carry no logic. The sign is launched by the sampling flop about 1 ns
after reference edge j and is captured at rising edge j + 1.

## 5. Co-simulation in ngspice

### 5.1 Wrapper

natiq_cosim has exactly one input vector and one output vector, because vlnggen reorders ports
and d_cosim maps bits in vector order. The bits are listed below, MSB first, in the order of
the d_cosim instance's port lists.

| Vector | Width | Bits |
|---|---|---|
| control | 3 | clk rst sign |
| analog | 26 | code6..code0 d3..d0 band3..band0 icode4..icode0 preset1 preset0 trim3..trim0 |

Three rules of ivlng (ngspice 45 with Icarus 13) must be kept. ivlng takes the first root
module, so the .vvp must be compiled with -s natiq_cosim. ivlng advances Icarus in steps of the
time unit, so the wrapper uses `timescale 1ps/1ps` to avoid quantising output edges. Port values
cross in 32-bit words, so no vector may be wider than 32 bits.

### 5.2 Run-time settings

ivlng passes the model's sim_args to vvp as its argument list, so the settings reach the
wrapper as plusargs, read in an initial block. No generated include file is needed. The plusargs
are shown below.

| Plusarg | Default | Meaning |
|---|---|---|
| +channel= | 2441 | channel in MHz |
| +gain= | 111.0 | preset g in code LSBs per VCO period (real, rounded to 8 fraction bits) |
| +bow= | 0 | h x 2^16 |
| +mu= | 6 | step_shift |
| +lms= | 1 | lms_enable |
| +band= +icode= +preset= +trim= | 8, 16, 2, 8 | static outputs |

A model line is written as follows.

    .model loop_logic d_cosim simulation="ivlng"
    + sim_args=["/work/main/build/rtl/natiq_cosim.vvp" "+channel=2402" "+gain=99.91796875" "+mu=6"]

### 5.3 Build

`python3 -m natiq.rtl` compiles every top into build/rtl/, and `python3 -m natiq.rtl natiq_cosim`
compiles only the wrapper. Each build runs `iverilog -g2012 -Wall -s <top>` over the sources of
section 1 and fails on any warning. A target is rebuilt only when a source is newer, so a make
rule can call the command with the .sv files as prerequisites.

### 5.4 Demonstration deck

natiq/benches/cosim_demo.py runs the wrapper in ngspice for 300 reference cycles after four
cycles of reset. The 96 MHz clock is a pulse source with 100 ps edges behind 50 Ohm and 20 fF.
Reset and sign are PWL sources behind 1 kOhm. All three enter through adc_bridge with the
threshold at vdd/2 and 1 ps delays, and the 26 outputs leave through dac_bridge with 100 ps
edges. The sign sequence comes from the golden model closed around a linear DTC (3.75 ps LSB,
gain preset 10% low) at 2402 MHz. Each output word is sampled a quarter period after each
rising edge and compared with the model. The bench exits non-zero on any mismatch or on an
output between levels.

The results are shown below. CPU time is that of the ngspice process, including 0.27 s for
the model header that the bench runner always loads.

| Corner | Cycles | Mismatches | CPU time (s) |
|---|---|---|---|
| tt | 300 | 0 | 2.2 |
| ss | 300 | 0 | 2.4 |
| ff | 300 | 0 | 2.4 |

## 6. Verification

tests/test_logic.py compiles natiq_loop_tb with Icarus and runs it in two modes. In vector
mode the golden model is closed around a linear DTC, and the testbench drives its sign sequence
and compares every ratio, code and gain word on every cycle. In loop mode the testbench closes
the loop itself around a linear DTC with an ideal divider and a slow phase loop (gain 1/64 a
cycle), and the test replays the recorded signs through the golden model. The testbench also
counts any unknown output after reset.

The cases are listed below.

| Case | Pass rule |
|---|---|
| channels 2402, 2441, 2480, 2400, 3000 cycles, vector mode | no mismatch |
| bow of +20 and -20 LSB with the code clipped at 127 and 0 | no mismatch |
| pipeline at 2402, 2441, 2480 with LSB 3.75 and 8.33 ps, noiseless and with 0.3 ps rms jitter | residual within 2 LSB peak to peak over the last 2000 of 14000 cycles, g within 1% of T/LSB |
| channel 2400 | gain unchanged, residual within 2 LSB peak to peak |
| sign stuck at 1 | reported as a calibration failure with gain_stuck set |
| wrong, short or missing vector file | reported as a failure |

The pipeline cases start with g 10% low, use mu = 2^-6 for 4000 cycles and then 2^-9. Their
results are shown below.

| LSB (ps) | Channel | Jitter (ps rms) | g error (%) | Residual (LSB p-p) | Verdict |
|---|---|---|---|---|---|
| 3.75 | 2402 | 0 | +0.045 | 1.958 | pass |
| 3.75 | 2402 | 0.3 | +0.011 | 1.960 | pass |
| 3.75 | 2441 | 0 | -0.031 | 1.951 | pass |
| 3.75 | 2441 | 0.3 | -0.023 | 1.929 | pass |
| 3.75 | 2480 | 0 | +0.113 | 1.412 | pass |
| 3.75 | 2480 | 0.3 | +0.040 | 1.418 | pass |
| 8.33 | 2402 | 0 | -0.510 | 2.024 | listed miss |
| 8.33 | 2402 | 0.3 | -0.496 | 2.031 | listed miss |
| 8.33 | 2441 | 0 | -0.146 | 1.973 | pass |
| 8.33 | 2441 | 0.3 | -0.003 | 1.969 | pass |
| 8.33 | 2480 | 0 | -1.520 | 1.362 | listed miss |
| 8.33 | 2480 | 0.3 | -0.074 | 1.357 | pass |

The listed misses are kept as expected failures and are explained in
doc/notes/logic-lms-quantization-bias.md. Note that first-order error feedback alone leaves
up to 2 LSB peak to peak (1.95 to 1.98 LSB with g exact), so the 2 LSB rule has almost no margin
for gain error. With the code one reference cycle late, every pipeline case fails by more than
100 LSB. With the LMS paired with the residue of the edge before or after, 2441 and 2480 MHz
fail with g 4 to 23% off, while 2402 MHz passes because its residue moves by only 1/48 a cycle.
