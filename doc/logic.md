# natiq loop logic

## 1. Design

The loop logic is synthesisable SystemVerilog clocked by the 96 MHz reference (clk from
ref_buffer). Its top, natiq_logic, holds the register block, the sequencer from OFF to LOCKED,
the band calibration and band search by beat counts against ratio 21, lock and loss-of-lock
detection from the detector's window flop, and the loop core. The loop core holds the channel
accumulator, the DTC code pipeline with error feedback of limited step and the three loops of the
LOCKED state: the offset loop on the sampling flop's trim, and the sign-LMS loops on the DTC
gain and bow.

The modules are listed below, one a file.

| File | Module | Contents |
|---|---|---|
| rtl/natiq_pkg.sv | natiq_pkg | modulus, fixed-point widths, waits, limits, state and cause codes |
| rtl/natiq_logic.sv | natiq_logic | top, state decode and the registered analog controls |
| rtl/natiq_registers.sv | natiq_registers | APB-style register block |
| rtl/natiq_sequencer.sv | natiq_sequencer | states OFF to FAIL and their waits |
| rtl/natiq_calibration.sv | natiq_calibration | band table, pump codes and table checks |
| rtl/natiq_band_search.sv | natiq_band_search | band for a channel from mid-rail counts |
| rtl/natiq_beat_counter.sv | natiq_beat_counter | beats of the divider at the sampling flop |
| rtl/natiq_lock_detect.sv | natiq_lock_detect | lock, acquire time-out and loss of lock |
| rtl/natiq_loop_logic.sv | natiq_loop_logic | the loop core and the LOCKED order |
| rtl/natiq_channel.sv | natiq_channel | the channel's constants, computed one bit a cycle after a write |
| rtl/natiq_accumulator.sv | natiq_accumulator | accumulator, its look-ahead copy and the ratio bits |
| rtl/natiq_dtc_code.sv | natiq_dtc_code | code pipeline, rounding with error feedback, expected sign |
| rtl/natiq_gain_lms.sv | natiq_gain_lms | gain register, LMS update, rescale at a channel write |
| rtl/natiq_bow_lms.sv | natiq_bow_lms | bow register and its LMS update |
| rtl/natiq_offset_loop.sv | natiq_offset_loop | sign count and flop trim |
| rtl/natiq_sign_monitor.sv | natiq_sign_monitor | running sign balance, one-sided runs |
| rtl/natiq_cosim.sv | natiq_cosim | d_cosim wrapper of the loop core for ngspice (simulation only) |
| rtl/tb/natiq_loop_tb.sv | natiq_loop_tb | self-checking testbench of the loop core |
| rtl/tb/natiq_logic_tb.sv | natiq_logic_tb | the whole logic against golden-model vectors |
| rtl/tb/natiq_reset_tb.sv | natiq_reset_tb | reset from every state with unknown inputs |

natiq/logic_model.py is the golden model. It repeats every module register for register
(LoopLogic for the core, Logic for the top), so every output word of the RTL must equal the
model's exactly on the same stimulus.

## 2. Ports

The ports of natiq_logic are shown below. The reset is synchronous and active high. Every
analog control leaves a register, so no decode of the state can glitch into an analog block.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 96 MHz reference clock |
| rst | in | 1 | synchronous reset |
| psel, penable, pwrite | in | 1 each | register bus, a write in the access cycle |
| paddr, pwdata | in | 8, 16 | register address and write data |
| prdata | out | 16 | read data of paddr, 0 in reset |
| pready, pslverr | out | 1 each | always ready, error for a refused or read-only write |
| sign | in | 1 | DTC sampling flop, 1 when the divider edge came after the delayed reference edge |
| wide | in | 1 | PFD window flop, 1 when the last edges were more than about 1 ns apart |
| enable | out | 1 | bias and VCO on |
| divider_restart | out | 1 | one reference period in CLOSE, the divider restarts on the edge that ends it |
| code | out | 7 | DTC code, changes on the falling edge |
| ratio | out | 4 | divider bits d[3:0], N = 16 + d, changes on the falling edge |
| band | out | 4 | VCO band |
| icode | out | 5 | pump code, 12.5 uA a step, 0 while the loop is open |
| preset | out | 2 | filter preset: 0 off, 1 one third, 2 one half, 3 two thirds of vdd |
| trim | out | 6 | sampling flop trim, changes on the falling edge |
| state | out | 3 | sequencer state |

## 3. Registers

The register map is shown below. Addresses and data are those of the APB-style port. A write
to a read-only or unknown address, or a refused channel, sets pslverr in its access cycle and
changes nothing.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0006 | [0] enable, [1] LMS loops, [2] offset loop, [3] band override, [4] pump code override |
| 0x01 | CHANNEL | RW | 2441 | [11:0] channel in MHz, 2390 to 2495; a write starts a search |
| 0x02 | FINE | RW | 0 | [5:0] offset of 15.625 kHz steps added to the accumulator step; a write starts a search |
| 0x03 | STATUS | R, W1C | 0 | see below |
| 0x04 | BAND | RW | 8 | [3:0] band override; reads [11:8] as the band in use |
| 0x05 | ICODE | RW | 16 | [4:0] pump code override; reads [12:8] as the code in use |
| 0x06 | GAIN | RW | 0x9000 | DTC gain preset g x 1024 / 3 (108 LSBs per VCO period at reset), in code LSBs per 10-bit residue unit times 2^18; a write loads the gain register |
| 0x07 | GAIN_NOW | R | | the gain register's upper slice, g x 1024 / 3 |
| 0x08 | STEPS | RW | 0x01E6 | [4:0] gain loop step shift (6), [9:5] bow loop step shift (15); shifts under 6 act as 6 |
| 0x09 | BOW_NOW | R | | the bow register's upper slice, h x 2048 / 9, signed |
| 0x0A | TRIM | RW | 32 | [5:0] trim preset, a write loads the trim; reads [13:8] as the trim in use |
| 0x0B | TABLE_SELECT | RW | 0 | [3:0] band, [5:4] field: 0 count at 1/3, 1 count at 2/3, 2 pump code |
| 0x0C | TABLE_DATA | R | | the selected field of the band table |
| 0x0D | GEAR | RW | 0x21EB | [4:0] fine gain step shift (11), [9:5] fine bow step shift (15), [15:10] coarse window in units of 64 updates (8) |

The STATUS bits are listed below. The refused and lost bits hold until a 1 is written to them.

| Bits | Name | Meaning |
|---|---|---|
| [2:0] | state | sequencer state (section 4) |
| [5:3] | cause | why FAIL was entered (section 4), 0 elsewhere |
| [6] | refused | a channel outside 2390 to 2495 MHz was written |
| [7] | lost | LOCKED was left on loss of lock |
| [8] | table | the band table is complete and passed its checks |
| [9] | locked | the state is LOCKED |
| [10] | gain_limit | the DTC gain register sits at 0 or at its top |
| [11] | bow_limit | the bow register sits at a limit |
| [12] | trim_limit | the trim sits at 0 or 63 |
| [13] | one_sided | the sign has not changed for 4096 cycles in LOCKED |
| [14] | balanced | the running mean of the sign lies within one half of zero |

