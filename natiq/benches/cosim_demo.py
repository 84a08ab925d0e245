# ---------------------------------------------------------------------------
# natiq/benches/cosim_demo.py  loop logic co-simulated in ngspice
# ---------------------------------------------------------------------------
import os
import resource
import sys

import numpy as np

from .. import kit, logic_model, ngspice, rtl

# ---------------------------------------------------------------- run settings
CHANNEL = int(os.environ.get("CH", "2402"))
CYCLES = 300
RESET_CYCLES = 4
LSB_PS = 3.75                       # DTC target full scale of 480 ps over 128 codes
START_ERROR = 0.9                   # gain preset against T / LSB, so the LMS moves
STEP_SHIFT = 6
WAIT = 100                          # offset loop alone, so the LMS loops run too
BAND, ICODE, PRESET, TRIM = 8, 16, 2, logic_model.TRIM_MIDDLE
OFFSET_PS = 6.0                     # static offset at the sampling flop, so the trim moves
REFERENCE_PS = 1e6 / logic_model.REFERENCE_MHZ
SIGN_DELAY_PS = 300.0               # sampling flop clock-to-output after the reference edge

# Bits of the output vector, MSB first, as the wrapper packs them.
OUTPUTS = ([f"code{bit}" for bit in range(6, -1, -1)] + [f"d{bit}" for bit in range(3, -1, -1)]
           + [f"band{bit}" for bit in range(3, -1, -1)] + [f"icode{bit}" for bit in range(4, -1, -1)]
           + ["preset1", "preset0"] + [f"trim{bit}" for bit in range(5, -1, -1)])


def golden():
    """Settings, the sign sequence and the expected outputs at each rising edge."""
    target = 1e6 / CHANNEL / LSB_PS
    settings = logic_model.Settings(CHANNEL, logic_model.gain_preset_word(START_ERROR * target),
                                    step_shift=STEP_SHIFT, settle_cycles=WAIT)
    dtc = logic_model.LinearDtc(CHANNEL, LSB_PS, offset_ps=OFFSET_PS)
    records, _ = logic_model.run_closed_loop(settings, dtc, CYCLES)
    return settings, records


def sign_source(records, vdd):
    """PWL of the sign: edge j's sign appears after edge j and is taken at edge j + 1."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, record in enumerate(records):
        when = (RESET_CYCLES + index) * REFERENCE_PS + SIGN_DELAY_PS
        new = vdd * record[0]
        if new != level:
            points += [(when, level), (when + 100.0, new)]
            level = new
    return " ".join(f"{time:.1f}p {value:g}" for time, value in points)


def deck(settings, records, target):
    vdd = kit.vdd()
    stop_ps = (RESET_CYCLES + CYCLES + 0.5) * REFERENCE_PS
    release_ps = (RESET_CYCLES - 0.25) * REFERENCE_PS
    preset = settings.gain_preset / 256
    arguments = " ".join(f'"+{name}={value}"' for name, value in (
        ("channel", CHANNEL), ("gain", f"{preset:.8f}"), ("mu", STEP_SHIFT), ("lms", 1), ("offset", 1),
        ("wait", WAIT), ("band", BAND), ("icode", ICODE), ("preset", PRESET), ("trim", TRIM)))
    digital = " ".join(f"n{name}" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)
    probes = " ".join(f"v({name})" for name in OUTPUTS)
    return f"""
.option method=trap

* ---------------------------------------------------------------- reference clock and controls
vclk clk_source 0 pulse(0 {{vdd}} 0 100p 100p {REFERENCE_PS / 2 - 100:.3f}p {REFERENCE_PS:.3f}p)
rclk clk_source clk 50
cw_clk clk 0 20f
vrst rst_source 0 pwl(0 {{vdd}} {release_ps:.1f}p {{vdd}} {release_ps + 100:.1f}p 0)
rrst rst_source rst 1k
vsign sign_source 0 pwl({sign_source(records, vdd)})
rsign sign_source sign 1k

* ---------------------------------------------------------------- bridges and logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
ain [clk rst sign] [nclk nrst nsign] to_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{target}" {arguments}]
alogic [nclk nrst nsign] [{digital}] loop_logic
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p
aout [{digital}] [{analog}] to_analog

.tran 200p {stop_ps:.1f}p
.control
run
wrdata outputs.txt v(clk) {probes}
.endc
"""


def decode(table, vdd):
    """Output words sampled a quarter period after each rising edge past reset."""
    words = []
    for index in range(CYCLES):
        when = (RESET_CYCLES + index + 0.25) * REFERENCE_PS * 1e-12
        row = np.searchsorted(table[:, 0], when)
        if row >= len(table):
            raise ngspice.SimulationError(f"the run stopped before cycle {index}")
        levels = table[row, 2:]
        if np.any(np.abs(levels - vdd / 2) < vdd / 4):
            raise ngspice.SimulationError(f"an output is between levels at cycle {index}")
        words.append(dict(zip(OUTPUTS, (levels > vdd / 2).astype(int))))
    return words


def field(word, name, width):
    return sum(int(word[f"{name}{bit}"]) << bit for bit in range(width))


def main():
    folder = ngspice.run_folder("cosim_demo")
    target = rtl.build("natiq_cosim")
    settings, records = golden()
    vdd = kit.vdd()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.simulate(folder, "cosim_demo", deck(settings, records, target), [])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    table = ngspice.read_table(folder / "outputs.txt", 1 + len(OUTPUTS))
    mismatches = 0
    for index, (word, record) in enumerate(zip(decode(table, vdd), records)):
        _, ratio, code, _, _, trim, _ = record
        seen = (field(word, "code", 7), field(word, "d", 4), field(word, "band", 4),
                field(word, "icode", 5), field(word, "preset", 2), field(word, "trim", 6))
        expected = (code, ratio, BAND, ICODE, PRESET, trim)
        if seen != expected:
            mismatches += 1
            if mismatches <= 10:
                print(f"cycle {index}: code d band icode preset trim {seen}, expected {expected}")

    ngspice.emit("cosim_cycles", CYCLES)
    ngspice.emit("cosim_mismatches", mismatches)
    ngspice.emit("cosim_cpu_s", cpu, "s")
    if mismatches:
        sys.exit(1)


if __name__ == "__main__":
    main()
