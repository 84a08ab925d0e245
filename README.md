# natiq

natiq is a 2.4 GHz quadrature LO synthesizer IP for a Bluetooth transceiver in SKY130 at 1.8 V.
It is a fractional-N charge-pump PLL with a complementary quadrature LC VCO, a chain of four 2/3
cells dividing by 24 to 26, a 96 MHz reference and a 7-bit digital-to-time converter (DTC) that
delays each reference edge by the complement of the accumulator residue. A sampling flop beside
the phase detector gives the sign of what is left, and an LMS loop in the logic trims the DTC gain.

```
ref_in ─ ref_buffer ─┬─ dtc ─ ref_del ─┬─ pfd ─ pump ─ loop_filter ─ vctrl ─ qvco ─ lo_buffer x4 ─ I+ I- Q+ Q-
                     │   ▲ code  sign ─┤    ▲                                  │
                     │   │             └────┼──── div ─ divider ─ div_tap (I) ─┘  (Q: dummy taps)
                     └── logic (96 MHz) ────┴── ratio, band, pump code, preset
bias: pump, CML and VCO tail references
```

## 1. Results

RESULTS_TABLE

## 2. Sign-off

natiq needs the `signoff` command, which judges the benches against the specification's corners
and rows (`signoff run signoff/natiq.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, which lists every row, cell,
bench and planted fault not met or not built yet, with its figure or reason.

## 3. Getting started

Two commands do all the set-up on a fresh machine with the tools of the design environment
(ngspice 45 with XSPICE and ivlng, Icarus Verilog, Python 3.11 and the kit under `$PDK_ROOT`).

```
make loop            # the whole transistor core at CH=2441 for 40 reference cycles, started near lock
make check           # RTL build, unit tests and the whole sign-off run (the test command of CI)
```

The make targets are listed below.

| Target | Action |
|---|---|
| `make blocks CORNER=ss` | VCO, DTC, detector-pump and divider benches at one corner (tt, ss, ff) |
| `make loop CH=2441` | the whole transistor core in ngspice for 40 reference cycles, started near lock |
| `make model CH=2402 HOP=2480` | block characterisation at the corner and the loop model |
| `make rtl` | compiles the loop logic and its co-simulation wrapper with Icarus |
| `make test` | unit tests of the measurements, the model and the logic |
| `make check` | RTL, unit tests and `signoff run signoff/natiq.toml` |
| `make logic`, `make dtc`, `make datasheet` | not built yet, and fail with a message |

## 4. Files

The repository is laid out as shown below.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a cell, plus `oscillator.spice` and `divider.spice` above them |
| `natiq/benches/` | the command benches (`vco`, `dtc`, `pump`, `divider`, `loop` and its `model` part) |
| `natiq/` | measurements, the kit header, the linear loop model and the edge-by-edge model |
| `rtl/` | the loop logic in SystemVerilog, its d_cosim wrapper and testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the logic datasheet and design notes |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` |