A channel outside 2390 to 2495 MHz is refused: CHANNEL keeps its value, STATUS.refused is set
and the loop is not disturbed. The table's own span is checked once, in CAL, so that every
channel that the register accepts lies within reach of a band.

## 4. States

The sequencer's states are shown below. Every wait is a count of reference cycles.

| Code | State | Action | Leaves |
|---|---|---|---|
| 0 | OFF | everything off, preset at one half | to BIAS when CTRL.enable is set |
| 1 | BIAS | bias and VCO on | to CAL after 192 cycles (2 us) |
| 2 | CAL | builds the band table (section 5.1) | to SEARCH, or FAIL on a bad table |
| 3 | SEARCH | picks the band for the channel (section 5.2) | to CLOSE, or FAIL |
| 4 | CLOSE | preset off, accumulator and code pipeline restarted, divider restart raised, pump code on | to ACQUIRE after 1 cycle |
| 5 | ACQUIRE | waits for the window flop to stay quiet for 256 cycles | to LOCKED, or FAIL after 3840 cycles (40 us) |
| 6 | LOCKED | the loop core's loops (section 6.3) | to SEARCH on loss of lock or a channel write |
| 7 | FAIL | holds, cause in STATUS | to SEARCH on a channel write with a valid table, to CAL without one |

Clearing CTRL.enable returns to OFF from any state, and so does a reset. A channel write in
SEARCH restarts the search, and one in CLOSE, ACQUIRE or LOCKED starts a new one. With the band
override set SEARCH makes no count and ends as soon as natiq_channel holds the channel's
constants (section 6.1), so CLOSE follows CAL or the channel write within 26 cycles. The
divider runs at ratio 21 and the DTC code holds the preset's value in every state but CLOSE,
ACQUIRE and LOCKED.

In CLOSE, divider_restart holds the divider in reset for one reference period, and the divider
starts again on the edge that ends it. The edge model (doc/model.md) restarts the divider ideally:
its first edge comes a whole period after the delayed reference edge of the restart cycle, aligned
with the next one, and the detector is cleared. On transistors the delayed edge of the restart
period arrives while the divider is held, so the detector keeps that up pulse, the first divider
edge after the release is not aligned with the next delayed edge, and the pump, whose code turns on
in CLOSE, sinks charge over its first cycles. The loop therefore starts further from lock than the
model assumes. Every time to LOCKED and every hop time in this document and in the model bench
assumes the ideal restart; the model has not been run from the transistors' start, so a chip may
take longer.

The FAIL causes are listed below.

| Cause | Name | Meaning |
|---|---|---|
| 1 | entry | a count outside 8 to 900, or a slope outside 16 to 128 counts |
| 2 | order | a band not above the band below it at mid-rail |
| 3 | hole | a band that does not overlap the band below within the control window |
| 4 | span | band 0 does not reach down to 2390 MHz, or band 15 up to 2495 MHz |
| 5 | limit | the search needs a band beyond 0 or 15 |
| 6 | counts | four counts without a band |
| 7 | acquire | no lock within 40 us |

Loss of lock is a leaky count of the window flop in LOCKED, up by one for a wide cycle and
down by one for a quiet one. It is declared at 16, so a lone disturbance decays while a loop
that slips cycles sets wide most of the time and leaves within about 20 cycles.

## 5. Calibration and search

### 5.1 Band table

A count is the number of rising edges of the sign over a window, with the divider at ratio 21
and the DTC code held. The divider then beats with the reference at f/21 - 96 MHz, which keeps
one sign for any band above 2016 MHz and stays under half the reference up to 3024 MHz. A count
c over 20 us therefore stands for f = 21 (96 + c / 20) MHz, or 21 c = 20 f - 40320, and resolves
1.05 MHz.

CAL counts every band for 20 us (1920 cycles) with the filter preset at 1/3 and at 2/3 of vdd.
Even bands are counted at 1/3 first and odd bands at 2/3 first, so the preset changes only once
a band, and each preset change is followed by 768 cycles (8 us) for the filter to settle, a band
change alone by 16. The slope s = c(2/3) - c(1/3) stands for Kvco = 1.75 s MHz/V with vdd taken
as 1.8 V. The pump code is the k from 1 to 31 whose product with the slope lies nearest 687.9,
the count of the design product of 80 MHz/V and 200 uA with the presets 0.564 V apart as at
1.71 V (5503 is 8 times that count), divided by the pump's charge gain within 10 ps of aligned
edges, 1.474 at tt (PRODUCT 3733). The pump's DC current sets
the code's step, but in lock the loop sees its charge gain near aligned edges, which the model
bench measures at 1.36 to 1.59 times the DC current over the three corners
(doc/notes/model-pump-transfer.md). Because the presets
follow the supply, the loop gain is nominal at 1.71 V and about 10% low at 1.89 V. The table takes about 75 000 cycles (0.8 ms).

CAL sets the pump codes once, and SEARCH refreshes only the band. At the specification's corners
the codes hold the bandwidth rows at the temperature at which CAL ran: the model bench takes the
codes of its cold start at the corner's own temperature. Held while the temperature moves across
the range they miss them, because a band's slope and the pump's current at a code both move with
temperature, and the pump's current follows the bias cell, which falls when cold and rises when hot
(doc/notes/bias-temperature-crossings.md). At ss (1.71 V, passives high) CAL picks 15 for band 0
and 11 for band 15 at 85 C (model bench, clean-clone CI run of 18c42aa) and 19 and 13 at -40 C
(crossing run, doc/notes/crossings.md section 3.5), where its own codes already give a lowest
bandwidth of 0.588 MHz; the codes of 85 C give less current than those, so held at -40 C the lowest
bandwidth falls further under 0.6 MHz. At ff the pump gives 213.3 uA at code 16 at -40 C and
1.89 V (the same CI run) and 289.6 uA at 85 C and 1.71 V (the crossing run), so with the codes of
-40 C held the current alone takes the highest bandwidth of 1.10 MHz to about 1.5 MHz at 85 C, the
row's limit. These are estimates from those runs; no model run holds the codes of one temperature
at the other.

CAL is run again by clearing CTRL.enable and setting it again: the sequencer goes through OFF and
BIAS to CAL, which counts the table afresh at the present temperature in about 0.8 ms with the loop
open, and SEARCH and CLOSE then lock to CHANNEL. A system whose temperature moves while the
synthesizer is on runs CAL again between packets; there is no figure yet for how far the
temperature may move before the codes miss. With CTRL[4] set the pump takes the ICODE register's
code instead of the table's.

