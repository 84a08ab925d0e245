# natiq

natiq is a 2.4 GHz quadrature LO synthesizer IP for a Bluetooth transceiver in SKY130 at 1.8 V.
It is a fractional-N charge-pump PLL with a complementary quadrature LC VCO, a chain of four 2/3
cells dividing by 24 to 26, a 96 MHz reference and a 7-bit digital-to-time converter (DTC) that
delays each reference edge by the complement of the accumulator residue. A sampling flop beside
the phase detector gives the sign of what is left, from which LMS loops in the logic trim the DTC's
gain and bow and an offset loop balances the flop's own trim. A sequencer in the same logic
calibrates Kvco and the pump code of every band at start-up, and searches the band at each
channel write.

```
ref_in ─ ref_buffer ─┬─ dtc ─ ref_del ─┬─ pfd ─ pump ─ loop_filter ─ vctrl ─ qvco ─ lo_buffer x4 ─ I+ I- Q+ Q-
                     │   ▲ code  sign ─┤    ▲                                  │
                     │   │             └────┼──── div ─ divider ─ div_tap (I) ─┘  (Q: dummy taps)
                     └── logic (96 MHz) ────┴── ratio, band, pump code, preset
bias: pump, CML and VCO tail references
```

## 1. Results

The figures below are the worst over the corners tt (1.8 V, 27 C), ss (1.71 V, 85 C, passives high)
and ff (1.89 V, -40 C, passives low), from the clean-clone CI run of `signoff run` on both
configurations at 1f60285, the same figures as the run of 18c42aa but for the model's hop at tt. Every block figure comes from
the schematic with junction areas, and with wire loads estimated in the benches where a net is
long, except the DTC and its sampling flop, which are drawn (doc/dtc_layout.png, written by layout/png.py) and simulated from Magic's extraction in
every bench that holds them: the dtc bench, the loop bench's settling and core runs and the model
bench's characterisation. The model figures come from the edge model and the linear loop model fed
with the same runs' block characterisation, the pump's measured charge transfer included, and the
jitter is an estimate from .noise and simulated sensitivities, because ngspice has no periodic
noise analysis. The datasheet (doc/datasheet.md, written by `make datasheet` from the run's report)
gives every row at every corner.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| Lowest frequency, lowest band | at most 2390 MHz | 2289.1 MHz | ff | vco bench | schematic |
| Highest frequency, highest band | at least 2495 MHz | 2619.0 MHz | ss | vco bench | schematic |
| Band overlap | at least 15 MHz | 29.9 MHz | ss | vco bench | schematic |
| Quadrature error | at most 5 deg | 0.23 deg | ff | vco bench | schematic |
| Quadrature error, five mismatch seeds (stretch) | at most 2 deg | 2.21 deg, missed | tt | vco bench | schematic |
| Oscillator drift, 50 to 250 ns from rest (project row) | within 0.5 MHz | 0.28 MHz | tt, ff | vco bench | schematic |
| DTC full scale | at least 418 ps | 477.0 ps | ff | dtc bench, both configurations | extracted |
| Reference spur | at most -40 dBc | -90.9 dBc | ff | pump bench | schematic |
| Reference spur, ten mismatch seeds | at most -40 dBc | -90.7 dBc | tt | pump bench | schematic |
| Pump gain at 5 ps over 100 ps | at least 0.8 | 1.12 | ss | pump bench | schematic |
| Divider count errors, 24 to 26 at 2.75 GHz | 0 | 0 | all | divider bench | schematic, bias cell's references |
| Divider latency, d to new period | 2 edges | 2 edges | all | divider bench | schematic, bias cell's references |
| CAL's count points at ss, 1.71 V, -40 C, ratio 21 (project row) | 0 wrong | 0 of 32, 2125.1 to 2689.2 MHz | ss, 1.71 V, -40 C | make crossing-counts on the code of 10a2564, outside CI | schematic, oscillator into the divider |
| CAL's beat count at ss, 1.71 V, -40 C, transistors against the plant (project row) | at most 1 beat apart | 1 beat (band 15 at 2689.2 MHz: 67 and 66 in 200 cycles) | ss, 1.71 V, -40 C | make crossing-counts on the code of 10a2564, outside CI | schematic with the drawn DTC's extraction, and model |
| Cold start at ss, 1.71 V, -40 C (project row) | LOCKED | LOCKED 802.7 us after reset | ss, 1.71 V, -40 C | make crossing-counts on the code of 10a2564, outside CI | RTL around the model of that condition |
| Bandwidth, lowest, with CAL's codes at the corner's temperature | at least 0.6 MHz | 0.70 MHz | ss | model bench | model |
| Bandwidth, highest, with CAL's codes at the corner's temperature | at most 1.5 MHz | 1.22 MHz | ss | model bench | model |
| Phase margin, with CAL's codes, worst count and one code high | at least 50 deg | 51.2 deg | ss | model bench | model |
| Hop 2402 to 2480 MHz, within 1 kHz | at most 40 us | missed at tt and ss with the DTC's jitter, whose 1 us mean error over the last 20 us of the 60 us hop run stays above 1 kHz (1.13 kHz at tt, 1.96 at ss; 0.79 at ff); the noiseless model's hop takes 25.0 us at tt, 21.9 at ss and 18.9 at ff | tt, ss | model bench | model, noiseless and with the DTC's jitter; ideal divider restart |
| Fractional spur at 2402 MHz | at most -40 dBc | -48.7 dBc | ff | model bench | model, extracted DTC curve |
| Fractional spur (stretch) | at most -45 dBc | -50.8 dBc at tt, -50.3 at ss, -48.7 at ff | ff | model bench | model, extracted DTC curve |
| Jitter, 10 kHz to 10 MHz at 2441 MHz | at most 2.0 ps | 2.40 at tt, 1.84 at ss, 3.16 at ff (missed) | ff | model bench | model estimate |
| Lock, mean frequency error, last 20 cycles | at most 10 ppm | 5.39 at tt, 1.43 at ss, 2.56 at ff | tt | loop bench, settling run | schematic, extracted DTC, fitted oscillator and divider |
| Lock, largest divider-to-reference error | at most 25 ps | 7.7 at tt, 24.8 at ss (listed as lock_phase_margin), 16.3 at ff | ss | loop bench, settling run | schematic, extracted DTC, fitted oscillator and divider |
| Share of high flop signs, last 64 cycles (project row) | 0.3 to 0.7 | 0.47 at tt, 0.50 at ss, 0.41 at ff (trim 24, 38, 45) | all | loop bench, settling run | schematic, extracted DTC |
| Wrong divider periods, whole core | 0 | 0 | all | loop bench, core run | schematic, extracted DTC |
| Correction after a 20 ps step, whole core | +1 | +1 (-4.43 to -7.08 fC a cycle) | all | loop bench, core run | schematic, extracted DTC |
| Power, buffers and loads included | at most 60 mW | 30.0 mW (26.3 at ss, 33.5 at ff) | tt | loop bench, core run | schematic, extracted DTC |
| Model against the loop runs | at most 20% | settling run 12.1% at tt, 9.3% at ss, 7.6% at ff; core run 18.0% at tt, 74.4% at ss, 66.9% at ff (missed) | ss | loop bench | model against schematic with the extracted DTC |
| Logic bench, reset test | 0, 0 | 3 failed cases of 21 (missed, Kvco x Icp at ff), 0 | | logic bench | RTL around the model, extracted DTC tables |
| Logic through the stock flow | no violation, no negative slack | setup -13.44 ns at slow (missed), +0.62 at fast; hold +0.41 and +0.10 ns; 0 routing violations; 12 512 cells (make flow on 4da96b6) | slow | make flow, outside CI | routed layout, extracted RC |

Rows that are not built or not met stand in `signoff/pending` with their figure or reason. The sign-off
run judges the hop row on the noiseless model's figure; a chip, whose DTC has the jitter, misses it at
tt and ss (`hop_with_jitter`). The hop, cold-start and write-to-LOCKED times assume the edge model's
ideal divider restart, and the bandwidth rows hold with the pump codes that CAL picks at the corner's
own temperature; held while the temperature moves they miss, so CAL is run again after it has moved.
Datasheet section 5 gives both in full.

CI's time is set by CPU. Every bench makes every run that it reads, in its own folder, and no
run is kept for another bench, a fault's rerun or a later sign-off run, so `make check` makes the
runs that `signoff run` makes on each configuration. Sign-off starts every bench run at once and
every simulation waits for a free core of the machine, the loop bench's first and the model
bench's next; the DTC's curve is made in segments side by side and the logic bench runs its cases
in eight groups. The cuts of the plan's CPU budget (architecture section 6) are built: a pump
mismatch sample leaves out the static current sweep, natiq.toml's dtc bench measures the range
alone, the model and loop benches' DTC runs hold the codes at the middle trim, and the whole-core
run shares the align run's warm-up (doc/notes/ci-time.md section 8).

A clean-clone run of `.ci/run` at 1f60285 on this host's 8 cores took 49.6 minutes of wall
time and 376.5 CPU minutes by its own `times` (371.3 user, 5.2 system), exit 0, with nothing
beside it; natiq.toml ended in SIGNOFF OPEN with the rows of `signoff/pending` and dtc.toml in
SIGNOFF PASS, and the 622 unit tests passed beside the sign-off runs. Its figures are those of the
runs of 9af1ae1, 7538934, 2f49426 and 18c42aa but for the model bench's hop at tt, which changed when the plant came
to read the sampling flop at the rising reference edge (doc/notes/model-sign-at-rising-edge.md).
This host is slower than the one of the 18c42aa run: the benches took 2.07 times its CPU (370.9
against 179.4 CPU minutes), and six earlier runs of the same benches on it took 504.4, 451.2,
420.9, 422.1, 395.6 and 380.3, so its speed varies by a fifth between runs. That is near the 2.93 by which CI's host
exceeded an earlier host of this project on 0064191 (445.4 against 152.2 CPU minutes;
doc/notes/ci-time.md section 8), and the plan's budgets were set on a host of CI's speed, so this
run's figures stand beside them directly. Each bench prints its own wall and CPU time
(`bench_wall_s`, `bench_cpu_s`) and the time its runs waited for a core (`bench_wait_s`); the table
below adds them up over the corners and mismatch samples of the 1f60285 run, in the rows of the
plan's budget table, with the 18c42aa run on the faster host beside them. A bench's longest run
counts from sign-off's start of all runs, so it holds its waits.

| Bench or fault | Runs | CPU minutes, 1f60285 run | 18c42aa run, faster host | Plan's budget | Longest run, minutes |
|---|---|---|---|---|---|
| vco | 3 corners, 5 mismatch samples | 31.1 | 18.1 | 37 | 37.7 |
| pump | 3 corners, 10 mismatch samples | 22.1 | 11.5 | 20 | 38.9 |
| divider (bias cell included) | 3 corners | 10.3 | 4.4 | 12 | 39.4 |
| dtc, natiq.toml (range alone) and dtc.toml (whole curve, schematic beside) | 3 corners each | 1.7 + 30.7 = 32.4 | 17.9 | 40 | 37.4, 38.3 |
| model (with the jitter estimate) | 3 corners | 56.1 | 30.4 | 60 | 29.3 |
| loop (band choice, DTC code runs, settling run, pump transfer, one core run) | 3 corners | 134.1 | 51.7 | 140 | 28.1 |
| logic | once | 12.8 | 7.2 | 13 | 37.4 |
| flow | not in CI | | | 15 | |
| faults: DTC bits 5 and 6 (model bench), PFD reset (pump bench), LMS sign (logic bench) | 3, 3 corners, once | 52.8 + 5.8 + 13.4 = 72.0 | 38.0 | 87 | 9.9, 8.3, 9.4 |
| total of the benches | | 370.9 | 179.4 | 424 | |

The count-point bench of `make crossing-counts` (192.0 CPU minutes and 38.2 minutes of wall time in
its run of 10a2564 on the project's host) runs outside CI. The 1f60285 run's total stands within
the plan's budget, but the pump (11% over) stands over its own, and doc/notes/ci-time.md section 8 gives each bench its next cut. The landed commit differs
from the run's in its documents and the pending list.

## 2. Sign-off

natiq needs the `signoff` command, which judges the benches against the specification's corners
and rows. Two configurations are signed off: signoff/dtc.toml holds the drawn DTC (DRC in Magic
and KLayout, LVS, and the dtc bench on the extracted netlist), and signoff/natiq.toml the whole
synthesizer (every block bench, the loop and model benches and the logic bench). Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row, cell, bench and planted fault not met or not built yet,
with its figure or reason.

The release check (`make release`, `signoff run --release` on both configurations) repeats every
bench, so it runs outside CI, and it was not run for this landing. What stands between natiq
and a release is the list in `signoff/pending` together with the one stretch row still missed:

| Open item | Figure | Reason, record |
|---|---|---|
| jitter | 2.40 ps at tt, 3.16 ps at ff (model) | the QVCO tail mirror's flicker; three attempts in doc/notes/jitter-attempts.md |
| model agreement, core run | 74.4% at ss, 66.9% at ff (18.0% at tt) | the oscillator's residue after the core run's trim; doc/notes/model-agreement-attempts.md, doc/notes/loop-core-shared-warm-up.md |
| lock phase margin at ss | 24.8 ps against 25 | the drawn DTC's slower output edge; doc/notes/loop-lock-phase-drawn-dtc.md |
| logic bench | 3 of 21 cases | Kvco x Icp at ff up to 1.158 of the design product, over the case's 15% |
| LMS sign fault | not judged | the logic bench fails without it |
| logic through the stock flow | setup -13.44 ns at slow on the routed layout (make flow on 4da96b6) | the platform's adders ripple at about 0.9 ns a bit, so the products and the adds of more than about 10 bits need carry-save or look-ahead forms (doc/notes/logic-datapath-96mhz.md) |
| hop with the DTC's jitter | 1.13 kHz at tt and 1.96 kHz at ss over the 1 kHz (0.79 at ff) | the DTC's edge noise through the loop |
| loops at ss, 1.71 V, -40 C | the cold start locks (make crossing-counts on 10a2564); after a hop to 2402 MHz the offset loop ends at trim 63 with the divider 149.7 ps behind and the sign one-sided, so the gain loop does not converge and the gain keeps the preset that it held at lock; the fractional spur at 2402 MHz is -68.0 dBc and the hop to 2480 MHz within 0.16 kHz with GAIN written from that condition's own DTC curve, which a chip's host does not have, and from GAIN's reset value the spur misses the specification's -40 dBc (RTL around the model; no run starts from the reset value) | the pump's static offset there beyond the flop trim, listed under crossings (doc/notes/crossings.md section 3.7) |
| quadrature error with mismatch (stretch) | 2.21 deg at tt, five seeds | lag resistors, varactors and LO buffers; three attempts in doc/notes/qvco-quadrature-mismatch.md |

## 3. Getting started

Two commands do all the set-up on a fresh machine with the tools of the design environment
(ngspice 45 with XSPICE and ivlng, Icarus Verilog, Python 3.11 and the kit under `$PDK_ROOT`).

```
make loop            # the whole transistor core at CH=2441 for 40 reference cycles, started in lock
make check           # RTL build, unit tests and the whole sign-off run (the test command of CI)
```

The make targets are listed below. `make blocks`, `loop`, `loop-tolerance` and `model` first draw
the DTC, extract it and merge the extraction, as sign-off does, and their benches take that netlist
(named to them in `NATIQ_DTC_NETLIST`). Each target prints a line as each stage starts, with the DTC
that it takes.

| Target | Action |
|---|---|
| `make blocks CORNER=ss` | VCO, DTC, detector-pump and divider benches at one corner (tt, ss, ff) |
| `make loop CH=2441` | the whole transistor core in ngspice for 40 reference cycles, started in lock |
| `make loop-tolerance` | the settling run again at a four times tighter tolerance, and the difference |
| `make model CH=2402 HOP=2480` | block characterisation at the corner, the edge model's rows (hop, spur, bandwidth) and the jitter estimate |
| `make logic` | the cocotb bench of the whole logic around the edge model, and the Icarus reset test |
| `make rtl` | compiles the loop logic and its co-simulation wrapper with Icarus |
| `make test` | unit tests of the measurements, the model and the logic |
| `make check` | RTL, the DTC's layout and netlist, then the unit tests beside `signoff run` on signoff/dtc.toml and signoff/natiq.toml |
| `make dtc` | draws the DTC and its sampling flop in Magic (layout/dtc.tcl) into build/dtc/, extracts it and merges the extraction (`make dtc-layout`, then `make dtc-netlist`) |
| `make dtc-layout` | the layout alone |
| `make dtc-netlist` | Magic's extraction of the drawn DTC (`signoff extract`), merged into one instance a device (natiq/netlist.py) |
| `make dtc-joins CORNER=ss` | the DTC's curve in one run through every code against the code segments that the benches make, code by code, outside CI (after `make dtc`) |
| `make crossing-counts` | CAL's count points on transistors (the oscillator into the divider at ratio 21, every band at one and two thirds of vdd), the logic's cold start around the model, and CAL's beat count on transistors against the plant's at the count points of bands 14 and 15, at ss, 1.71 V and -40 C, by `signoff run crossings/crossing_ss_cold.toml`, outside CI (about 190 CPU minutes) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd (flow/run.sh), read by `python3 -m natiq.benches.flow` |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off report |
| `make release` | the release check of both configurations |

## 4. Files

The repository is laid out as shown below.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a cell, plus `oscillator.spice` and `divider.spice` above them |
| `natiq/benches/` | the command benches (`vco`, `dtc`, `pump`, `divider`, `loop` and its `model` part, `jitter`, `logic`, and `cal_counts` with its cold start `crossing_start` and beat count `beat_counts`) |
| `natiq/` | measurements, the kit header, the linear loop model, the edge-by-edge model and the logic's golden model |
| `rtl/` | the logic in SystemVerilog (sequencer, calibration, search, LMS loops, registers), its d_cosim wrapper and testbenches |
| `layout/` | the DTC's layout script for Magic and its picture |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the logic |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of CAL's count points at ss, 1.71 V and -40 C, run by `make crossing-counts` outside CI |
| `doc/` | the datasheet, the design review table, the logic datasheet and design notes |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` |
