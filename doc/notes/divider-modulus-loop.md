# Divider: modulus loop of cell 2 too slow at ss

The modulus output of cell 3 must reach cell 2 within two input cycles of the fo edge of cell
2 that caused it, which is 727 ps at 2.75 GHz. At ss the path took about 760 ps: 43 ps in
cell 2, 257 ps in cml_to_cmos, 99 ps in the clock buffer of cmos_div23, 270 ps from clock to
modo and 92 ps in the inverter that gives the inverted modulus input. Cell 2 never saw its
modulus input in time, cell 1 never received one, and div stayed low at ss.

The path was shortened in four places: the converter tail was widened to about 250 uA, the
CMOS cell uses its clock input directly for one phase, the end-of-cycle flop has a stronger
slave gate, and the unused true modulus input of cell 2 is tied high instead of loading mod3.
The path now takes about 540 ps at ss, leaving about 190 ps of slack at 2.75 GHz.