The code is found by restoring division of PRODUCT / 8 (466) by the slope, one quotient bit a
cycle. The quotient is raised by one when the remainder, joined to the three low bits of PRODUCT,
exceeds four times the slope, so a tie goes to the lower k, and the result is held within 1 to
31. CHECK and CODE together take 30 cycles, the length of the stepped code search that the
division replaced, so the count windows and with them the table did not move. The steps of one
band after its preset has settled are listed below.

| Phase | Cycles | Action |
|---|---|---|
| COUNT | 1920 | the count at the first preset, then the preset change and its 768 cycles |
| COUNT | 1920 | the count at the second preset |
| CHECK | 5 | the entry's sum, slope, reach and checks, one adder deep a cycle; the entry is written to the table |
| CODE | 25 | five quotient bits and the rounding, then the code written to the table at the end |

Each band is checked as it is entered, and the first bad entry sends the sequencer to FAIL at
the end of its CHECK. A band reaches 3/8 of its slope beyond each count point, which is about the 0.35 to 1.45 V
control window, and its reach runs from its lowest count in reach, c(1/3) - 3s/8, to its
highest, c(2/3) + 3s/8. A hole is a band whose lowest count in reach lies above the highest
count in reach of the band under it. The span is checked in counts alone: band 0's lowest count
in reach must be at most 356 and band 15's highest at least 457. Because counts are integers,
these limits, the floor of 7480/21 and the ceiling of 9580/21, are exactly the rule
21 c = 20 f - 40320 at 2390 and 2495 MHz.

### 5.2 Search

SEARCH works in units of 1/42 count, where a channel f sits at T = 40 f - 80640 and band b at
21 (c1(b) + c2(b) + drift). It first picks the band whose table mid-point lies nearest the
channel with no drift, and counts it for 5 us (480 cycles) at mid-rail, after 768 cycles for
the preset. The drift is then 8 x count - c1 - c2, the departure of the band from its table,
and the band nearest the channel with that drift is picked again. A pick equal to the band
just counted, or to the one before it, ends the search if the channel lies within the band's
reach, and fails with cause limit if it does not. Any other pick is counted in its turn, after
16 cycles, up to four counts, after which the search fails with cause counts. One count serves
when the table holds, and a hop or a drift of one band takes two.

No product by 21 is formed. With q = floor(T / 21) and r = T mod 21, the level q - drift is the
largest sum c1 + c2 at or below the channel, and each compare with T becomes a compare of
table sums with the level. The order check of CAL makes the sums rise with the band, so the
nearest band is the first band whose sum lies above the level, or the band below it. The lower
of the two is taken when their two sums less twice the level reach ceil(2r / 21), which gives
the nearest band and sends a tie to the lower one. The band in use reaches the channel when
twice its lowest count in reach is at most the level and twice its highest is at least the
level plus one for r other than 0. The search steps are listed below.

| Step | Cycles | Action |
|---|---|---|
| DIVIDE | 19 | q and r from 40 f / 21, one quotient bit a cycle, at every start of the search |
| PICK | 23 | one band a cycle into the table scan, then the pair and the pick |
| SETTLE, COUNT | 768 or 16, then 480 | the band's count; its reach and the new level are formed meanwhile |

## 6. Loop core

natiq_loop_logic is the loop core, which natiq_logic drives from its registers and its
sequencer, and which natiq_cosim drives from plusargs. Its ports beyond the top's are listed
below. A load input copies its preset into the register on the next rising edge.

| Port | Dir | Width | Function |
|---|---|---|---|
| channel | in | 12 | channel in MHz, for the rescale |
| constants | in | 84 | the channel's constants (section 6.1), from natiq_channel |
| channel_load | in | 1 | a channel was written, the gain is rescaled to it |
| gain_preset, gain_load | in | 16, 1 | DTC gain g x 1024 / 3, the gain register's upper slice |
| bow_preset, bow_load | in | 16, 1 | bow weight h x 2048 / 9, signed, the bow register's upper slice |
| trim_preset, trim_load | in | 6, 1 | flop trim, 32 in the middle |
| gain_shift, bow_shift | in | 5 each | coarse loop steps, mu = 63/64 x 2^-gain_shift and mu_h = 63/64 x 576 x 2^-bow_shift |
| gain_fine_shift, bow_fine_shift | in | 5 each | fine loop steps after the gear shift |
| coarse_cycles | in | 12 | updates in a coarse window, 512 in natiq_logic |
| lms_enable, offset_enable | in | 1 each | the LMS loops and the offset loop may run |
| settle_cycles | in | 16 | cycles of the offset loop alone, 1024 in natiq_logic |
| locked | in | 1 | LOCKED state |
| count_mode | in | 1 | ratio 21, accumulator and code pipeline held as after reset |
| sign_seen | out | 1 | the sign, registered on arrival, for the beat counter |
| gain, bow | out | 30 each | the registers, g x 2^24 / 3 and h x 2^25 / 9, upper and lower slice |
| lms_running | out | 1 | the gain loop updates in this cycle, and the bow loop too once the gain has geared |
| gain_limit, bow_limit, trim_limit, sign_balanced, one_sided | out | 1 each | status (section 6.8) |

The sign enters a register on arrival, so no path starts at the detector's input delay, and
every loop takes the sign of reference edge j at rising edge j + 2. The window flop's output
is registered the same way in natiq_logic.

### 6.1 Accumulator and ratio

The modulus is M = 6144 = 3 x 2^11. The accumulator is held as an 11-bit field and a modulo-3
digit, a = 2048 digit + field, so the field's carry goes into the digit and the digit's wrap at
3 is the accumulator's carry, with no compare against M. A channel of ch MHz is split into
N0 = floor(ch / 96) and a step of (ch mod 96) x 64 + FINE, and the accumulator adds the step on
each rising edge. Its carry gives N = N0 + carry, so the band from 2390 to 2495 MHz uses the
ratios 24, 25 and 26 (d = 8, 9 and 10). The ratio register resets to d = 9. In count mode the
accumulator is held at 0 and the ratio at d = 5 (21), and CLOSE releases it as a reset would, so
the first edges after CLOSE follow the same pipeline as those after a reset.

A look-ahead copy of the accumulator runs two steps ahead of it, since the step is fixed within
a channel. It restarts at 2 x step with the accumulator, and a channel write in the core
restarts it at acc + 3 x step, the edge's new value two steps on.

natiq_channel computes the channel's constants after every CHANNEL or FINE write, in 26 cycles,
while the sequencer holds the core in count mode. It divides the channel by 96 one quotient bit a
cycle, then scans the step one bit a cycle for its trailing zeros and its residue modulo 3, and
squares the first residue's distance from the middle one bit a cycle. The constants are listed
below. The co-simulation wrapper and the core's testbench take the same values from the
package function channel_constants, because their channel is fixed.

| Constant | Width | Value |
|---|---|---|
| quotient | 7 | N0 |
| step | 13 | (ch mod 96) x 64 + FINE |
| twice_mean | 11 | twice the mean of SPAN - q over the channel's residues (section 6.5) |
| spread | 17 | the mean of (q - 384)^2 over them, less 49152 |
| first_span, first_parabola | 11, 19 | the code's residue terms at acc(1) = step (section 6.2) |

