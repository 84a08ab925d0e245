# Divider: cell 2 clocked through too small a swing

Cell 2 takes its clock from the CML output of cell 1 through the same coupling network as
cell 1. With 60 fF coupling capacitors against about 40 fF of clock-pair gates and a 0.45 V
output swing, cell 2 saw about 0.13 V on each clock gate. Its clock pairs did not switch fully,
the hold phase leaked, and cell 2 divided by 2 when it was asked for 3.

The coupling capacitors were raised to 150 fF and the loads to 2 kOhm, which gives 0.6 V of
swing at 300 uA. Cell 2 now sees about 0.25 V on each gate and divides by 3 at every corner.
