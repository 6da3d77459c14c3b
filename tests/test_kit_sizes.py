import ast
import operator
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT_TCL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.tcl"
PRIMITIVE = "sky130_fd_pr__"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": lambda x: x ** 0.5, "int": int, "round": round}

# Circuits of other blocks with a device outside the kit's sizes, listed until their own rework
EXPECTED_MISSES = {}


class KitSizeError(RuntimeError):
    pass


# Kit sizes

def kit_sizes(tcl):
    """Each device's wmin, lmin, wmax and lmax from the Magic generators' defaults."""
    if not tcl.is_file():
        raise KitSizeError(f"no kit device parameters at {tcl}")
    sizes = {}
    for name, body in re.findall(r"proc sky130::(\w+)_defaults \{\} \{\s*return \{(.*?)\}\s*\}", tcl.read_text(),
                                 re.S):
        flat = re.sub(r"\{[^{}]*\}", "{}", body.replace("\\\n", " "))
        tokens = flat.split()
        values = dict(zip(tokens[0::2], tokens[1::2]))
        limits = {key: float(values[key]) for key in ("wmin", "lmin", "wmax", "lmax") if key in values}
        if "wmin" in limits and "lmin" in limits:
            sizes[name] = limits
    if not sizes:
        raise KitSizeError(f"{tcl} gives no device sizes")
    return sizes


def device_limits(sizes, device):
    """A device's limits; a width-free resistor takes the widest range of its fixed-width variants."""
    if device in sizes:
        return sizes[device]
    variants = [limits for name, limits in sizes.items() if re.fullmatch(re.escape(device) + r"_\dp\d+", name)]
    if not variants:
        raise KitSizeError(f"the kit gives no sizes for {device}")
    return {"wmin": min(v["wmin"] for v in variants), "lmin": min(v["lmin"] for v in variants),
            "wmax": max(v.get("wmax", float("inf")) for v in variants)}