### 6.2 DTC code

Reference edge j is delayed by

    code(j) = round( g (M - a)/M + h ((a/M - 1/2)^2 - 1/12) ),  a = acc(j-2)

The products take the residue's upper 10 bits, q = a >> 3, which run over SPAN = 768 values a
period. The gain is held in code LSBs per residue unit times a power of two, G = g x 2^18 / 768
= g x 1024 / 3, and the bow as B = h x 2^27 / 768^2 = h x 2048 / 9, so no product needs a
division by 3 or 9. The sum is formed in 1/256 LSB as

    t = ( 2 G (768 - q) + B floor((p + 128) / 256) + 1024 ) >> 11,  p = (q - 384)^2 - 49152

which is g (768 - q)/768 + h ((q/768 - 1/2)^2 - 1/12), rounded. Truncating the residue puts
the linear term up to 7/6144 of g (0.14 LSB, 0.54 ps of a VCO period) above the exact delay, and
not at all on whole-MHz channels, whose steps are multiples of 64.

The code of reference edge k + 1 is formed at rising edge k over three stages. Stage 1 forms
768 - q and p from the look-ahead copy, which holds acc(k + 1) at edge k - 2. Stage 2 forms t,
both products in one tree, from the upper slices of the gain and bow registers, which it reads
a cycle late (section 6.5). Stage 3 adds the running error, rounds half up to whole LSBs and
keeps the error for the next code, a loop of one 19-bit adder and the limited-step compares.
While the core is held, stage 1 holds the terms of acc(1) (first_span and first_parabola) and
stage 2 the sum of acc(0), (12 G + 3 B + 8) >> 4, so the first codes after a restart follow
the accumulator as they would with no pipeline. A reset may last a single reference edge in the
co-simulation, so the sum of acc(0) takes the presets while the reset lasts. A code outside
0 to 127 is clipped and its error is dropped, so the feedback cannot wind up at the ends of the
range.

The step of the shaped error at an edge, the code less its target, is the old error less the
new one. With plain first-order feedback it is -f or 1 - f LSB for a target with the
fraction f, so it spans up to 2 LSB wherever targets come near whole codes, and the detector's
residual then reaches 2 LSB peak to peak. A step beyond 240/256 LSB is therefore taken one code
the other way whenever the new error stays within 160/256 LSB. The error may then reach 5/8
instead of 1/2 LSB, the next step goes the other way, and no step exceeds 1 LSB. The constants
are STEP_LIMIT and ERROR_BOUND in natiq_pkg.

The sampling flop sees each edge's step on top of the loop's own time error, so a step up makes
a 1 likely and a step down a 0. Each code therefore also sets the share of its edge's sign that
the step alone explains, in sixteenths of a sign: 8 at no step and 36 more for each LSB of step,
8 + floor(9 s / 64) for a step of s/256 LSB, held within 2 and 14 (EXPECT_LOW and EXPECT_HIGH).
It is formed a cycle after the code, off the rounding loop, and travels with the edge's residue
terms to the loops as edge_expected. It is never 0 or 16, so that no sign is wholly expected
and a noiseless pattern cannot freeze the loops wherever no sign contradicts its step.

### 6.3 LOCKED order


In LOCKED the offset loop runs alone for settle_cycles (1024) and then keeps running slowly
under the gain and bow loops. The gain and bow loops update only while the sign is balanced,
on a fractional channel and outside a rescale. The sign monitor keeps a running mean of the
sign as +-1,

    s += (+256 if sign else -256) - (s >>> 6)

with a time constant of 64 cycles and a full scale of 16384. The sign counts as balanced while
|s| < 8192. Leaving LOCKED clears the settle count and the monitor.

### 6.4 Offset loop

The loop's static offset (pump mismatch times the reset pulse, the detector's input edges) moves
the balance point of the sampling flop by up to about 25 ps, so the flop gives one sign until
its trim takes the offset up. A higher trim delays the flop's reference side by about 1 ps a
step. The offset loop keeps an up/down count of the sign and moves the trim one step up at +K
and one step down at -K, restarting the count after each step. While the loop runs alone each
sign counts 8 and K is 4 x 8, so a one-sided sign moves the trim by 1 ps every 4 cycles. Under
the LMS loops each sign counts its weight w (section 6.5) and K is 64 x 8. Near
balance the loop's own phase dither spans the flop's threshold and the sign is only partly
one-sided: with the pump's charge gain in the plant, a constant 20 ps at the flop took 1024
cycles to take up at K = 8 only as far as 18 of its 25 steps, and 24 to 26 steps at K = 4. The trim stops at 0 and 63. It changes on the falling edge, like the code,
because the trim stage carries the reference edge just after the rising edge.

### 6.5 Gain and bow loops

On each rising edge with lms_running asserted, the gain register is updated with the sign of
reference edge j and the residue terms that set its delay, and so is the bow register once the
gain has geared (section 6.6). Both regressors are centred on their means over the residues
that the channel visits, so a one-sided sign moves neither loop. A channel with an accumulator
step s visits the M/d residues spaced by d = gcd(s, M), and its code residues q are spaced by
e = d/8 when 8 divides d. The mean of 768 - q is then (768 + e)/2 and that of (q - 384)^2 is
49152 + e^2/6 (kept rounded down), twice_mean and spread in the channel's constants. Steps with
d of 1, 2 or 4 cover every q and take e = 1 exactly. Steps with d of 3, 6 or 12 also take e = 1,
which puts the centres off by up to one unit of 768 - q and half a unit of the parabola
(tests/test_logic.py, every channel and six FINE words).

    w  = 16 x sign - edge_expected
    G += (w x 7 (2 (768 - q) - twice_mean)) >> (gain_shift - 6)
    B += (w x 7 (p - spread)) >> (bow_shift - 6)

The gain and bow registers hold G and B with 14 more fraction bits, g x 2^24 / 3 and
h x 2^25 / 9. The factor 7/64 stands in for the 1/9 that these units leave, so the first update
is g += mu w/8 (r - mean r) with mu = 63/64 x 2^-gain_shift and r = (768 - q)/768, and the
second h += mu_h w/8 ((r - 1/2)^2 - its mean) with mu_h = 63/64 x 576 x 2^-bow_shift, 0.0173
at the default bow_shift of 15. Shifts under 6 act as 6. The weight w runs from -14 to 14, and a
sign without a step weighs 8, one step. Until the gain has geared it takes the bare sign
(w = +-8), which acquires a gain 10% off as fast as the weighted sign would near balance.

Each register is a sliced accumulator: a 14-bit lower slice takes the update and its carry,
and the 16-bit upper slice takes the carry and the update's upper bits a cycle later. The code's
product reads the upper slice. Each regressor is formed a cycle after its code, and its product
with the edge's expected share a cycle after that, as the sign arrives, so an update is a
choice between two registered products, a shift and the lower slice's add. The upper slices
are clipped to 0 and 43 690 for the gain (g just under 128 LSB) and to +-29 127 for the bow
(|h| just under 128 LSB).

