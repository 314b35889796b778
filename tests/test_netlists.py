import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "spice").glob("artpga*.spice"))

# terminals of kit devices, in order, and whether each gives its net a DC path
KIT = {
    "sg13_hv_nmos": (True, False, True, True),
    "sg13_hv_pmos": (True, False, True, True),
    "rhigh": (True, True, True),
    "rppd": (True, True, True),
    "cap_cmim": (False, False),
}


def subcircuits(text):
    """Maps each subcircuit to its ports and its element lines."""
    cells, name = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def connections(cell, ports, elements, known):
    """Each net of a cell with a flag: does some terminal on it conduct at DC."""
    nets = {port: False for port in ports}
    for words in elements:
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].upper()
        if kind == "X":
            model, nodes = nodes[-1], nodes[:-1]
            if model in KIT:
                flags = KIT[model]
            elif model in known:
                flags = known[model]
            else:
                raise AssertionError(f"{cell}: unknown subcircuit {model}")
            if len(nodes) != len(flags):
                raise AssertionError(f"{cell}: {words[0]} has {len(nodes)} nodes, {model} takes {len(flags)}")
        elif kind == "C":
            nodes, flags = nodes[:2], (False, False)
        elif kind == "R":
            nodes, flags = nodes[:2], (True, True)
        else:
            raise AssertionError(f"{cell}: element {words[0]} is not expected in a cell")
        for node, conducts in zip(nodes, flags):
            nets[node] = nets.get(node, False) or conducts
    return nets


def floating_nets(text, known=None):
    """Nets of each subcircuit that reach no DC path, inside it or through a port."""
    known = dict(known or {})
    found = {}
    for cell, (ports, elements) in subcircuits(text).items():
        nets = connections(cell, ports, elements, known)
        known[cell] = tuple(nets[port] for port in ports)
        found[cell] = sorted(net for net, conducts in nets.items() if not conducts and net not in ports and net != "0")
    return found


def port_flags():
    """DC flags of the ports of every own cell, leaves before the top."""
    known = {}
    for path in sorted(CELLS, key=lambda path: path.stem == "artpga"):
        for cell, (ports, elements) in subcircuits(path.read_text()).items():
            nets = connections(cell, ports, elements, known)
            known[cell] = tuple(nets[port] for port in ports)
    return known


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_every_net_has_a_dc_path(path):
    found = floating_nets(path.read_text(), port_flags())
    assert path.stem in found
    assert {cell: nets for cell, nets in found.items() if nets} == {}


def test_floating_gate_is_found():
    text = (ROOT / "spice" / "artpga_ladder.spice").read_text()
    planted, count = re.subn(r"^(XNtop top) g0b ", r"\1 g0bar ", text, flags=re.MULTILINE)
    assert count == 1
    assert floating_nets(planted, port_flags()) == {"artpga_ladder": ["g0bar"]}


def test_unknown_device_fails():
    text = ".subckt broken a b\nXM1 a b a a sg13_xx_nmos w=1u l=1u\n.ends broken\n"
    with pytest.raises(AssertionError):
        floating_nets(text, {})


# OPERATING-POINT REPLICAS

def sizes(words):
    """w, l and ng of a kit device line, ng defaulting to 1."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return values.get("w"), values.get("l"), values.get("ng", "1")


def replicas(text):
    """Each replica line of the operating-point deck as (cell, device, sizes)."""
    found = []
    for raw in text.splitlines():
        if not raw.startswith("X") or ";" not in raw:
            continue
        line, device = raw.split(";", 1)
        words = line.split()
        cell = next(name for name in ("ota", "buffer", "bias", "ladder") if f"{name}_" in words[0])
        found.append((cell, device.strip(), sizes(words)))
    return found


def test_operating_point_replicas_match_the_schematics():
    schematics = {}
    for cell in ("ota", "buffer", "bias", "ladder"):
        elements = subcircuits((ROOT / "spice" / f"artpga_{cell}.spice").read_text())[f"artpga_{cell}"][1]
        schematics[cell] = {words[0]: sizes(words) for words in elements}
    found = replicas((ROOT / "benches" / "operating_point.sp").read_text())
    assert len(found) > 50
    stale = [(cell, device, size, schematics[cell].get(device)) for cell, device, size in found
             if schematics[cell].get(device) != size]
    assert not stale


def test_a_stale_replica_is_found():
    text = "Xota_m6 out ota_first vdd vdd sg13_hv_pmos w=80u l=1.2u ng=4 ; XM6\n"
    (cell, device, size), = replicas(text)
    schematic = subcircuits((ROOT / "spice" / "artpga_ota.spice").read_text())["artpga_ota"][1]
    assert {words[0]: sizes(words) for words in schematic}[device] != size
