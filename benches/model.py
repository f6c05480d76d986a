#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mysticnull import measure, model  # noqa: E402
from mysticnull.decks import KIT, LOAD, PARENTS, SimulationError, kit_cells, project_file  # noqa: E402

MOS_MISMATCH = KIT / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SAMPLES = 1000
SEED = 20260
BLOCK_SAMPLES = 60
BLOCK_SEED = 7
DAC_UNITS = 8
LOOP_STEP = 5e-3  # V in the second core's loop, for the slopes of VGS against ln I
NOISE_BANDS = {"noise_uv": (0.1, 10.0), "noise_wide_uv": (10.0, 100e3)}


# DECK PARTS

def device_lines(name, pattern):
    """Instance lines of a schematic whose names match pattern, without their comments."""
    lines = [line.split("$", 1)[0].rstrip() for line in project_file(name).splitlines()
             if re.match(rf"(?i){pattern}\s", line)]
    if not lines:
        raise SimulationError(f"{name} has no device matching {pattern}")
    return lines


def mismatch_header(header):
    """The corner's header with the kit's mismatch sections, and no fixed seed in .option.

    A seed in .option is applied again at every reset, which would draw the same sample each time.
    """
    text = re.sub(r"(?im)^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", header)
    text = re.sub(r"(?im)^(\.lib\s+\S+cornerRES\.lib\s+res_\w+)\s*$", r"\1_mismatch", text)
    text = re.sub(r"(?im)^(\.options?\b.*?)\s+seed=\S+", r"\1", text)
    if text.count("_mismatch") != 3:
        raise SimulationError("the corner's header does not load the MOS and resistor sections as expected")
    return text


def table(temperature, values):
    return ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temperature, values))