The weight removes a bias of the bare sign. Where g/48 comes within a few hundredths of a whole
LSB at 2402 MHz, the fraction f of the target drifts slowly along the residue, the step is f
or f - 1 LSB, and the flop gives a 1 with a probability near 1 - f. The bare sign then follows
the residue and drove the gain 0.7% low and the bow 2 LSB off (Fractional spur at 2402 MHz,
section 2). Weighed against its step, a sign that the step explains moves the loops by 1/4 of a
step at most, and one that contradicts it by up to 7/4.

A load sets the upper slice to its preset and clears the lower slice. Both loops hold their
state at integer channels, because the residue carries no information there.

### 6.6 Gear

After a reset or a gain load, the gain loop uses the STEPS shift in windows of coarse_cycles
updates. Each gain update is tallied +1 when it raises g and -1 when it lowers it. A window
whose net tally is under a quarter of its length moves the gain loop to the GEAR shift. The fine
gain step of 2^-11, up to 7/4 of it for a sign against its step, keeps the gain's dither small
enough that the hop's 1 us mean holds within 1 kHz in the noiseless model. With the DTC's edge
jitter in the model it does not at tt and ss: the largest 1 us mean error over the last 20 us of
the 60 us hop run is 1.13 kHz at tt, 1.96 kHz at ss and 0.79 kHz at ff (model bench hop_noise_khz,
clean-clone CI run of 17bb1f1), so the hop row is missed there for a chip (signoff/pending,
hop_with_jitter). A gain far off its
target keeps one direction and the coarse step.

The gear holds across a channel write and a relock, because the rescale keeps g per reference
period. A coarse restart after each hop moved the gain by about 0.16% as the loop started, 1024
cycles into LOCKED, which lifted the hop's 1 us mean error past 1 kHz for about 2 us at some
corners (doc/notes/model-hop-settling.md).

The bow loop holds its register until the gain has geared. A gain still several percent off
reads as a bow through the loop's lag on the residue sawtooth (0.16 to 1.5 LSB in the logic
bench's gain cases and the core pipeline cases), which the bow would shed only over thousands of
cycles. It then runs one window of coarse_cycles updates at the STEPS shift and goes on at the
GEAR shift, both 15 by default.

### 6.7 Gain across a channel write

The gain is held per reference period, G = N g, so a hop from 2402 to 2480 MHz does not arrive
with g 3.2% off. At channel_load the core computes g_new = floor(g_old x ch_old / ch_new) on the
whole 30-bit register, multiplying by the old channel one bit a cycle over 30 cycles and
dividing by the new one one quotient bit a cycle over 42 cycles. The gain loop is stopped
meanwhile (lms_running is low), updates still in the slices are dropped, and the result is
clipped to the register's range.

### 6.8 Status

gain_limit, bow_limit and trim_limit are set while the register sits at an end of its range.
one_sided is set after 4096 equal signs in a row in LOCKED and clears at the next change of the
sign. A dead sampling flop, or an offset beyond the trim, gives such a run, which the 1 ns
window flop cannot see.

## 7. Timing

The pipeline is shown below for rising edge k, where acc(k) is the accumulator after edge k.

| Edge | Register | Value |
|---|---|---|
| rising k | accumulator, look-ahead copy | acc(k), acc(k + 2) |
| rising k | ratio_next | N0 + carry(k) - 16 |
| rising k | stage 1 | 768 - q and p of acc(k + 1) |
| rising k | stage 2 | the target of acc(k) |
| rising k | code_next, error | code from acc(k - 1), the code of reference edge k + 1 |
| rising k | sign_seen | the sign of reference edge k - 1 |
| rising k | edge_expected, regressors | share and regressors of the code formed at edge k - 1 |
| rising k | expected products, sign weights | of the code formed at edge k - 2 |
| rising k | gain, bow lower slices | update with the sign of edge k - 2, its share and its residue terms |
| rising k | trim_next | offset loop count with the sign of edge k - 2 and its share |
| falling k + 1/2 | ratio | ratio_next |
| falling k + 1/2 | code | code_next |
| falling k + 1/2 | trim | trim_next |

prog_latch loads the ratio at divider edge k + 1, and the divider uses it for the cycle that
ends at edge k + 2, which is therefore early by acc(k)/M of a VCO period. The code of reference
edge k + 2 is formed from the same acc(k) at rising edge k + 1, so the code register runs one
reference cycle behind the ratio. Every multiplier and adder sits in a full-period path between
rising edges. Only plain register copies cross to the falling edge, so the half-period paths
carry no logic. The sign is launched by the sampling flop about 1 ns after reference edge j,
captured at rising edge j + 1 and used at rising edge j + 2.

## 8. Co-simulation in ngspice

### 8.1 Wrapper

natiq_cosim has exactly one input vector and one output vector, because vlnggen reorders ports
and d_cosim maps bits in vector order. The bits are listed below, MSB first, in the order of
the d_cosim instance's port lists.

| Vector | Width | Bits |
|---|---|---|
| control | 3 | clk rst sign |
| analog | 28 | code6..code0 d3..d0 band3..band0 icode4..icode0 preset1 preset0 trim5..trim0 |

The loop bench plays CAL, SEARCH and CLOSE itself, so the wrapper holds the core's locked input
high and the core starts in its LOCKED behaviour from the presets when rst falls. Band, pump
code and filter preset are registered copies of their plusargs. Until the reference has clocked
the logic in reset, the outputs show the reset state, as they would after a long reset.

Three rules of ivlng (ngspice 45 with Icarus 13) must be kept. ivlng takes the first root
module, so the .vvp must be compiled with -s natiq_cosim. ivlng advances Icarus in steps of the
time unit, so the wrapper uses `timescale 1ps/1ps` to avoid quantising output edges. Port values
cross in 32-bit words, so no vector may be wider than 32 bits.

### 8.2 Run-time settings

ivlng passes the model's sim_args to vvp as its argument list, so the settings reach the
wrapper as plusargs, read in an initial block. No generated include file is needed. The plusargs
are shown below.

| Plusarg | Default | Meaning |
|---|---|---|
| +channel= | 2441 | channel in MHz |
| +gain= | 111.0 | preset g in code LSBs per VCO period (real, rounded to the upper slice, g x 1024 / 3) |
| +bow= | 0 | preset h x 2048 / 9, the bow's upper slice |
| +mu= | 6 | gain_shift |
| +bow_mu= | 15 | bow_shift |
| +lms= | 1 | lms_enable |
| +offset= | 1 | offset_enable |
| +wait= | 1024 | settle_cycles |
| +trim= | 32 | start value of the trim, 0 to 63 |
| +band= +icode= +preset= | 8, 16, 2 | static outputs |

