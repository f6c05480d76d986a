import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["circuits/core.sp", "circuits/amp.sp", "circuits/mystic_null.sp"]
LOAD = """XCload vref 0 cap_cmim w=36.5u l=36.5u
XMgate 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
"""


class SimulationError(RuntimeError):
    """A deck that ngspice did not finish, or whose output cannot be used."""


def kit_cells(netlist_text, wanted_text):
    """The kit cells that the decks use and the signoff netlist does not define already."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = {name.lower() for name in re.findall(r"\b(sg13g2_\w+)", wanted_text)} - defined
    parts = re.split(r"(?im)^(?=\.subckt\s)", STDCELLS.read_text())
    return "\n".join(part.split("\n.ends", 1)[0] + "\n.ends" for part in parts
                     if re.match(r"(?i)\.subckt\s+(\S+)", part) and re.match(r"(?i)\.subckt\s+(\S+)", part)[1].lower() in used)


def project_file(name):
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))
