# Divider stops at CAL's upper count points at ss, 1.71 V and -40 C

## What fails

At slow transistors, 1.71 V and -40 C with high passives the divider, driven by the oscillator
at ratio 21 with the bias cell feeding its CML references and the oscillator's tail, counted right
up to 2561 MHz and stopped between 2561 and 2591 MHz (count-point bench, make crossing-counts on
3219226). CAL counts every band at one and two thirds of the supply through the sampling flop's
beats, and the upper bands lie at 2591 to 2689 MHz there. Five of the 32 points read 0, under the
entry check, and the logic's cold start around the model of that condition ended in FAIL with
cause entry at band 14.

## Cause

Cell 2's end-of-cycle latch samples mod3 and fo2 together on each rise of fo1. With cell 3 clocked
on the rising edge of fo2, mod3 had to settle within one fo1 cycle: fo2 through cml_to_cmos (about
355 ps at this condition, 173 ps hot), cell 3's clock to modo (228 ps) and the mod3 inverter
(78 ps), about 720 ps in all. The bias cell gives the CML cells 31% less current here, the CML
outputs swing 0.40 to 0.47 V instead of about 0.6 V, and the converter slows with cell 2's swing.
The setup margin was 75 ps at 2500 MHz and about 5 ps at 2700 MHz. Past it, cell 2's master forms
only a narrow pulse that its slave does not pass, cell 1 receives no modulus input and div stays
low.

## Fix

Cell 3 is now clocked on the falling edge of fo2 (the converter's output inverted), so mod3 has
two fo1 cycles, four input cycles, to reach cell 2's latch. At ss_cold and 2900 MHz mod3 settles
611 ps before the sample that must take it and 639 ps after the one that must miss it. A NOR with
rst in place of an inverter holds clk3 low during reset, so that cell 3's masters are transparent
and the chain starts from a known state; with a plain inverter clk3 was high in reset, and at ff,
1.71 V, -40 C with low passives the first period after the release counted 26. The ratio register,
clocked by mod3, now loads four to five input cycles before div instead of about three. The CML
cells, the converter, the CMOS cells and the bias cell are unchanged.

The divider alone (the divider bench's deck held at ratio 21, a sine through div_tap, the bias
cell's references) then counted every period right at 2850 MHz at each of the 16 crossings of tt,
ss and ff transistors with 1.71 and 1.89 V, -40 and 85 C and high or low passives listed below, at
2900 MHz at the five -40 C low-passive ones, and at 3000 MHz at ss_cold. The oscillator reaches
2805 MHz at CAL's upper point at ff (blocks_ff.json).

| Transistors | Supply | Temperature | Passives |
|---|---|---|---|
| ss | 1.71 and 1.89 V | -40 and 85 C | high |
| ss | 1.71 V | -40 C | low |
| tt | 1.71 V | -40 and 85 C | high |
| tt | 1.71 and 1.89 V | -40 and 85 C | low |
| ff | 1.71 and 1.89 V | -40 and 85 C | low |
| ff | 1.71 V | 85 C | high |

## Attempts

Each variant below was run in the same way at the same crossings, at 2850 MHz (ss_cold at
2800).

| Variant | Result |
|---|---|
| both CML references 45% up, loads unchanged | ss_cold counts to 2900 MHz; the swing reaches 0.8 to 1.1 V hot, which the latches' headroom does not take |
| both references 45% or 25% up, loads scaled down to keep the swing | 1.45x passes ss_cold at 2800 but fails seven low-passive or hot crossings; 1.25x fails ss_cold |
| cell 1's reference 45% up | ss_cold still fails at 2800 |
| cell 2's reference 15%, 25% or 45% up | ss_cold passes 2800 to 2850, but at 85 C, 1.71 V and low passives cell 2 swings 0.83 V or more and stops at any frequency |
| cell 2's reference 15% up with the clock re-biased at 1.0 V | worse at ss_cold and hot |
| cml_to_cmos with a wider tail, wider pair, or every device doubled | converter breaks or its falling delay grows to 428 ps |
| div_tap in place of cml_to_cmos, with or without a buffer | ss_cold counts to 2900 MHz, but hot low-passive crossings fail: one self-biased inverter swings clk3 only 0.45 to 1.22 V there |
| stronger mod3 inverter, prog_latch clocked from its own inverter | small gain, ss_cold still fails |
| cell 3 on the falling edge of fo2, plain inverter | ss_cold counts to 2900 MHz; 15 of 16 crossings pass, the 16th counts 26 in its first period after reset |
| the same with the NOR on rst | every crossing passes (the fix) |

## Result

With the fix, make crossing-counts counts every one of the 32 points right, up to 2689.2 MHz,
and the divider bench counts at 2.75 GHz with latency 2 at tt, ss and ff with the bias cell
feeding it. The cold start at this condition still ends in FAIL, now on CAL's beat count (the
note on the crossings, section 3.7).