A model line is written as follows.

    .model loop_logic d_cosim simulation="ivlng"
    + sim_args=["/work/main/build/rtl/natiq_cosim.vvp" "+channel=2402" "+gain=99.91796875" "+trim=32"]

### 8.3 Build

`python3 -m natiq.rtl` compiles every top into build/rtl/, and `python3 -m natiq.rtl natiq_cosim`
compiles only the wrapper. Each build runs `iverilog -g2012 -Wall -s <top>` over the sources of
section 1 and fails on any warning. A target is rebuilt only when a source is newer, so a make
rule can call the command with the .sv files as prerequisites.

### 8.4 Demonstration deck

natiq/benches/cosim_demo.py runs the wrapper in ngspice for 300 reference cycles after four
cycles of reset, with the offset loop alone for the first 100. The 96 MHz clock is a pulse
source with 100 ps edges behind 50 Ohm and 20 fF. Reset and sign are PWL sources behind 1 kOhm.
All three enter through adc_bridge with the threshold at vdd/2 and 1 ps delays, and the 28
outputs leave through dac_bridge with 100 ps edges. The sign sequence comes from the golden
model closed around a linear DTC (3.75 ps LSB, gain preset 10% low, 6 ps of offset at the flop)
at 2402 MHz, so the trim and the gain move. The bow holds, because the gain's first window of
512 updates ends after the run. Each output word is sampled a quarter period
after each rising edge and compared with the model. The bench exits non-zero on any mismatch or on an
output between levels.

The results are shown below. CPU time is that of the ngspice process, including 0.27 s for
the model header that the bench runner always loads.

| Corner | Cycles | Mismatches | CPU time (s) |
|---|---|---|---|
| tt | 300 | 0 | 1.5 |
| ss | 300 | 0 | 1.4 |
| ff | 300 | 0 | 1.2 |

## 9. Verification

### 9.1 Unit tests

tests/test_logic.py compiles natiq_loop_tb with Icarus and runs it in two modes. In vector
mode a stimulus from the golden model drives the testbench, which compares every ratio, code,
gain, trim and bow word on every cycle. In loop mode the testbench closes the loop itself around
a linear DTC with an ideal divider, a slow phase loop (gain 1/64 a cycle) and a static offset at
the sampling flop that the trim takes up at 1 ps a step, and the test replays the recorded signs
through the golden model. tests/test_logic_top.py runs the golden model of the whole logic
around a simple stand-in for the loop (bands 22 MHz apart at 80 MHz/V, a preset that settles in
120 cycles and a linear DTC once the loop is closed), and compares the RTL with it on every
cycle through natiq_logic_tb: a cold start, a hop with register writes and reads, the overrides
with a FINE word, and a dead flop through FAIL, OFF and a new start. Its model tests check the
pump codes, the table checks, the span, a refused channel and a search past the top band.

The core's cases are listed below.

| Case | Pass rule |
|---|---|
| channels 2402, 2441, 2480, 2400 with 20 ps of offset and 0.3 ps rms jitter, 5000 cycles through the gear, vector mode | no mismatch |
| 2402 MHz with bow shifts of 14 and 16 through the gear, 5000 cycles, vector mode | no mismatch |
| random sign stream, 90% high, then 10%, then balanced, vector mode | no mismatch |
| hop from 2402 to 2480 MHz at cycle 1000, vector mode | no mismatch, gain rescaled 72 cycles after the write |
| 100 random channels and FINE words, each with a hop at cycle 150 and a random preset and bow, 300 cycles each, vector mode | no differing cycle, codes clipped at 0 and at 127 in some cases |
| bow of +20 and -20 LSB with the code clipped at 127 and 0 | no mismatch |
| pipeline at 2402, 2441, 2480 with LSB 3.75 and 8.33 ps, noiseless and with 0.3 ps rms jitter | residual within 2 LSB peak to peak over the last 2000 of 14000 cycles, g within 1% of T/LSB |
| the same at 3.75 ps and 0.3 ps with 20 ps of offset | as above, and the trim within 2 steps of 20 ps |
| channel 2400 | gain unchanged, residual within 2 LSB peak to peak |
| sign stuck at 1 | reported as a calibration failure, one_sided set and the trim at 63 |
| wrong code, wrong trim, short or missing vector file | reported as a failure |

The golden model's own tests add a one-sided sign at +-25 ps of offset, for which the trim must
lie within 3 steps of the offset 250 cycles after the offset loop starts (it gets there in 160
to 250 cycles), the closed gate under a one-sided sign, the wait of 1024 cycles, the slow count
under the LMS loops, the trim's limits, the rescale and the centred regressors, which add to
zero over the channel's residues. natiq_channel's sequence must give the constants of the direct
formulas for every channel from 2390 to 2495 MHz and seven FINE words, 26 cycles after the write,
and the target of every seventh residue must lie within 1/512 LSB below and 7/6144 of g plus
1/512 LSB above the exact delay. A sliced register must add a step of +-1, +-5000 and +-70 000
exactly. Four single edges check the limited step (section 6.2): a
plain step of 1/2 LSB, 31/32 LSB up and down taken the other way, and a step kept because the
error would leave 5/8 LSB. Over 2000 cycles at a fixed gain of 120.2 and 88.4 LSB at 2402 MHz,
no step may exceed 15/16 LSB and the error must stay within 5/8 LSB and go beyond 1/2 LSB. The
bow must hold through a balanced window of the gain, then step by its STEPS shift for one window
and by its GEAR shift after it, and both gears must hold across a channel write and clear at a
gain load. The share of a sign that its step explains must be 8, 10, 12, 4, 14 and 2 for steps
of 0, 15, 29, -28, 57 and -256 in 1/256 LSB, must reach the loops with its code's residue terms, and
a geared gain must move by 14/8 of a step for a sign against its step and by 2/8 for one with it,
in both directions, while the coarse gain moves one step either way.

### 9.2 Logic bench

