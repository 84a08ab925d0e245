# DTC code timing

The idle load units are precharged to vdd. A code step is harmless while x rises or is high,
which covers the logic's update on the falling reference edge. A step while the DTC input is
high (x low) connects units at vdd to x and lifts it through the output trip point. With the
code stepped 2.5 ns before the falling edge at tt, the glitch sweep counted two extra output
edges in six steps. The bench keeps its code steps between 30 ps before and 150 ps after the
middle of the falling input edge, where none occur.

The bench's first timing run also failed at ff, because the AC-coupled input leads the source
there and the falling edge of the DTC input came before the search window opened. Every edge
search now opens a quarter period ahead of the source edge.
