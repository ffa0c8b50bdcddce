"""Wire loads of the block netlists: every net carries {0.15f*wire} exactly once.

The rule is in doc/conventions.rst (Netlists). A net between blocks is loaded
either by the block that drives it or in spice/lane.sp; the lane's own ports
are loaded by the bench, so inside the lane they carry at most one load.
"""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIRE = re.compile(r"^\{0\.15f\*wire\}$")
RAILS = {"vss", "0"}


def parse(text):
    """Subcircuits of a netlist: name -> (ports, wire-loaded nets, instances, nets)."""
    subckts, current = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = {"ports": ports, "loaded": [], "instances": [], "nets": set()}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is None or head.startswith("."):
            continue
        elif head[0] == "c":
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            current["nets"].update(words[1:3])
            if WIRE.match(words[3]):
                if words[2] not in RAILS:
                    raise ValueError(f"wire load not to vss: {line}")
                current["loaded"].append(words[1])
        elif head[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            current["instances"].append((nets[-1], nets[:-1]))
            current["nets"].update(nets[:-1])
        elif head[0] in "nrm":
            current["nets"].update(words[1:5] if head[0] in "nm" else words[1:3])
    return subckts


def loaded_ports(subckts, name, memo=None):
    """Ports of a subcircuit that carry a wire load inside it, with the count."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subckts:
        raise KeyError(f"no subcircuit {name}")
    counts = net_loads(subckts, name, memo)
    memo[name] = {port: counts.get(port, 0) for port in subckts[name]["ports"]}
    return memo[name]


def net_loads(subckts, name, memo):
    """Number of wire loads on each net of a subcircuit, its instances' included."""
    block = subckts[name]
    counts = {}
    for net in block["loaded"]:
        counts[net] = counts.get(net, 0) + 1
    for cell, nets in block["instances"]:
        inner = loaded_ports(subckts, cell, memo)
        ports = subckts[cell]["ports"]
        if len(ports) != len(nets):
            raise ValueError(f"{name}: instance of {cell} has {len(nets)} nets for {len(ports)} ports")
        for port, net in zip(ports, nets):
            counts[net] = counts.get(net, 0) + inner[port]
    return counts


def wrong_loads(subckts, name, supplies=("vdda", "vddc", "vddd", "vss")):
    """Nets of a subcircuit whose wire loads are not exactly one (ports: at most one)."""
    block = subckts[name]
    counts = net_loads(subckts, name, {})
    wrong = []
    for net in sorted(block["nets"]):
        if net in supplies or net in RAILS:
            continue
        count = counts.get(net, 0)
        if net in block["ports"]:
            if count > 1:
                wrong.append((net, count))
        elif count != 1:
            wrong.append((net, count))
    return wrong


def lane_netlists():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))
    return parse(text)


class KnownAnswers(unittest.TestCase):
    CELL = """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=1 $ size
N2 y a vss vss nmos_lvt l=20n nfin=1
Cy y vss {0.15f*wire}
.ends inv
.subckt top a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends top
"""

    def test_each_net_once(self):
        subckts = parse(self.CELL)
        self.assertEqual(wrong_loads(subckts, "top", ("vdd", "vss")), [])
        self.assertEqual(loaded_ports(subckts, "inv"), {"a": 0, "y": 1, "vdd": 0, "vss": 0})

    def test_missing_load_found(self):
        subckts = parse(self.CELL.replace("Cy y vss {0.15f*wire}\n", ""))
        self.assertEqual(wrong_loads(subckts, "top", ("vdd", "vss")), [("m", 0)])

    def test_double_load_found(self):
        text = self.CELL.replace("x2 m y vdd vss inv\n", "x2 m y vdd vss inv\ncw_m m vss {0.15f*wire}\n")
        self.assertEqual(wrong_loads(parse(text), "top", ("vdd", "vss")), [("m", 2)])

    def test_double_load_on_port_found(self):
        text = self.CELL.replace("x2 m y vdd vss inv\n", "x2 m y vdd vss inv\ncw_y y vss {0.15f*wire}\n")
        self.assertEqual(wrong_loads(parse(text), "top", ("vdd", "vss")), [("y", 2)])

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            parse(".subckt a x vss\nC1 x vss\n.ends a\n")
        with self.assertRaises(KeyError):
            loaded_ports(parse(self.CELL), "nocell")


class Netlists(unittest.TestCase):
    def test_every_block(self):
        subckts = lane_netlists()
        self.assertIn("lane", subckts)
        for name in sorted(subckts):
            with self.subTest(block=name):
                self.assertEqual(wrong_loads(subckts, name), [])


if __name__ == "__main__":
    sys.exit(unittest.main())