`make logic` (python3 -m natiq.benches.logic, the command bench logic of signoff/natiq.toml)
runs the cocotb cases in tests/logic/logic_cases.py on Icarus with natiq_logic as the top. Each
rising edge's outputs set one cycle of the cycle-stepped plant (natiq.edge_model.Plant), which
steps the reference path, DTC, divider, detector, pump, filter and VCO with one corner's block
figures (tests/cases/blocks_{tt,ss,ff}.json, from the block benches' schematic runs), and its
sampling flop and window flop feed the next rising edge. The divider restarts on the reference
edge that ends the restart pulse, ideally, as section 4 describes: aligned, with the detector
cleared, so the bench's times to LOCKED and its hop times are those of an ideal restart. Registers are written and read through the APB-style port
only. The clock of the RTL runs at 10.416 ns, and the plant keeps the exact 96 MHz period.

The cases and their pass rules are listed below. T/LSB is taken over the chord of the DTC curve
from code 0 to the codes that the channel uses.

| Case | Pass rule |
|---|---|
| cold start at 2402, 2441 and 2480 MHz at tt, ss and ff | LOCKED through CAL, SEARCH, CLOSE and ACQUIRE, held for 2000 cycles; band within 5 MHz of the nearest mid-rail band; band 0 counted within 2 counts of the plant's beat at both presets; Kvco x Icp within 15% of 80 MHz/V x 200 uA for every band |
| hop 2402 to 2480 MHz and back at tt, after 9000 cycles of lock | LOCKED again; gain error against T/LSB of the new channel under 1% right after each hop (printed) |
| gain loop from 10% high and 10% low at tt, linear DTC, 2402, 2441 and 2480 MHz | after 9000 cycles at mu = 2^-6 and 4000 at 2^-9: gain within 1% of T/LSB and the time error within 2 LSB peak to peak over 1000 cycles |
| constant 20 ps at the flop, linear DTC, gain 5% high | the trim moves within 3 steps of 20 ps over the 1024 cycles of the offset loop alone, then the gain within 1% |
| channels 2389 and 2496 written in LOCKED, then the flop stuck high | pslverr, STATUS.refused, CHANNEL unchanged, the loop undisturbed for 1000 cycles; then STATUS.one_sided and trim_limit |
| the oscillator 80 MHz higher in LOCKED | SEARCH, STATUS.lost, and LOCKED again in a lower band |
| a flop stuck high, and bands 8 to 15 80 MHz higher | FAIL with cause entry and hole, never LOCKED |

The file also holds crossing_cold_start, which no group of the bench names, so the bench runs 21
cases. It takes its block table from the file named in NATIQ_CROSSING_BLOCKS and is run by the
cold start of the count-point bench (doc/model.md section 5).

The results of `make logic` on the revision with the limited step and the bow's wait are shown
below. Every figure comes from the RTL in Icarus around the model plant (schematic block figures).
The logic bench on 4da96b6, with the datapath of section 6 and the search of section 5.2, gave
the same verdict in every case, with the cold starts at ff at Kvco x Icp 1.014 to 1.155 and the
hop to 2480 MHz in 17.1 us; its other figures are not copied into this table.

| Case | Result | Figures |
|---|---|---|
| cold start tt 2402, 2441, 2480 | pass | bands 7, 8, 9; LOCKED after 802 to 808 us; band 0 counted 173, 213 against 173.2, 212.3; Kvco x Icp 1.00 to 1.10; time error 5.5 to 6.5 ps |
| cold start ss 2402, 2441, 2480 | pass | bands 10, 11, 12; band 0 counted 79, 110 against 78.5, 110.2; Kvco x Icp 0.93 to 1.02; time error 10.7 to 11.9 ps |
| cold start ff 2402, 2441, 2480 | pass | bands 3, 5, 6; band 0 counted 271, 318 against 271.1, 317.8; Kvco x Icp 0.96 to 1.03; time error 4.3 to 6.3 ps |
| hop | pass | gain error -0.34% before, -0.34% right after the hop to 2480 MHz, -0.53% right after the hop back; 16.1 us from each write to LOCKED |
| gain from +10% and -10% at 2402 | pass | +0.016% and -0.008%, time error 1.64 and 1.63 LSB peak to peak |
| gain from +10% and -10% at 2441 | pass | -0.022% and -0.042%, time error 1.85 and 1.81 LSB peak to peak |
| gain from +10% and -10% at 2480 | pass | +0.364% and -0.319%, time error 1.85 and 1.62 LSB peak to peak (six residues leave a dead zone, see Gain loop bias at a coarse DTC LSB, section 2) |
| 20 ps at the flop | pass | trim moved 24 steps for 25.3; gain +0.02% |
| refused channels, flop stuck in lock | pass | STATUS 0x3346 (LOCKED, refused, table, trim at its limit, one-sided) |
| loss of lock | pass | left LOCKED after 21 cycles, LOCKED again 27.2 us later in band 5 instead of 8 |
| dead flop, band table with a hole | pass | FAIL with cause entry after 7582 cycles, and with cause hole at band 8 |

Before the limited step, gain_high_tt_2402 left 2.01 LSB, because a near-whole code crossed a
whole value and first-order feedback took both of its extreme steps (Residual of the gain case at
2402 MHz, section 2). The time error of the cold starts, taken over the last 200 of 2000 cycles in
LOCKED with each corner's DTC curve and jitter, went from 6.0 to 8.0 ps to 5.5 to 6.5 ps at tt,
from 11.9 to 14.1 ps to 10.7 to 11.9 ps at ss, and from 5.2 to 6.2 ps to 4.3 to 6.3 ps at ff.

The whole bench took 4.6 CPU minutes, 269 s for the 21 cases (1 to 18 s a case, most of it the
75 000 cycles of CAL) and 4 s for the reset test, the same as before the change when both ran
side by side. With the LMS sign inverted (tests/faults/lms_sign_inverted.patch) 8 of the 21 cases
fail: the six gain cases end 50 to 56% off with 34 to 44 LSB of residual, the offset case ends 51%
off, and the hop case ends 41% and 66% off right after its two hops. The bench counts them
without a crash.

With the weighted sign (section 6.5) the bench fails only the three cold_ff cases, whose Kvco x
Icp check does not involve the LMS loops, in 5.0 CPU minutes. The six gain cases end -0.232% to
+0.382% off with 1.64 to 1.98 LSB of time error, the 20 ps case moves the trim 26 steps and ends
+0.12% off, and the hop case's gain is -0.27% off before and -0.26% and -0.39% right after its
hops. With the fault patch rewritten for the weighted update, 11 of the 21 cases fail: the three
cold_ff cases, the six gain cases 51 to 56% off, the offset case 51% off and the hop case 41%
off right after the hop to 2480 MHz (run with the fine gain step at 2^-10).

### 9.3 Reset test

natiq_reset_tb brings the logic into each of the eight states around a behavioural beat source
(FAIL with the flop stuck high), then asserts the reset with every input unknown. It counts the
output bits that are x or z after the first whole clock and in the three cycles after it, and
in 64 cycles after the release with the inputs known again. A power-up with every register
unknown is run first. The bench prints the count as reset_unknown and fails if a state was not
reached. The run of this landing gave 0 unknown bits from the power-up and every state, in
3.4 s. With the reset of the band register removed, the same test counts 16.

### 9.4 Core pipeline results

The pipeline cases start with g 10% low and no offset, use mu = 2^-6 for 4000 cycles and then
2^-9. Their results are shown below, from the RTL of 4da96b6 in loop mode, with the residual of
the single-cycle datapath before it.

| LSB (ps) | Channel | Jitter (ps rms) | Offset (ps) | g error (%) | Residual (LSB p-p) | Before (LSB p-p) | Verdict |
|---|---|---|---|---|---|---|---|
| 3.75 | 2402 | 0 | 0 | -0.060 | 1.913 | 1.912 | pass |
| 3.75 | 2402 | 0.3 | 0 | -0.046 | 1.911 | 1.853 | pass |
| 3.75 | 2402 | 0.3 | 20 | -0.046 | 1.911 | 1.853 | pass |
| 3.75 | 2441 | 0 | 0 | -0.045 | 1.927 | 1.921 | pass |
| 3.75 | 2441 | 0.3 | 0 | -0.034 | 1.914 | 1.877 | pass |
| 3.75 | 2441 | 0.3 | 20 | -0.034 | 1.914 | 1.877 | pass |
| 3.75 | 2480 | 0 | 0 | -0.486 | 1.453 | 1.453 | pass |
| 3.75 | 2480 | 0.3 | 0 | -0.268 | 1.500 | 1.450 | pass |
| 3.75 | 2480 | 0.3 | 20 | -0.268 | 1.500 | 1.450 | pass |
| 8.33 | 2402 | 0 | 0 | -0.358 | 1.870 | 1.873 | pass |
| 8.33 | 2402 | 0.3 | 0 | -0.364 | 1.872 | 1.873 | pass |
| 8.33 | 2441 | 0 | 0 | -0.077 | 1.969 | 1.927 | pass |
| 8.33 | 2441 | 0.3 | 0 | -0.056 | 1.924 | 1.922 | pass |
| 8.33 | 2480 | 0 | 0 | +0.317 | 1.376 | 1.374 | pass |
| 8.33 | 2480 | 0.3 | 0 | +0.447 | 1.378 | 1.375 | pass |

No case is listed as a miss. The gain at 8.33 ps and 2402 MHz ends 0.36% low (Gain loop bias
at a coarse DTC LSB, section 2). At 3.75 ps and 2480 MHz without noise it ends 0.49% low, in the
dead zone that the six residues leave without noise (same note, section 2). At 8.33 ps and
2441 MHz the residual keeps 0.03 LSB of margin.
With the code one reference cycle late, every pipeline case fails by more than 100 LSB. With the
LMS paired with the residue of the edge before or after, 2441 and 2480 MHz fail with g 4 to 23%
off, while 2402 MHz passes because its residue moves by only 1/48 a cycle.

## 10. Physical implementation

### 10.1 Flow

The logic is taken from rtl/ to a routed layout by the stock OpenROAD flow on sky130hd. `make flow`
runs flow/run.sh, which calls the flow in $FLOW_HOME with flow/config.mk and flow/constraint.sdc
and leaves every result under build/flow/. Yosys reads the SystemVerilog with read_slang. The flow
repairs timing at two corners in one session, and its own repair after the clock tree is skipped
and redone in flow/post_cts.tcl once the constraints have been read again with the clock
propagated. The corners are listed below. The slow and fast Liberty bracket the specification's
ss (1.71 V, 85 C) and ff (1.89 V, -40 C) corners, since the kit has no view at those points.

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold, repair |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold, repair |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | synthesis, power |

The settings that depart from the platform's defaults are shown below, with the notes that
explain them.

| Setting | Value | Reason |
|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.45 | routing congestion (doc/notes/flow-placement-congestion.md) |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0, 0 | CPU time (doc/notes/flow-repair-cpu.md) |
| TNS_END_PERCENT, SKIP_LAST_GASP | 5, 1 | CPU time while the slow corner misses |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair against the 5% derate |
| NUM_CORES | 1 | CPU time on a busy host (doc/notes/flow-thread-cpu.md) |

### 10.2 Constraints

The clock is 96 MHz (10.417 ns) at the clk port, with 0.10 ns of setup and 0.05 ns of hold
uncertainty and a 0.10 ns edge. Every cell and net delay is derated by 5%, late by 1.05 and
early by 0.95. Port delays count from the clk port and not from the tree's mean arrival,
because the analog blocks take the reference straight from ref_buffer, so the tree's latency
is part of every port path. Inputs are driven by sky130_fd_sc_hd__buf_2 and every output
carries 10 fF. The port delays are shown below.

| Ports | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| rst, psel, penable, pwrite, paddr, pwdata | 3.0 | 0.2 | register bus and reset from the host |
| sign, wide | 2.0 | 0.3 | detector flops, about 1 ns after the reference edge |
| code, ratio, trim | 1.0 | 0.0 | falling-edge registers, settled 1 ns before the rising edge at the DTC and prog_latch |
| prdata, pready, pslverr, enable, divider_restart, band, icode, preset, state | 2.0 | 0.0 | read data and static controls |

The paths into the falling-edge registers (code_next to code, ratio_next to ratio, trim_next
to trim, and the reset) and from them to code, ratio and trim are real half-period paths
(section 7). They keep their single half-period check, with no multicycle or false path.

### 10.3 Flow bench

`python3 -m natiq.benches.flow` (the command bench flow of signoff/natiq.toml) runs flow/run.sh,
or reads a finished run when given its folder, and fails on a failed step, a missing report or
an unparsed line. Violations are the detailed router's DRC report after its last iteration
plus the net violations of the last antenna check. Slack, power, area and cells come from
OpenSTA in OpenROAD (flow/corner.tcl) on 6_final.odb with the flow's extracted parasitics
(6_final.spef), one corner at a time with only that corner's Liberty loaded and the 5% derate
of the constraints. Power is vectorless, at OpenSTA's default input activity, at the typical
Liberty. Cells are the standard cells with a signal pin, so fill, tap and decap cells are left out. The worst paths and
every failing endpoint of each corner are kept in the bench's folder (slow.max.rpt,
slow.ends.rpt and so on).

