# ---------------------------------------------------------------------------
# natiq/rtl.py  Icarus builds and runs of the loop logic
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .kit import ROOT

RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"
SOURCES = [RTL / name for name in (
    "natiq_pkg.sv",
    "natiq_channel.sv",
    "natiq_accumulator.sv",
    "natiq_dtc_code.sv",
    "natiq_gain_lms.sv",
    "natiq_bow_lms.sv",
    "natiq_offset_loop.sv",
    "natiq_sign_monitor.sv",
    "natiq_loop_logic.sv",
    "natiq_beat_counter.sv",
    "natiq_lock_detect.sv",
    "natiq_calibration.sv",
    "natiq_band_search.sv",
    "natiq_sequencer.sv",
    "natiq_registers.sv",
    "natiq_logic.sv",
)]
TOPS = {
    "natiq_cosim": [RTL / "natiq_cosim.sv"],
    "natiq_loop_tb": [RTL / "tb" / "natiq_loop_tb.sv"],
    "natiq_logic_tb": [RTL / "tb" / "natiq_logic_tb.sv"],
    "natiq_reset_tb": [RTL / "tb" / "natiq_reset_tb.sv"],
}


class RtlError(RuntimeError):
    pass


def build(top, folder=BUILD):
    """Compile one top with iverilog -g2012 into folder/<top>.vvp, unless it is up to date."""
    files = SOURCES + TOPS[top]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    if target.exists() and target.stat().st_mtime > max(path.stat().st_mtime for path in files):
        return target

    # compile beside the target and rename, so parallel builds never see half a file
    handle, scratch = tempfile.mkstemp(dir=folder, suffix=".vvp")
    os.close(handle)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", scratch] + [str(path) for path in files]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"warning|sorry", done.stderr, re.I):
        Path(scratch).unlink(missing_ok=True)
        raise RtlError(f"iverilog failed for {top}:\n{done.stderr}")
    os.replace(scratch, target)
    return target


def run(target, plusargs=(), timeout=600):
    """Run a compiled bench in vvp and return its output."""
    command = ["vvp", "-n", str(target)] + [f"+{item}" for item in plusargs]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RtlError(f"vvp ran over {timeout} s on {target.name}") from error
    if done.returncode != 0:
        raise RtlError(f"vvp exited {done.returncode} on {target.name}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description="Compile the loop logic with Icarus Verilog.")
    parser.add_argument("tops", nargs="*", default=sorted(TOPS), help="tops to build (default: all)")
    arguments = parser.parse_args()
    try:
        for top in arguments.tops:
            if top not in TOPS:
                raise RtlError(f"unknown top {top}; known: {', '.join(sorted(TOPS))}")
            print(build(top).relative_to(ROOT))
    except RtlError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
