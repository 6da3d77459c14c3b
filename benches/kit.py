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


# bias_gen's pedestal output as the ring benches stand it in, its bench supply at the given VDD
IPED_MIRROR = """\
* bias_gen's pedestal output: an NMOS mirror sinking 20 uA from IPED
Vbench bench 0 {vdd}
Ireference bench nbias 20u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
Xsink iped nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
"""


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


def subcircuits(text):
    """Ports and element lines (as tokens) of every subcircuit in a netlist, by lower-case name."""
    text = re.sub(r"\n\+", " ", text)
    library = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[ \t]*([^\n]*)\n(.*?)^\.ends", text):
        ports = [port for port in match.group(2).split() if "=" not in port]
        elements = []
        for line in match.group(3).splitlines():
            tokens = line.split("$")[0].split()
            if tokens and not tokens[0].startswith("*"):
                elements.append(tokens)
        library[match.group(1).lower()] = (ports, elements)
    return library


def find_mosfets(text, cell, model, gate, drain=None, source=None):
    """Kit MOSFETs of one cell, found by model and terminal nets, as (instance, sign) pairs.

    The schematic has one instance with m, the extraction one device a finger or group under
    Magic's numbering, so devices are found by what they connect. Extraction may give a device
    with drain and source exchanged, so the nets are matched either way round, and sign is -1
    where they are exchanged.
    """
    if drain is None and source is None:
        raise ValueError("a drain or a source net is needed to orient the devices")
    library = subcircuits(text)
    if cell.lower() not in library:
        raise KitError(f"no subcircuit {cell} in the netlist")
    wanted = [None if net is None else net.lower() for net in (drain, gate, source)]
    found = []
    for tokens in library[cell.lower()][1]:
        positional = [token.lower() for token in tokens if "=" not in token]
        if len(positional) != 6 or positional[-1] != model.lower() or positional[2] != wanted[1]:
            continue
        d, s = positional[1], positional[3]
        if wanted[0] in (None, d) and wanted[2] in (None, s):
            found.append((positional[0], 1))
        elif wanted[0] in (None, s) and wanted[2] in (None, d):
            found.append((positional[0], -1))
    if not found:
        nets = ", ".join(f"{role} {net}" for role, net in zip(("drain", "gate", "source"), (drain, gate, source))
                         if net is not None)
        raise KitError(f"no {model} with {nets} in {cell}")
    return found


def current_vector(name, path, model, devices):
    """ngspice save and let lines that sum the channel currents of devices into the vector name.

    path is the cell's instance path in the deck (for example xvco.xring), devices come from
    find_mosfets. The kit's MOSFETs are subcircuits around one BSIM4 device named m<model>.
    BSIM4's id is the channel current in the direction it flows, whichever terminal the
    netlist calls the drain, so fingers found either way round add with the same sign.
    """
    saves = [f"@m.{path}.{instance}.m{model}[id]".lower() for instance, _ in devices]
    lets = [f"let {name} = 0"] + [f"let {name} = {name} + {term}" for term in saves]
    return saves, lets


def views_label(views):
    """A run line's words for the drawn cells' views, 'schematic' while none is extracted."""
    if not any(view == "extracted" for view in views.values()):
        return "schematic"
    return ", ".join(f"{cell} {view}" for cell, view in views.items()) + ", other blocks schematic"


JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merge_fingers(text, cells=DRAWN):
    """The netlist with each extracted cell's parallel MOSFET fingers merged into one device with m.

    Magic writes one device a finger, so the follower alone becomes 400 BSIM4 instances and a
    ring transient runs about twenty times longer. Fingers with the same model, W, L and nets
    (either way round, the kit's devices being symmetric) are one device with m, and their
    junction areas and perimeters are averaged, which keeps the sums that the junction model
    is linear in. Resistors, capacitors and the schematic's cells are left as they are.
    """
    views = netlist_views(text, cells)
    for cell, view in views.items():
        if view != "extracted":
            continue
        match = re.search(rf"(?ims)^(\.subckt\s+{cell}\b[^\n]*\n)(.*?)(^\.ends\b)", text)
        body = re.sub(r"\n\+", " ", match.group(2))
        groups, lines = {}, []
        for line in body.splitlines():
            tokens = line.split()
            positional = [token for token in tokens if "=" not in token]
            if not tokens or tokens[0][0] not in "xX" or len(positional) != 6 or "fet" not in positional[5].lower():
                lines.append(line)
                continue
            name, drain, gate, source, body_net, model = positional
            parameters = {}
            for token in tokens:
                if "=" in token:
                    key, value = token.split("=", 1)
                    parameters[key.lower()] = value
            count = float(parameters.pop("m", "1"))
            if drain.lower() > source.lower():
                drain, source = source, drain
                parameters = {JUNCTION.get(key, key): value for key, value in parameters.items()}
            junction = {key: float(parameters.pop(key)) for key in list(parameters) if key in JUNCTION}
            key = (drain.lower(), gate.lower(), source.lower(), body_net.lower(), model.lower(),
                   tuple(sorted(parameters.items())))
            if key not in groups:
                groups[key] = {"name": name, "nets": (drain, gate, source, body_net, model),
                               "parameters": parameters, "count": 0.0, "sums": {}}
                lines.append(key)
            group = groups[key]
            group["count"] += count
            for parameter, value in junction.items():
                group["sums"][parameter] = group["sums"].get(parameter, 0.0) + value * count
        merged = []
        for line in lines:
            if isinstance(line, str):
                merged.append(line)
                continue
            group = groups[line]
            words = [group["name"], *group["nets"]]
            words += [f"{parameter}={total / group['count']:.12g}" for parameter, total in sorted(group["sums"].items())]
            words += [f"{parameter}={value}" for parameter, value in group["parameters"].items()]
            words.append(f"m={group['count']:.12g}")
            merged.append(" ".join(words))
        text = text[:match.start(2)] + "\n".join(merged) + "\n" + text[match.end(2):]
    return text


def merged_netlist(path, folder, cells=DRAWN):
    """Write merge_fingers of the netlist at path into folder; return the new path and the device counts."""
    original = Path(path).read_text()
    merged = merge_fingers(original, cells)
    counts = {}
    for cell in cells:
        before, after = (len([tokens for tokens in subcircuits(text)[cell.lower()][1] if tokens[0][0] in "xX"])
                         for text in (original, merged))
        counts[cell] = (before, after)
    target = Path(folder) / "netlist_merged.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return target, counts


def use_merged_netlist(folder, cells=DRAWN):
    """Point $SIGNOFF_NETLIST at a merged copy in folder, print what was merged, and return the path.

    Every later run of the bench, and every helper that reads the netlist from the environment,
    then simulates the merged fingers.
    """
    path, counts = merged_netlist(os.environ["SIGNOFF_NETLIST"], folder, cells)
    for cell, (before, after) in counts.items():
        if before != after:
            print(f"netlist: {cell} {before} devices as extracted, {after} with parallel fingers merged")
    os.environ["SIGNOFF_NETLIST"] = str(path)
    return path