### 10.4 Results

`make flow` on 4da96b6 routes the logic with no DRC or antenna violation. It took 49 CPU minutes
on one thread, 39 of them in detailed routing and 6.6 in global routing, while a clean-clone CI
run shared the host. The flow bench's figures of that run (python3 -m natiq.benches.flow
build/flow) are shown below, on the routed layout with the flow's extracted RC and the 5%
derate.

| Figure | slow | fast | typical |
|---|---|---|---|
| worst setup slack (ns) | -13.44 | +0.62 | |
| setup TNS (ns) | -1117 | 0 | |
| worst hold slack (ns) | +0.41 | +0.10 | |
| power, vectorless (mW) | | | 18.7 |

The die is 304 000 um2 and holds 12 512 standard cells of 132 646 um2 (11 865 after synthesis),
against 17 669 cells and a vectorless 88.4 mW before the datapath was shaped for the period. The
bench reports 498 drivers without extracted parasitics. The vectorless power assumes OpenSTA's
default activity, which toggles the arithmetic far more often than the LMS loops do, so it bounds
the power from above.

### 10.5 Paths that miss the period

Every miss is at the slow corner, in paths that hold a multiplier or an adder of more than about
10 bits, because the platform maps each adder to a ripple of full and half adder cells of about
0.9 ns a bit there. The modules and their worst paths are listed in
doc/notes/logic-datapath-96mhz.md, with the steps that remain. The rows logic_route,
logic_setup and logic_hold stand on signoff/pending, and the flow bench is not yet in CI.
