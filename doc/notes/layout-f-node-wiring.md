# DTC layout: wiring on the f nodes

## 1. Failure

The first array drew every unit as its own tile, with its switches under its MIM and a via
stack from the top plate down to them. Extraction gave 2.15 fF of wiring on each unit's f node,
two thirds of the MIM, and LVS found one f node for every unit where the schematic has one
for every bit.

## 2. Cause

The top plate can only reach the switches through m3 at least 1.34 um clear of every
capacitor, so each unit carried a long m4 strap, an m3 island and an m1 line under the
bottom-plate m3 that covered the whole tile. Joining the tiles of a bit then needed buses
whose length did not follow the bit's weight: a bus across the array costs about 0.1 fF a
micron, and bit 6 needs its wiring to match the lower bits within about 0.3 fF for a DNL
under 0.1 LSB at code 64.

## 3. Fix

Two units share a column, one above and one below an island band, with one island, one via
stack and nf=2 switches whose shared middle contact is f. Columns of a bit are joined by m3
along the band, and the two halves of bits 4 to 6 by bridges under the band whose length
grows with the bit. Three choices bring the wiring per unit to the same value on every bit:

- each bridge runs between a vss shield and an x shield, because coupling to x takes weight
  off a bit (an idle unit's f sits at vdd while x moves) and coupling to vss adds it;
- m4 shields between columns of different bits turn the coupling from one bit's straps to
  the next, which otherwise changed with the code, into coupling to vss or x; the tie of
  each shield is chosen per boundary;
- short trim stubs on a spare track under the band add what is still missing, with lengths
  taken from the extracted capacitance of each f node.

From the extracted netlist every bit now carries 0.25 fF of wiring weight per unit (bit 0
0.21, bit 2 0.31), and a load model of the curve built from those capacitances gives 0.15 LSB
of INL and 0.09 LSB of DNL.
