import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pll_core.spice"


def bus(stem, high):
    return [f"{stem}{i}" for i in range(high, -1, -1)]


# trim leg lines from synth_control: coarse thermometer complements, then the fine bits
LEGS = [f"THERM{k}N" for k in range(7, 0, -1)] + bus("FINE", 3)


PORTS = (["REF"] + bus("N", 4) + bus("CODE", 6)
         + ["OFFSET_EN", "OFFSET_SCALE1", "OFFSET_SCALE0", "PRECHARGE1", "PRECHARGE0",
            "BIAS_EN", "CAL_EN", "CAL_SEL2", "CAL_SEL1", "CAL_SEL0"]
         + bus("BAND", 3) + LEGS
         + ["CMP_CLK", "DIV", "VCTRL", "CKV", "CLK_OUT", "DUTY_HI", "VDD", "VSS"])

# block pin order
BLOCKS = {
    "pfd": ["REF", "DIV", "UP", "UPB", "DN", "DNB", "VDD", "VSS"],
    "charge_pump": ["UP", "UPB", "DN", "DNB"] + bus("CODE", 6)
                   + ["OFFSET_EN", "OFFSET_SCALE1", "OFFSET_SCALE0", "PRECHARGE1", "PRECHARGE0",
                      "VCAL", "OUT", "C1TOP", "IREF", "VDD", "VSS"],
    "loop_filter": ["IN", "C1TOP", "OUT", "VSS"],
    "bias_gen": ["EN", "CAL_EN"] + bus("CAL_SEL", 2) + ["IREF", "IPED", "VCAL", "VBN", "VDD", "VSS"],
    "vco": ["VCTRL"] + bus("BAND", 3) + ["IPED", "CKV", "VDD", "VSS"],
    "mmd": ["CKV"] + bus("N", 4) + ["DIV", "VDD", "VSS"],
    "div2": ["CKV", "CK2", "VDD", "VSS"],
    "clock_buffer": ["CK2", "CKB", "CKBN", "VDD", "VSS"],
    "duty_corrector": ["CKB", "CKBN"] + LEGS + ["CMP_CLK", "CLK_OUT", "DUTY_HI", "VDD", "VSS"],
}

LEAVES = {
    "ring_core": ["VCTRL", "P1", "P2", "P3", "CKV", "VRING", "IPED", "VDD", "VSS"],
    "band_bank": ["P1", "P2", "P3"] + bus("BAND", 3) + ["VSS"],
    "duty_trim_driver": ["CKB", "CKBN"] + LEGS + ["OUT", "VDD", "VSS"],
    "duty_sensor": ["OUT", "AVG", "AVGN", "VDD", "VSS"],
    "duty_comparator": ["AVG", "AVGN", "CMP_CLK", "DUTY_HI", "VDD", "VSS"],
}

SYMBOLS = {**BLOCKS, **LEAVES, "pll_core": PORTS}

# pins whose net differs from the pin name
RENAMED = {
    "charge_pump": {"OUT": "VCTRL_PUMP"},
    "loop_filter": {"IN": "VCTRL_PUMP", "OUT": "VCTRL"},
    "bias_gen": {"EN": "BIAS_EN"},
}

WIRE_LOAD_NETS = {"CKV", "DIV", "VCTRL", "REF", "CK2", "CKB", "CKBN"}

FEMTO = {"f": 1, "p": 1e3, "n": 1e6, "": 1e15}


def cards(text):
    """Netlist cards with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def femtofarads(value):
    match = re.fullmatch(r"([0-9.]+)([fpn]?)", value.lower())
    assert match, f"unreadable capacitance {value}"
    return float(match.group(1)) * FEMTO[match.group(2)]


@pytest.fixture(scope="module")
def netlist():
    assert shutil.which("xschem"), "xschem is not installed, so the netlist cannot be built"
    result = subprocess.run(["make", "-B", "-f", "mk/netlist.mk", "build/netlist/pll_core.spice"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = NETLIST.read_text()
    assert "IS MISSING" not in text
    return cards(text)


@pytest.fixture(scope="module")
def body(netlist):
    start = [i for i, card in enumerate(netlist) if card.lower().startswith(".subckt pll_core ")]
    assert len(start) == 1
    end = next(i for i in range(start[0], len(netlist)) if netlist[i].lower().startswith(".ends"))
    return netlist[start[0]:end]


@pytest.fixture(scope="module")
def instances(body):
    found = {}
    for card in body[1:]:
        if card[0] in "xX":
            fields = card.split()
            found.setdefault(fields[-1], []).append(fields[1:-1])
    return found


@pytest.mark.parametrize("block", sorted(SYMBOLS))
def test_symbol_pin_order(block):
    text = (ROOT / "circuits" / f"{block}.sym").read_text()
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) ", text, re.MULTILINE)
    assert pins == SYMBOLS[block]
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text


@pytest.mark.parametrize("block", sorted(set(SYMBOLS) - {"pll_core"}))
def test_symbol_matches_block_file(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    heads = [[word for word in line.split()[2:] if "=" not in word and word.lower() != "params:"]
             for line in cards(text) if line.lower().startswith(f".subckt {block} ")]
    assert heads == [SYMBOLS[block]]


def test_port_order(body):
    assert body[0].split()[2:] == PORTS


def test_only_the_top_subcircuit(netlist):
    subckts = [card.split()[1] for card in netlist if card.lower().startswith(".subckt")]
    assert subckts == ["pll_core"]


def test_one_instance_of_each_block(instances):
    assert sorted(instances) == sorted(BLOCKS)
    for block, uses in instances.items():
        assert len(uses) == 1, block


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_block_wiring(instances, block):
    expected = [RENAMED.get(block, {}).get(pin, pin) for pin in BLOCKS[block]]
    assert instances[block][0] == expected


def test_pump_and_filter_share_c1_top(instances):
    assert "C1TOP" in instances["charge_pump"][0]
    assert "C1TOP" in instances["loop_filter"][0]


def test_pedestal_reference_joins_bias_and_oscillator(instances):
    assert instances["bias_gen"][0][BLOCKS["bias_gen"].index("IPED")] == "IPED"
    assert instances["vco"][0][BLOCKS["vco"].index("IPED")] == "IPED"
    assert "IPED" not in PORTS


def test_no_element_but_blocks_and_wire_loads(body):
    for card in body[1:]:
        assert card[0] in "xXcC", f"unexpected element {card}"


def test_wire_loads(body):
    loads = {}
    for card in body[1:]:
        if card[0] in "cC":
            name, plus, minus, value = card.split()[:4]
            assert name.lower().startswith("cwire_"), name
            assert minus == "VSS", name
            loads[plus] = femtofarads(value)
    assert set(loads) == WIRE_LOAD_NETS
    assert all(5 <= value <= 20 for value in loads.values()), loads
    assert loads["CKB"] == loads["CKBN"]


def test_ngspice_reads_netlist_with_stub_blocks(netlist, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    stubs = []
    for block, pins in BLOCKS.items():
        stubs.append(f".subckt {block} {' '.join(pins)}")
        stubs += [f"R{i} {pin} VSS 1meg" for i, pin in enumerate(pins) if pin != "VSS"]
        stubs.append(".ends")
    deck = tmp_path / "stub.sp"
    deck.write_text("\n".join(
        ["* pll_core netlist on stub blocks", *stubs, f".include {NETLIST}",
         f"xcore {' '.join(PORTS)} pll_core", "vdd VDD 0 1.8", "vss VSS 0 0",
         ".control", "set num_threads=1", "op", "echo stub_vdd = $&v(vdd)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "stub_vdd = 1.8" in log, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