# Netlist reading

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(text, params):
    value = number(text)
    if value is not None:
        return value
    expression = text.strip("{}'\" ").lower()

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise KitSizeError(f"'{text}': {node.id} is not defined in the file")
            return params[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise KitSizeError(f"'{text}' cannot be resolved")

    try:
        return walk(ast.parse(expression.replace("^", "**"), mode="eval"))
    except SyntaxError as error:
        raise KitSizeError(f"'{text}' cannot be resolved") from error


def assignments(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def kit_devices(path):
    """(instance, device, parameters) of every kit primitive, with sizes resolved in um."""
    params, devices = {}, []
    for line in joined_lines(path.read_text()):
        # keep expressions in braces or quotes as one token
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = re.findall(r"\S+?=\{[^}]*\}|\S+?='[^']*'|\S+", line)
        keyword = tokens[0].lower()
        if keyword == ".param":
            for key, value in assignments(tokens[1:]).items():
                params[key.lower()] = evaluate(value, params)
        elif keyword == ".subckt":
            for key, value in assignments(tokens[2:]).items():
                params[key.lower()] = evaluate(value, params)
        elif keyword.startswith("x"):
            device = next((token for token in tokens[1:] if token.startswith(PRIMITIVE)), None)
            if device is None:
                continue
            raw = {key.lower(): value for key, value in assignments(tokens[tokens.index(device) + 1:]).items()}
            devices.append((tokens[0], device, {key: evaluate(value, params) for key, value in raw.items()}))
    return devices


# Checks

def misses(path, sizes):
    found = []
    for instance, device, values in kit_devices(path):
        limits = device_limits(sizes, device)
        # a fixed-width variant takes its width from its name
        if "w" not in values and limits.get("wmax") == limits["wmin"]:
            values["w"] = limits["wmin"]
        for key in ("w", "l"):
            if key not in values:
                raise KitSizeError(f"{path.name}: {instance} gives no {key}")
        fingers = values.get("nf", 1.0)
        multiplier = values.get("m", values.get("mult", 1.0))
        if fingers < 1 or fingers != int(fingers) or multiplier < 1 or multiplier != int(multiplier):
            found.append(f"{instance} ({device}) nf={fingers:g} m={multiplier:g}")
            continue
        # mult and m repeat the device, nf splits its width into fingers
        width = values["w"] / fingers if "fet" in device else values["w"]
        length = values["l"]
        tolerance = 1e-6
        if width < limits["wmin"] - tolerance or width > limits.get("wmax", float("inf")) + tolerance:
            found.append(f"{instance} ({device}) w={width:g} um outside {limits['wmin']:g} to "
                         f"{limits.get('wmax', float('inf')):g}")
        if length < limits["lmin"] - tolerance or length > limits.get("lmax", float("inf")) + tolerance:
            found.append(f"{instance} ({device}) l={length:g} um outside {limits['lmin']:g} to "
                         f"{limits.get('lmax', float('inf')):g}")
    return found


@pytest.fixture(scope="module")
def sizes():
    return kit_sizes(KIT_TCL)


def circuit_cases():
    return list(circuit_params())


def circuit_params():
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        if path.name in EXPECTED_MISSES:
            yield pytest.param(path, id=path.name, marks=pytest.mark.xfail(strict=True,
                                                                          reason=EXPECTED_MISSES[path.name]))
        else:
            yield pytest.param(path, id=path.name)


@pytest.mark.parametrize("path", circuit_cases())
def test_circuit_within_kit_sizes(path, sizes):
    assert misses(path, sizes) == []


def test_every_circuit_read():
    counts = {path.name: len(kit_devices(path)) for path in (ROOT / "circuits").glob("*.spice")}
    assert counts["duty_trim_driver.spice"] > 50
    assert sum(counts.values()) > 300


def test_kit_gives_known_sizes(sizes):
    assert sizes["sky130_fd_pr__res_high_po_0p35"]["lmin"] == pytest.approx(0.5)
    assert sizes["sky130_fd_pr__nfet_01v8"]["wmin"] == pytest.approx(0.42)
    assert sizes["sky130_fd_pr__pfet_01v8_lvt"]["lmin"] == pytest.approx(0.35)
    assert sizes["sky130_fd_pr__cap_mim_m3_1"]["wmax"] == pytest.approx(30.0)
    assert device_limits(sizes, "sky130_fd_pr__res_high_po")["lmin"] == pytest.approx(0.5)


def test_short_base_resistor_is_caught(sizes):
    found = misses(CASES / "kit_sizes_short_base.spice", sizes)
    assert len(found) == 2
    assert all("l=0.05 um" in miss for miss in found)
    assert found[0].startswith("XRUA_trim") and found[1].startswith("XRDA_trim")


def test_copy_with_old_base_size_is_caught(sizes, tmp_path):
    text = (ROOT / "circuits/duty_trim_driver.spice").read_text()
    copy = re.sub(r"(?m)^(XRUA0_trim \S+ \S+ \S+ sky130_fd_pr__res_high_po) w=\S+ l=\S+", r"\1 w=0.35 l=0.05",
                  text)
    assert copy != text
    (tmp_path / "duty_trim_driver.spice").write_text(copy)
    found = misses(tmp_path / "duty_trim_driver.spice", sizes)
    assert [miss.split()[0] for miss in found] == ["XRUA0_trim"]


def test_narrow_finger_and_small_mim_are_caught(sizes, tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt cell a b\n.param unit=0.3\n"
        "XM1 a b b b sky130_fd_pr__nfet_01v8 w={2*unit} l=0.15 nf=2 m=4\n"
        "XM2 a b b b sky130_fd_pr__pfet_01v8_lvt w=1\n+ l=0.15\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=31\n"
        "XM3 a b b b sky130_fd_pr__nfet_01v8 w='4*unit' l=0.15 nf=2\n.ends cell\n")
    found = misses(tmp_path / "cell.spice", sizes)
    assert [miss.split()[0] for miss in found] == ["XM1", "XM2", "XC1", "XC1"]


def test_unresolved_expression_fails(sizes, tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nXM1 a b b b sky130_fd_pr__nfet_01v8 w={width} l=0.15\n"
                                         ".ends cell\n")
    with pytest.raises(KitSizeError, match="width is not defined"):
        misses(tmp_path / "cell.spice", sizes)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitSizeError, match="no kit device parameters"):
        kit_sizes(tmp_path / "nokit" / "sky130A.tcl")


def test_unknown_device_fails(sizes, tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nXR1 a b b sky130_fd_pr__res_nokit w=1 l=1\n.ends cell\n")
    with pytest.raises(KitSizeError, match="no sizes for sky130_fd_pr__res_nokit"):
        misses(tmp_path / "cell.spice", sizes)
