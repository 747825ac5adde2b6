#!/usr/bin/env python3
# ============================================================================
# test_symbol.py: the xschem symbol of vref against its SPICE view
# ============================================================================

import os
import re
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
SYMBOL  = ROOT / "views" / "vref.sym"
SPICE   = ROOT / "build" / "spice" / "vref.spice"
BENCH   = ROOT / "tests" / "cases" / "vref_tb.sch"
RCFILE  = ROOT / "tests" / "xschem" / "xschemrc"
DC_DECK = ROOT / "benches" / "vref" / "dc.sp"
CONFIG  = ROOT / "signoff" / "vref.toml"
SCRATCH = ROOT / "build" / "tests" / "symbol"

CELL     = "vref"
INSTANCE = "xdut"
SOURCE   = "vdd"
CORNER   = "tt"
VDD      = 1.2
TEMP     = 27
LIMIT_MV = 0.1
SECONDS  = 300

# Nets that the testbench wires to each port
WIRED = {"VDD": "VDD", "VSS": "GND", "VREF": "VREF"}

# Model sections of the signoff deck at tt
MODELS = [
    (".lib",     "cornerMOSlv.lib mos_tt"),
    (".lib",     "cornerMOShv.lib mos_tt"),
    (".lib",     "cornerRES.lib res_typ"),
    (".lib",     "cornerCAP.lib cap_typ"),
    (".lib",     "cornerHBT.lib hbt_typ"),
    (".lib",     "cornerDIO.lib dio_tt"),
    (".include", "sg13g2_bondpad.lib"),
]

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^{}]*)\}\s*$")


class SymbolError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tools and files
# ----------------------------------------------------------------------------

def tool(name, path=None):
    found = shutil.which(name, path=path)
    if found is None:
        raise SymbolError(f"{name} is not on the PATH")
    return found


def read(path, what):
    if not path.is_file():
        raise SymbolError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def run(command, folder, env=None):
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                                timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"{Path(command[0]).name} ran past {SECONDS} s")
    return result


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def subckt_ports(text, cell=CELL):
    lines = [line.split() for line in text.splitlines()
             if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    ports = [line[2:] for line in lines if line[1].lower() == cell.lower()]
    if len(ports) != 1:
        raise SymbolError(f"{len(ports)} .subckt lines of {cell}, not one")
    return ports[0]


def symbol_pins(text):
    """Pin names in the order that xschem lists them in @pinlist, the file's."""
    lines = text.splitlines()
    if not lines or not re.match(r"^v \{xschem version=\S+ file_version=\S+", lines[0]):
        raise SymbolError("symbol does not open with its xschem version line")
    if "type=subcircuit" not in text or "@pinlist" not in text:
        raise SymbolError("symbol is not a subcircuit with a pin list")
    pins = []
    for line in lines:
        if not line.startswith("B 5 "):
            continue
        match = PIN.match(line)
        if not match:
            raise SymbolError(f"unreadable pin record: {line}")
        try:
            [float(value) for value in match.groups()[:4]]
        except ValueError:
            raise SymbolError(f"pin record with a bad corner: {line}")
        attributes = dict(item.split("=", 1) for item in match.group(5).split() if "=" in item)
        if "sim_pinnumber" in attributes:
            raise SymbolError("sim_pinnumber reorders the pins and is not read here")
        if "name" not in attributes:
            raise SymbolError(f"pin without a name: {line}")
        pins.append(attributes["name"])
    if not pins:
        raise SymbolError("symbol has no pins")
    return pins


def instance_nets(netlist, name=INSTANCE, cell=CELL):
    lines = [line.split() for line in netlist.splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise SymbolError(f"{len(lines)} instances {name} in the netlist, not one")
    words = lines[0]
    if words[-1].lower() != cell.lower():
        raise SymbolError(f"{name} is an instance of {words[-1]}, not of {cell}")
    if any(line.lower().startswith(f".subckt {cell.lower()} ") for line in netlist.splitlines()):
        raise SymbolError(f"the netlist defines its own .subckt {cell}")
    return words[1:-1]


def source_value(netlist, name=SOURCE):
    values = [line.split()[3] for line in netlist.splitlines()
              if len(line.split()) == 4 and line.split()[0].lower() == name.lower()]
    if len(values) != 1:
        raise SymbolError(f"{len(values)} sources {name} in the netlist, not one")
    return float(values[0])


def pin_order(ports, pins, nets):
    """The ports as the instance connects them, read back through its nets.
    Fails unless the symbol's pins and the instance's nets both follow the
    .subckt line."""
    by_net = {net.lower(): port for port, net in WIRED.items()}
    connected = [by_net.get(net.lower(), f"?{net}") for net in nets]
    if pins != ports:
        raise SymbolError(f"symbol pins {pins} against .subckt {ports}")
    if connected != ports:
        raise SymbolError(f"instance nets {nets} reach {connected}, against .subckt {ports}")
    return connected


def agree(first_mv, second_mv, limit_mv=LIMIT_MV):
    return abs(first_mv - second_mv) <= limit_mv


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def netlist(rcfile, out):
    """xschem's netlist of the testbench, with the symbol path of rcfile."""
    xschem = tool("xschem")
    home = Path(os.environ.get("HOME", ""))
    if not (home / ".xschem").is_dir():
        raise SymbolError(f"xschem needs {home / '.xschem'}")
    fresh(out)
    result = run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                  "--tcl", "set undo_type memory", "-o", str(out), str(BENCH)], ROOT)
    shown = f"\n{result.stdout}{result.stderr}"
    if result.returncode != 0:
        raise SymbolError(f"xschem exited {result.returncode}{shown}")
    return read(out / f"{BENCH.stem}.spice", "netlist")


