#!/usr/bin/env python3
"""Temperature coefficient of VREF after calibration: a search-only calibration transient at the corner's
temperature, then a DC temperature sweep from 0 to 70 C with the code it found pinned by tie cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mysticnull import measure  # noqa: E402
from mysticnull.decks import LOAD, PARENTS, SimulationError, kit_cells, project_file  # noqa: E402


# DECK PARTS

def pinned_logic(code):
    text = project_file("benches/logic_pinned.sp")
    for bit in range(6):
        tie = "sg13g2_tiehi" if code >> bit & 1 else "sg13g2_tielo"
        text = re.sub(rf"(?m)^(Xd{bit} d{bit} vdd vss) sg13g2_tie\w+", rf"\1 {tie}", text)
    return text


def run(folder, name, body, netlist):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(f"* tempco {name}\n{header}\n{netlist}\n{kit_cells(netlist, body)}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed in {name}; see {folder / (name + '.log')}")


# CALIBRATION, THEN THE SWEEP

def calibrate(folder, netlist):
    body = "\n".join([project_file("circuits/logic_if.sp"), *map(project_file, PARENTS), """
Vsup vdd 0 PWL(0 0 2u {vdd})
Vrst rst_src 0 PWL(0 0 5u 0 5.02u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 PULSE(0 {vdd} 10u 20n 20n 4.98u 10u)
Rclk clk_src clk 1k

* STEP CONTROL
* Every clock edge starts 40 ns of vertices 2 ns apart on an idle source, so that ngspice takes
* short steps while the logic and its switches change. Without them the search stopped with
* "Timestep too small" at a clock edge at ss with wcs resistors, 1.2 V, 27 C.
Vsteps steps 0 PWL(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0 24n 0 26n 0
+ 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 5u 0) td=10u r=0
Rsteps steps 0 1k
Xdut vdd 0 vref clk rst_n cal_done mystic_null
""" + LOAD + """Xdone_load done_out cal_done vdd 0 sg13g2_buf_1
* The run ends 320 us after the ramp, because with the bounded start-up core_ok comes later than the
* first 10 us and cal_done follows it by 27 clock cycles.
.save v(cal_done) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.tran 100n 320u
.control
set wr_singlescale
set wr_vecnames
* 15 digits, because the short steps at the clock edges lie closer than 10 digits resolve
option numdgt=15
run
wrdata calibrate.txt v(cal_done) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.endc
"""])
    run(folder, "calibrate", body, netlist)
    wave = measure.read_table(folder / "calibrate.txt")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    measure.crossing(wave["time"], wave["v(cal_done)"], half)
    return sum((wave[f"v(xdut.d{bit})"][-1] > half) << bit for bit in range(6))


def sweep(folder, netlist, code):
    body = "\n".join([pinned_logic(code), *map(project_file, PARENTS), """
Vsup vdd 0 {vdd}
Xdut vdd 0 vref 0 0 cal_done mystic_null
""" + LOAD + """* The first point, 72 C, is outside the range and is dropped. At slow the operating point at
* 70 C was not found, while the one at 72 C was, and every later point starts from its neighbour.
* At slow, mismatch sample 7 needed more than the default 50 iterations at 6 C.
.options itl2=400 gminsteps=20
.dc temp 72 0 -2
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(vref)
.endc
"""])
    run(folder, "sweep", body, netlist)
    temperature, columns = measure.temperature_sweep(folder / "sweep.txt")
    return temperature, columns["v(vref)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        code = calibrate(folder, netlist)
        temperature, vref = sweep(folder, netlist, code)
        tc = measure.box_tc(temperature, vref)
    except (SimulationError, measure.MeasureError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"tc_ppm = {tc:.6g}")
    print(f"vref_min_mv = {vref.min() * 1e3:.6g}")
    print(f"vref_max_mv = {vref.max() * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
