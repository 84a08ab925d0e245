# DTC layout: traps of Magic and its sky130 device generators

The layout script met the traps below. Each is now handled in layout/dtc.tcl.

| Failure | Cause | Fix |
|---|---|---|
| Every rectangle drawn at twice its size | the kit's magicrc sets `snap lambda`, in which `box values` takes lambda (10 nm) | the script sets `snap internal` (5 nm) after loading each cell |
| Later rectangles drawn into a device cell | `magic::gencell_makecell` leaves the edit cell changed | every device cell is made before the first layout cell is loaded |
| MIM rows could not be closer than 2.85 um | the generator draws the bottom-plate contact (via3 and m4) beside the capacitor | the cells are turned 90 or 270 degrees, with the contact pointing away from the island band |
| poly spacing errors between the fingers of multi-finger gates | for l under 0.26 um the generator alternates gate contacts above and below the fingers, which leaves narrow notches beside a gate bar | the gap between the fingers is filled with poly |
| licon.9 with psdm.5a beside the tap strips | a generator gate contact under the fingers sat 0.19 um from the p-tap strip of the rail | the diffusions start 1.0 um above the rail |
