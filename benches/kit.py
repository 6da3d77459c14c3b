"""Kit cells and the ngspice runner shared by the bench scripts."""

import os
import re
import subprocess
from pathlib import Path


class KitError(RuntimeError):
    """A kit cell that a deck needs is not in the library."""


def standard_cells(texts, defined_text):
    """Kit standard-cell subcircuits used in texts and not defined in defined_text.

    The sign-off netlist carries only the kit cells that the listed leaves use, so a
    deck that places other cells (drivers, loads) takes them from the library.
    """
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    wanted = set()
    for text in texts:
        wanted |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    wanted -= set(re.findall(r"(?im)^\.subckt\s+(\S+)", defined_text))
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", library.read_text()):
        if match.group(1) in wanted:
            found[match.group(1)] = match.group(0)
    missing = wanted - set(found)
    if missing:
        raise KitError(f"kit cells not found: {sorted(missing)}")
    return "".join(found[name] for name in sorted(found))


def mmd_input_stage(root):
    """The mmd's input inverters from its subcircuit, with CKV, VDD and VSS renamed to bench nets."""
    names = {"CKV": "ckv", "VDD": "vdd", "VSS": "0"}
    lines = []
    for line in (Path(root) / "circuits" / "mmd.spice").read_text().splitlines():
        if line.upper().startswith("XMI"):
            lines.append(" ".join(names.get(token, token) for token in line.split("$")[0].split()))
    if not lines:
        raise KitError("no input stage (XMI devices) found in circuits/mmd.spice")
    return "\n".join(lines)


class NgspiceError(RuntimeError):
    """An ngspice run that failed or left an error in its log."""


def run_deck(path):
    """Run ngspice on one deck in its own folder; return its exit code, log and CPU seconds.

    The CPU time comes from os.wait4 on this run's own process, because benches run ngspice
    from several threads at once and a RUSAGE_CHILDREN difference would mix their runs.
    """
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # Popen has to hear of the exit, or it would wait on the reaped process again
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, deck):
    """Write name.sp in folder, run it there, and return its log and CPU seconds."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    returncode, log, cpu = run_deck(path)
    if returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited with {returncode}, see {path.with_suffix('.log')}")
    return log, cpu


DRAWN = ("ring_core", "band_bank")


def netlist_views(text, cells=DRAWN):
    """'extracted' or 'schematic' for each cell's subcircuit in a sign-off netlist.

    signoff writes a drawn cell as Magic's flat extraction under the comment line
    '* CELL, extracted by Magic'; a cell without it is the hand-written schematic.
    """
    views = {}
    for cell in cells:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
            raise KitError(f"no subcircuit {cell} in the sign-off netlist")
        marked = re.search(rf"(?im)^\*\s*{cell}, extracted by Magic\s*\n\.subckt\s+{cell}\b", text)
        views[cell] = "extracted" if marked else "schematic"
    return views


def print_views(path, cells=DRAWN):
    """Print which view of each drawn cell this run simulates, and their count as a figure."""
    views = netlist_views(Path(path).read_text(), cells)
    print("netlist: " + ", ".join(f"{cell} {view}" for cell, view in views.items()))
    print(f"extracted_cells = {sum(view == 'extracted' for view in views.values())}")
    return views