def run(folder, name, body, netlist, header=None):
    header = header if header is not None else Path(os.environ["SIGNOFF_HEADER"]).read_text()
    deck = folder / f"model_{name}.sp"
    deck.write_text(f"* model {name}\n{header}\n{netlist}\n{kit_cells(netlist, body)}\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"model_{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|no convergence", log, re.I):
        raise SimulationError(f"ngspice failed in {name}; see {folder / ('model_' + name + '.log')}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    analysis = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    print(f"model: {name}, ngspice analysis {analysis[-1] if analysis else 'not reported'} s, CPU {cpu:.1f} s", file=sys.stderr)
    return log


def echoed(log, key, width=None):
    """Rows of numbers that a deck echoed after the word key, width numbers a row when given."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise SimulationError(f"a line '{key}' holds a word that is not a number: {line.strip()}") from None
            if width is not None and len(rows[-1]) != width:
                raise SimulationError(f"a line '{key}' holds {len(rows[-1])} numbers, not {width}: {line.strip()}")
    if not rows:
        raise SimulationError(f"the deck echoed no line '{key}'")
    return np.array(rows)


# CORE AGAINST TEMPERATURE

CORE_NODES = ["a", "b", "x", "z", "d", "vref", "g", "i1", "i2", "i3", "i3a"]


def core_sweep(folder, netlist):
    """The core with an ideal loop, and a copy of it with LOOP_STEP in the loop, from 70 to 0 C."""
    copies, names = [], []
    for copy, offset in (("n", 0.0), ("s", LOOP_STEP)):
        for node in CORE_NODES:
            names.append(f"{node}_{copy}")
        copies.append(f"""Bloop_{copy} g_{copy} 0 V=max(0, min({{vdd}}, {{vdd}} - 0.4 + 1e4*(v(b_{copy}) - v(a_{copy}) - {offset:g})))
Xcore_{copy} vdd 0 g_{copy} a_{copy} b_{copy} vref_{copy} ibias_{copy} 0 core
Vbias_{copy} ibias_{copy} 0 0
""")
    lets = []
    for copy in "ns":
        for node in ("a", "b", "vref", "g"):
            lets.append(f"let {node}_{copy} = v({node}_{copy})")
        for node in ("x", "z", "d"):
            lets.append(f"let {node}_{copy} = v(xcore_{copy}.{node})")
        for current, device in (("i1", "xmp1.nsg13_lv_pmos"), ("i2", "xmp2.nsg13_lv_pmos"), ("i3", "xmp3.nsg13_lv_pmos"), ("i3a", "xm3a.nsg13_hv_nmos")):
            lets.append(f"let {current}_{copy} = abs(@n.xcore_{copy}.{device}[ids])")
    probes = " ".join(f"@n.xcore_{copy}.{device}[ids]" for copy in "ns" for device in ("xmp1.nsg13_lv_pmos", "xmp2.nsg13_lv_pmos", "xmp3.nsg13_lv_pmos", "xm3a.nsg13_hv_nmos"))
    nodes = " ".join(f"v({node}_{copy})" for copy in "ns" for node in ("a", "b", "vref", "g")) + " " + " ".join(f"v(xcore_{copy}.{node})" for copy in "ns" for node in ("x", "z", "d"))
    body = project_file("circuits/core.sp") + f"""
Vdd vdd 0 {{vdd}}
{''.join(copies)}
.nodeset v(g_n)={{vdd - 0.4}} v(g_s)={{vdd - 0.4}}

* The first point, 72 C, lies outside the range and is dropped.
.dc temp 72 0 -2
.control
save {nodes} {probes}
run
{chr(10).join(lets)}
set wr_singlescale
set wr_vecnames
wrdata model_core.txt {' '.join(names)}
rusage time
.endc
"""
    run(folder, "core", body, netlist)
    temperature, columns = measure.temperature_sweep(folder / "model_core.txt")
    return temperature, {name: columns[name] for name in names}


def core_parameters(temperature, sweep, reference=27.0):
    def nominal(node):
        return sweep[f"{node}_n"]

    def stepped(node):
        return sweep[f"{node}_s"]

    divider_current = nominal("i3") - nominal("i3a")
    values = {
        "vgs1": nominal("a"),
        "vgs2": nominal("x"),
        "loop_error": nominal("b") - nominal("a"),
        "i1": nominal("i1"),
        "i2": nominal("i2"),
        "i3": nominal("i3"),
        "i3a": nominal("i3a"),
        "vgs3": nominal("d"),
        "slope1": (stepped("a") - nominal("a")) / np.log(stepped("i1") / nominal("i1")),
        "slope2": (stepped("x") - nominal("x")) / np.log(stepped("i2") / nominal("i2")),
        "slope3": (stepped("d") - nominal("d")) / np.log(stepped("i3a") / nominal("i3a")),
        "r1": (nominal("b") - nominal("x")) / nominal("i2"),
        "r2": (nominal("z") - nominal("d")) / nominal("i3a"),
        "ra": (nominal("z") - nominal("vref")) / divider_current,
        "rb": nominal("vref") / divider_current,
    }
    for name, value in values.items():
        if not np.all(np.isfinite(value)) or (name != "loop_error" and np.any(value <= 0)):
            raise SimulationError(f"the core sweep gives an unusable {name}; see model_core.log")
    terms = {name: model.fit_term(temperature, value, reference) for name, value in values.items()}
    return model.Core(reference=reference, **terms)


# AMPLIFIER AT CODES 32 AND 31

AMP_CODES = {"32": "hi lo lo lo lo lo", "31": "lo hi hi hi hi hi", "gain": "hi lo lo lo lo lo"}


def amp_sweep(folder, netlist, temperature, sweep):
    """Input offset at codes 32 and 31 with the output at the level of G, from 70 to 0 C, and A0 at the corner."""
    bias = device_lines("circuits/core.sp", "XMPB")[0].split(None, 5)[5]
    parts = [f"""Vdd vdd 0 {{vdd}}
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xmid vdd 0 hi vmid mid_tap

* CORE LEVELS AGAINST TEMPERATURE
Bcm cm 0 V=pwl(temper, {table(temperature, sweep['a_n'])})
Bg gl 0 V=pwl(temper, {table(temperature, sweep['g_n'])})
"""]
    for name, code in AMP_CODES.items():
        if name == "gain":
            parts.append("""* OPEN LOOP AT THE BALANCE OF CODE 32
Bin_gain ins_gain 0 V=v(cm) + v(e_32)
Vac_gain inp_gain ins_gain dc 0 ac 1
""")
        else:
            parts.append(f"""* CODE {name}, OUTPUT HELD AT G BY THE INPUT
Be_{name} e_{name} 0 V=v(gl) - v(out_{name})
Bin_{name} inp_{name} 0 V=v(cm) + v(e_{name})
""")
        parts.append(f"""XMPB_{name} ibias_{name} gl vdd vdd {bias}
Xamp_{name} vdd 0 inp_{name} cm out_{name} ibias_{name} hi lo {code} lo lo hi amp
""")
    body = "\n".join([project_file("circuits/amp.sp"), *parts, """
* Sparse and 1 Tohm on every node, as in the amplifier's own bench, for the off DAC switches.
.options sparse rshunt=1e12
.dc temp 72 0 -2
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_amp.txt v(e_32) v(e_31)
op
let tail = abs(@n.xamp_32.xmt1.nsg13_lv_pmos[ids]) * 4
let dac_gate = v(xamp_32.pbd)
let out_level = v(out_32)
let mid_level = v(vmid)
let load_level = v(xamp_32.dn)
let stage_level = v(xamp_32.o1)
let cm_level = v(cm)
echo "levels $&tail $&dac_gate $&out_level $&mid_level $&load_level $&stage_level $&cm_level"
ac dec 5 0.01 1
let gain = abs(v(out_gain))
let a0 = gain[0]
echo "gain $&a0"
rusage time
.endc
"""])
    log = run(folder, "amp", body, netlist)
    return amp_figures(log, folder / "model_amp.txt")


def amp_figures(log, path):
    """Offsets against temperature from the amplifier's wrdata file, levels and A0 from its log."""
    amp_temperature, columns = measure.temperature_sweep(path)
    levels = echoed(log, "levels", 7)[-1]
    gain = echoed(log, "gain", 1)[-1][0]
    return {
        "temperature": amp_temperature,
        "offset_32": columns["v(e_32)"],
        "offset_31": columns["v(e_31)"],
        "tail": levels[0], "dac_gate": levels[1], "out": levels[2], "mid": levels[3],
        "load": levels[4], "stage": levels[5], "cm": levels[6], "a0": gain,
    }


# BLOCK MONTE CARLO AT THE CORNER

def mismatch_runs(folder, netlist, core, amp, temp, gate):
    """The blocks with the kit's mismatch sections at the core's levels, BLOCK_SAMPLES draws."""
    t = core.reference
    levels = {name: float(getattr(core, name).at(temp, t)) for name in ("vgs1", "vgs2", "vgs3", "i1", "i3a", "loop_error")}
    va, vx, vd = levels["vgs1"], levels["vgs2"], levels["vgs3"]
    vb = va + levels["loop_error"]
    vz = vd + float(core.r2.at(temp, t)) * levels["i3a"]
    devices = device_lines("circuits/core.sp", r"XMP[123]") + device_lines("circuits/core.sp", r"XM3\w*")
    unit = device_lines("circuits/dac.sp", r"XMU5_0")[0].split(None, 5)[5]
    dac_units = "".join(f"Vu{k} u{k} 0 {amp['load']:.6g}\nXMU{k} u{k} pbd vdd vdd {unit}\n" for k in range(DAC_UNITS))
    unit_lets = "".join(f"let unit{k} = abs(i(Vu{k}))\n  " for k in range(DAC_UNITS))
    unit_echo = " ".join(f"$&unit{k}" for k in range(DAC_UNITS))
    body = "\n".join([".subckt core_devices vdd vss g a b z d", *devices, ".ends core_devices", f"""
Vdd vdd 0 {{vdd}}

* PAIR AT EQUAL CURRENTS
Ipa vdd pa {levels['i1']:.6g}
Ipx vdd px {levels['i1']:.6g}
Xpair pa px 0 pair_array

* STRING AT THE CORE'S LEVELS
Vsb sb 0 {vb:.6g}
Vsx sx 0 {vx:.6g}
Vsz sz 0 {vz:.6g}
Vsd sd 0 {vd:.6g}
Xstring sb sx sz sd svref 0 res_string

* MIRROR AND M3 AT THE CORE'S LEVELS
Vmg mg 0 {gate:.6g}
Vma ma 0 {va:.6g}
Vmb mb 0 {vb:.6g}
Vmz mz 0 {vz:.6g}
Im3 vdd md {levels['i3a']:.6g}
Xdevices vdd 0 mg ma mb mz md core_devices

* INPUT PAIR, DRAIN CURRENTS BALANCED BY ITS INPUT
Itail vdd cs {amp['tail']:.6g}
Vcm icm 0 {amp['cm']:.6g}
* The balance is soft-limited to 50 mV, because one draw of an unlimited source settled at 4.4 V.
Bin iinp 0 V=v(icm) + 0.05*tanh(1e9*(i(Vdp) - i(Vdn)))
.nodeset v(iinp)={amp['cm']:.6g}
Vdp dp iload 0
Vdn dn iload 0
Vload iload 0 {amp['load']:.6g}
Xinput iinp icm dp dn cs input_pair

* DAC UNITS AT THE LEVEL OF THEIR BIAS
* Copies of one unit line stand in for the whole DAC, whose 107 kit devices took most of each redraw.
Vpbd pbd 0 {amp['dac_gate']:.6g}
{dac_units}
.control
setseed {BLOCK_SEED}
let sample = 0
while sample < {BLOCK_SAMPLES}
  reset
  op
  let pair = v(pa) - v(px)
  let r1 = ({vb:.6g} - {vx:.6g}) / abs(i(Vsb))
  let r2 = ({vz:.6g} - {vd:.6g}) / abs(i(Vsd))
  let divider = abs(i(Vsz)) - abs(i(Vsd))
  let ra = ({vz:.6g} - v(svref)) / divider
  let rb = v(svref) / divider
  let mp1 = abs(i(Vma))
  let mp2 = abs(i(Vmb))
  let mp3 = abs(i(Vmz))
  let m3 = v(md)
  let offset = v(iinp) - v(icm)
  {unit_lets}echo "block $&pair $&r1 $&r2 $&ra $&rb $&mp1 $&mp2 $&mp3 $&m3 $&offset {unit_echo}"
  let sample = sample + 1
end
rusage time
.endc
"""])
    log = run(folder, "blocks", body, netlist, mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    rows = echoed(log, "block", 10 + DAC_UNITS)
    if len(rows) != BLOCK_SAMPLES:
        raise SimulationError(f"the block run gave {len(rows)} samples, not {BLOCK_SAMPLES}")
    return rows


def block_sigmas(rows):
    """Mismatch of each block, with a check that the draws differ from sample to sample."""
    (pair, r1, r2, ra, rb, mp1, mp2, mp3, m3, offset), units = rows[:, :10].T, rows[:, 10:]
    if min(np.ptp(pair), np.ptp(r1), np.ptp(mp1), np.ptp(units)) == 0:
        raise SimulationError("every block sample came out the same, so the mismatch was not drawn")
    if np.max(np.abs(offset)) > 0.04:
        raise SimulationError("the input pair did not balance in every sample; see model_blocks.log")

    def relative(values):
        return float(np.std(values / np.mean(values), ddof=1))

    unit = relative(units.ravel())
    mismatch = model.Mismatch(
        pair=float(np.std(pair, ddof=1)),
        mirror=relative(mp3 / mp1),
        mp1mp2=relative(mp2 / mp1),
        mirror_mp1mp2=float(np.corrcoef(mp3 / mp1, mp2 / mp1)[0, 1]),
        r1=relative(r1), r2=relative(r2), ra=relative(ra), rb=relative(rb),
        m3=float(np.std(m3, ddof=1)),
    )
    bits = tuple(unit / np.sqrt(2.0 ** bit) for bit in range(model.BITS))
    return mismatch, float(np.std(offset, ddof=1)), bits, unit


def latch_sigma():
    """Input offset of the latch from the kit's VTH mismatch and its input pair's gate area."""
    found = re.search(r"(?m)^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", MOS_MISMATCH.read_text())
    if not found:
        raise SimulationError(f"{MOS_MISMATCH} gives no sg13g2_lv_nmos_delvto_mm")
    area = []
    for line in device_lines("circuits/latch.sp", r"XM[12]"):
        size = dict(re.findall(r"\b([wl])=([\d.]+)u\b", line))
        area.append(float(size["w"]) * float(size["l"]))
    return float(found[1]) * float(np.sqrt(sum(1 / a for a in area)))


# WHOLE CIRCUIT, CODE 32

def whole_body(netlist, analysis):
    return "\n".join([project_file("benches/logic_pinned.sp"), *map(project_file, PARENTS), """
Vsup vdd 0 {vdd}
Xdut vdd 0 vref 0 0 cal_done mystic_null
""" + LOAD + analysis])


def whole_sweep(folder, netlist, temp):
    """VREF from 70 to 0 C, then a second sweep down to the corner's temperature for the noise deck's start."""
    steps = max(1, int(np.ceil((72 - temp) / 2)))
    body = whole_body(netlist, f"""* The first point, 72 C, is outside the range and is dropped, as in the tempco bench.
* The operating point starts near the live one, as in the supply-rejection bench, and every node has
* 1 Tohm to ground, as in the loop bench: with the loop pull-down fault the point at 72 C and slow was
* not found without both.
.options rshunt=1e12
.nodeset v(xdut.g)={{vdd < 1.0 ? vdd-0.42 : vdd > 1.25 ? vdd-0.34 : vdd-0.38}} v(xdut.h)=0.58 v(xdut.out)=0.58
+ v(xdut.xamp.o1)=0.36 v(xdut.a)={{vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}} v(xdut.b)={{vdd < 1.0 ? 0.41 : vdd > 1.25 ? 0.28 : 0.35}}
.options itl2=400 gminsteps=20
.dc temp 72 0 -2
.control
save v(vref)
run
set wr_singlescale
set wr_vecnames
wrdata model_whole.txt v(vref)
dc temp 72 {temp:g} {-(72 - temp) / steps:.9g}
wrnodev model_whole_nodes.txt
rusage time
.endc
""")
    run(folder, "whole", body, netlist)
    temperature, columns = measure.temperature_sweep(folder / "model_whole.txt")
    return temperature, columns["v(vref)"]


def noise(folder, netlist):
    """Output noise of VREF in each band, closed loop, at the corner's temperature (V rms)."""
    analyses = []
    for name, (low, high) in NOISE_BANDS.items():
        analyses.append(f"""noise v(vref) Vnoise dec 5 {low:g} {high:g}
let total = onoise_total
echo "band {name} $&total"
""")
    nodes = (folder / "model_whole_nodes.txt").read_text()
    if ".ic " not in nodes:
        raise SimulationError("the whole-circuit sweep left no node voltages for the noise deck")
    body = whole_body(netlist, re.sub(r"(?m)^\.ic ", ".nodeset ", nodes) + f"""
* KLU breaks .noise, so this deck goes back to Sparse. It starts from the node voltages of the KLU
* sweep, because at slow Sparse took minutes to find the operating point alone, and at ss with bcs
* rhigh it found none until 1 Tohm was put from every node to ground (its noise is 0.15 nV/rtHz
* on the 1.2 Mohm of VREF). The output noise is wanted, so the input source is a dummy.
Vnoise nin 0 dc 0 ac 1
Rnoise nin 0 1k
.options sparse itl2=400 gminsteps=20 rshunt=1e12
.control
{''.join(analyses)}rusage time
.endc
""")
    log = run(folder, "noise", body, netlist)
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "band":
            values[words[1]] = float(words[2])
    missing = set(NOISE_BANDS) - set(values)
    if missing:
        raise SimulationError(f"the noise deck gave no figure for {', '.join(sorted(missing))}")
    return values


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        temperature, sweep = core_sweep(folder, netlist)
        core = core_parameters(temperature, sweep)
        amp = amp_sweep(folder, netlist, temperature, sweep)
        rows = mismatch_runs(folder, netlist, core, amp, temp, float(np.interp(temp, temperature, sweep["g_n"])))
        mismatch, offset_sigma, bit_sigma, half_sigma = block_sigmas(rows)
        whole_temperature, whole_vref = whole_sweep(folder, netlist, temp)
        bands = noise(folder, netlist)
    except (SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        return report(folder, temp, core, amp, mismatch, offset_sigma, bit_sigma, half_sigma, whole_temperature, whole_vref, bands)
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def report(folder, temp, core, amp, mismatch, offset_sigma, bit_sigma, half_sigma, whole_temperature, whole_vref, bands):
    offset_32 = model.fit_term(amp["temperature"], amp["offset_32"], core.reference)
    offset_31 = model.fit_term(amp["temperature"], amp["offset_31"], core.reference)
    step = float(offset_31.at(temp, core.reference) - offset_32.at(temp, core.reference))
    trim = model.Trim(
        step=step,
        offset=float(offset_32.at(temp, core.reference)),
        offset_sigma=offset_sigma,
        bit_sigma=bit_sigma,
        half_sigma=half_sigma,
        decision_sigma=latch_sigma() / amp["a0"],
        finite_gain=(amp["out"] - amp["mid"]) / amp["a0"],
    )

    values = model.samples(core, mismatch, trim, temp, SAMPLES, SEED)
    step_term = model.Term(offset_31.value - offset_32.value, offset_31.slope - offset_32.slope, offset_31.curve - offset_32.curve)
    box = np.arange(0.0, 70.5, 2.0)
    tc = model.tc_ppm(model.trimmed_vref(core, mismatch, trim, temp, offset_32, step_term, box, SAMPLES, SEED), box)
    sigmas = model.term_sigmas(core, mismatch, trim, temp, SAMPLES, SEED)
    epsilon = float(np.mean(model.residual(trim)))
    gain = float((model.vref(core, temp, epsilon + 1e-3) - model.vref(core, temp, epsilon)) / 1e-3)
    predicted = model.vref(core, whole_temperature, offset_32.at(whole_temperature, core.reference))
    agreement = float(np.max(np.abs(predicted - whole_vref)))
    with open(folder / "model_samples.txt", "w") as handle:
        handle.write("vref_mv\n" + "".join(f"{value * 1e3:.6f}\n" for value in values))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "vref_3sigma_pct": model.three_sigma_pct(values),
        "vref_mean_mv": float(np.mean(values)) * 1e3,
        "agreement_mv": agreement * 1e3,
        **{f"sigma_{term}_mv": sigma * 1e3 for term, sigma in sigmas.items()},
        "sigma_sum_mv": float(np.sqrt(sum(s * s for s in sigmas.values()))) * 1e3,
        **{name: value * 1e6 for name, value in bands.items()},
        "tc_mean_ppm": float(np.mean(tc)),
        "tc_max_ppm": float(np.max(tc)),
        "offset_gain": gain,
        "step_mv": step * 1e3,
        "offset_code32_mv": trim.offset * 1e3,
        "a0_db": 20 * np.log10(amp["a0"]),
        "block_pair_mv": mismatch.pair * 1e3,
        "block_mirror_pct": mismatch.mirror * 100,
        "block_mp1mp2_pct": mismatch.mp1mp2 * 100,
        "block_mirror_correlation": mismatch.mirror_mp1mp2,
        "block_r1_pct": mismatch.r1 * 100,
        "block_r2_pct": mismatch.r2 * 100,
        "block_ra_pct": mismatch.ra * 100,
        "block_rb_pct": mismatch.rb * 100,
        "block_m3_mv": mismatch.m3 * 1e3,
        "block_input_mv": offset_sigma * 1e3,
        "block_unit_pct": bit_sigma[0] * 100,
        "block_latch_mv": latch_sigma() * 1e3,
        "slope_vgs3_uv_per_k": core.vgs3.slope * 1e6,
        "slope_pair_uv_per_k": (core.vgs1.slope - core.vgs2.slope) * 1e6,
        "slope_vref_uv_per_k": float(np.polyfit(whole_temperature, whole_vref, 1)[0]) * 1e6,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