def check(rcfile, symbol, out):
    """Netlists the testbench and returns its text and the ports in the
    order the instance connects them."""
    text = netlist(rcfile, out)
    nets = instance_nets(text)
    ports = subckt_ports(read(SPICE, "SPICE view"))
    pins = symbol_pins(read(symbol, "symbol"))
    return text, pin_order(ports, pins, nets)


def project_copy(folder, symbol_text):
    """A tree holding the project's rc and views/vref.sym, or no symbol at all."""
    fresh(folder)
    (folder / "views").mkdir()
    (folder / "tests" / "xschem").mkdir(parents=True)
    shutil.copy(RCFILE, folder / "tests" / "xschem" / "xschemrc")
    if symbol_text is not None:
        (folder / "views" / "vref.sym").write_text(symbol_text)
    return folder / "tests" / "xschem" / "xschemrc", folder / "views" / "vref.sym"


def simulate(netlist_text, folder):
    """VREF in mV of the netlisted testbench on the SPICE view, with the
    options, models and nodesets of the dc bench."""
    ngspice = tool("ngspice")
    fresh(folder)
    if not os.environ.get("PDK_ROOT"):
        raise SymbolError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")

    spice = tomllib.loads(read(CONFIG, "signoff configuration")).get("spice", {})
    if "options" not in spice or "init" not in spice:
        raise SymbolError("signoff configuration has no [spice] options and init")
    nodesets = [line for line in read(DC_DECK, "dc bench").splitlines()
                if line.lower().startswith(".nodeset")]
    if not nodesets:
        raise SymbolError("dc bench has no .nodeset")
    circuit = [line for line in netlist_text.splitlines() if line.strip().lower() != ".end"]

    # The working state is reached from 26 C as in the dc bench, so that the
    # point at 27 C is Newton from the one before.
    deck = [
        f"* vref symbol testbench at {CORNER}, {TEMP} C, {VDD} V",
        *[f"{card} {kit / 'models' / section}" for card, section in MODELS],
        f".option {spice['options']}",
        f".temp {TEMP}",
        f".include {SPICE}",
        *circuit,
        *nodesets,
        ".control",
        "set num_threads=1",
        *spice["init"],
        f"dc temp 26 {TEMP} 1",
        "let last = length(v(vref)) - 1",
        "let vref = v(vref)[last] * 1e3",
        'echo "vref_mv = $&vref"',
        ".endc",
        ".end",
    ]
    (folder / "tb.sp").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = run([ngspice, "-b", "tb.sp"], folder, env)
    (folder / "tb.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^vref_mv = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise SymbolError(f"ngspice exited {result.returncode} with {len(found)} VREF figures, "
                          f"see {folder / 'tb.log'}")
    return float(found[0])


