import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
IC = re.compile(r"v\(xch\.xseq\.(xreg_\w+)\.([^)]+)\)=(\S+)")


def settings(text):
    """Register name to {latch node: value} from the .ic lines of a start file."""
    found = {}
    for line in text.splitlines():
        if line.startswith(".ic"):
            for register, node, value in IC.findall(line):
                found.setdefault(register, {})[node] = value
    return found


def registers(netlist):
    """Register instance name to cell type, from the sequencer's SPICE netlist."""
    return {words[0]: words[-1] for words in map(str.split, netlist.splitlines())
            if words and words[0].startswith("xreg_")}


def kit_nodes(cell):
    text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M).group(0)
    return set(re.findall(r"a_\d+_\d+#", body))


def check(start, netlist):
    """Every register set, by a pair of opposite values on nodes that its kit cell has."""
    errors = []
    set_by_file = settings(start)
    cells = registers(netlist)
    errors += [f"{name} is not set" for name in cells if name not in set_by_file]
    for name, nodes in set_by_file.items():
        if name not in cells:
            errors.append(f"{name} is not a register of the sequencer")
            continue
        missing = set(nodes) - kit_nodes(cells[name])
        errors += [f"{name}: {cells[name]} has no node {node}" for node in sorted(missing)]
        if sorted(nodes.values()) != ["0", "{vdd}"]:
            errors.append(f"{name}: latch nodes {nodes} are not one high and one low")
    return errors


@pytest.fixture(scope="module")
def sequencer_netlist():
    subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
    return (ROOT / "build/sequencer/sequencer.spice").read_text()


def test_awake_start_sets_every_register(sequencer_netlist):
    assert check((ROOT / "benches/awake.inc").read_text(), sequencer_netlist) == []


def test_missing_register_is_found(sequencer_netlist):
    start = "\n".join(line for line in (ROOT / "benches/awake.inc").read_text().splitlines()
                      if "xreg_wake_3." not in line)
    assert check(start, sequencer_netlist) == ["xreg_wake_3 is not set"]


def test_wrong_latch_node_is_found(sequencer_netlist):
    # a falling-edge register's slave node given in place of its master's
    start = (ROOT / "benches/awake.inc").read_text().replace("xreg_hold.a_543_47#", "xreg_hold.a_1032_413#")
    assert check(start, sequencer_netlist) == ["xreg_hold: sky130_fd_sc_hd__dfrtn_1 has no node a_1032_413#"]


def test_equal_latch_values_are_found(sequencer_netlist):
    start = (ROOT / "benches/awake.inc").read_text().replace(
        "v(xch.xseq.xreg_primed.a_1283_21#)={vdd}", "v(xch.xseq.xreg_primed.a_1283_21#)=0")
    assert check(start, sequencer_netlist) == [
        "xreg_primed: latch nodes {'a_1108_47#': '0', 'a_1283_21#': '0'} are not one high and one low"]