def dc_bench(folder):
    """VREF in mV of signoff's dc bench on the schematic at the same point."""
    signoff = tool("signoff")
    result = run([signoff, "sim", str(CONFIG.relative_to(ROOT)), "dc", "--schematic",
                  "--corner", CORNER, "--samples", "0", "--at", f"vdd={VDD}",
                  "--at", f"temp={TEMP}", "--out", str(folder)], ROOT)
    point = rf"^dc {CORNER} temp={float(TEMP)} vdd={VDD}: .*\bvref_mv=(\S+?),?$"
    found = re.findall(point, result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise SymbolError(f"signoff sim exited {result.returncode} with {len(found)} VREF "
                          f"figures\n{result.stdout}{result.stderr}")
    return float(found[0])


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def swap_order(text):
    """VDD's and VREF's pin records trade places in the file, so @pinlist
    lists VREF first."""
    lines = text.splitlines()
    rows = {name: k for k, line in enumerate(lines) for name in ("VDD", "VREF")
            if line.startswith("B 5 ") and f"name={name} " in line}
    lines[rows["VDD"]], lines[rows["VREF"]] = lines[rows["VREF"]], lines[rows["VDD"]]
    return "\n".join(lines) + "\n"


def swap_names(text):
    """VDD and VREF trade names, each pin staying where it is drawn."""
    swapped = text.replace("name=VDD ", "name=@ ").replace("name=VREF ", "name=VDD ")
    return swapped.replace("name=@ ", "name=VREF ")


def swap_places(text):
    """VDD's and VREF's pins trade places, each keeping its name and its
    place in the file."""
    corners = {name: re.search(rf"^B 5 (.*) \{{name={name} ", text, re.MULTILINE).group(1)
               for name in ("VDD", "VREF")}
    for name, other in (("VDD", "VREF"), ("VREF", "VDD")):
        text = text.replace(f"B 5 {corners[name]} {{name={name} ", f"B 5 {corners[other]} {{name=@{name} ")
    return text.replace("name=@", "name=")


def drop_coordinate(text):
    """VDD's pin record loses one corner coordinate."""
    return re.sub(r"^(B 5 \S+ \S+ \S+) \S+ (\{name=VDD )", r"\1 \2", text, flags=re.MULTILINE)


# Each fault with the message that must stop it, so that a fault is never
# taken as caught when the run failed for another reason
FAULTS = {
    "swapped_order":   (swap_order,                                         "symbol pins"),
    "swapped_names":   (swap_names,                                         "symbol pins"),
    "swapped_places":  (swap_places,                                        "instance nets"),
    "missing":         (None,                                               "0 instances xdut"),
    "truncated":       (lambda text: text[: text.index("name=VREF") + 6],   "xschem exited"),
    "coordinate_lost": (drop_coordinate,                                    "unreadable pin record"),
    "not_a_symbol":    (lambda text: "GIF89a\x01\x02 { not a symbol\n",  "0 instances xdut"),
}


class SymbolTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        fresh(SCRATCH)

    def test_pins_follow_the_subckt_line(self):
        text, connected = check(RCFILE, SYMBOL, SCRATCH / "netlist")
        ports = subckt_ports(read(SPICE, "SPICE view"))
        print(f"\n.subckt {CELL} {' '.join(ports)}")
        print(f"netlisted {' '.join(instance_nets(text))} -> {' '.join(connected)}")
        self.assertEqual(connected, ports)

    def test_vref_matches_the_dc_bench(self):
        text, _ = check(RCFILE, SYMBOL, SCRATCH / "netlist_sim")
        self.assertEqual(source_value(text), VDD)
        schematic_mv = simulate(text, SCRATCH / "sim")
        bench_mv = dc_bench(SCRATCH / "signoff")
        print(f"\nVREF at {CORNER}, {TEMP} C, {VDD} V: symbol testbench {schematic_mv:g} mV, "
              f"dc bench {bench_mv:g} mV, difference {schematic_mv - bench_mv:+.3f} mV")
        self.assertTrue(agree(schematic_mv, bench_mv),
                        f"{schematic_mv} mV against {bench_mv} mV")

    def test_faulty_symbols_fail(self):
        good = read(SYMBOL, "symbol")
        for name, (fault, reason) in FAULTS.items():
            with self.subTest(name):
                rcfile, symbol = project_copy(SCRATCH / "faults" / name,
                                              None if fault is None else fault(good))
                with self.assertRaises(SymbolError) as caught:
                    check(rcfile, symbol, SCRATCH / "faults" / name / "netlist")
                message = str(caught.exception)
                print(f"\n{name}: {message.splitlines()[0]}")
                self.assertIn(reason, message)

    def test_copied_rc_reaches_its_own_views(self):
        rcfile, _ = project_copy(SCRATCH / "copy", read(SYMBOL, "symbol"))
        _, connected = check(rcfile, SCRATCH / "copy" / "views" / "vref.sym",
                             SCRATCH / "copy" / "netlist")
        self.assertEqual(connected, list(WIRED))

    def test_missing_tool_fails(self):
        for name in ("xschem", "ngspice", "signoff"):
            with self.assertRaises(SymbolError):
                tool(name, path="")

    def test_agreement_limit(self):
        self.assertTrue(agree(342.29, 342.38))
        self.assertTrue(agree(342.38, 342.29))
        self.assertFalse(agree(342.29, 342.40))
        self.assertFalse(agree(342.40, 342.29))

    def test_readers_refuse_what_they_cannot_read(self):
        with self.assertRaises(SymbolError):
            subckt_ports(".subckt other A B\n")
        with self.assertRaises(SymbolError):
            symbol_pins("G {}\nB 5 0 0 5 5 {name=A}\n")
        with self.assertRaises(SymbolError):
            instance_nets("x1 A B vref\n")
        with self.assertRaises(SymbolError):
            pin_order(["VDD", "VSS", "VREF"], ["VDD", "VSS", "VREF"], ["VDD", "GND"])


if __name__ == "__main__":
    unittest.main()
