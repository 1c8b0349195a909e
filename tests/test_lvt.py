"""Low-threshold nmos placement"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LVT = "nfet_01v8_lvt"

# Leaves of the ring block, and the counter's flop
RING_LEAVES = {"ring_stage", "inj_mux", "replica", "tap", "band_cap"}
COUNTER_FLOP = "tspc_dff_lvt"
ALLOWED = RING_LEAVES | {COUNTER_FLOP}

# Joining subcircuits that may instance those leaves
RING_BLOCK = {"ring", "ring_slice"}
COUNT_BITS = {"xbit0", "xbit1", "xbit2", "xbit3"}


def schematics():
    return sorted((ROOT / "xschem").glob("*.sch"))


def joining_netlists():
    return sorted((ROOT / "spice").glob("*.spice"))


def subcircuits(path):
    """Each subcircuit of a netlist with its logical lines, continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            blocks[name] = []
        elif head == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(words)
    return blocks


def instance_cell(words):
    """Cell of an X instance line, the last word before any parameters."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def test_sources_are_there():
    print(f"checking {len(schematics())} schematics and {len(joining_netlists())} joining netlists")
    assert len(schematics()) > 10
    assert (ROOT / "spice/ring.spice").exists() and (ROOT / "spice/edgex.spice").exists()
    assert (ROOT / f"xschem/{COUNTER_FLOP}.sch").exists()
    for leaf in RING_LEAVES:
        assert (ROOT / f"xschem/{leaf}.sch").exists(), f"ring leaf {leaf} has no schematic"


def test_lvt_only_in_ring_leaves_and_counter_flop():
    found = {}
    for path in schematics():
        devices = [line for line in path.read_text().splitlines() if line.startswith("C {") and LVT in line]
        if devices:
            found[path.stem] = len(devices)
    for path in joining_netlists():
        for name, lines in subcircuits(path).items():
            devices = [words for words in lines if any(LVT in word.lower() for word in words)]
            if devices:
                found[name] = found.get(name, 0) + len(devices)
    print("cells with lvt nmos: " + ", ".join(f"{name} ({count})" for name, count in sorted(found.items())))
    stray = sorted(set(found) - ALLOWED)
    assert not stray, f"{LVT} outside the ring block and the counter's flops: {stray}"
    assert COUNTER_FLOP in found and "ring_stage" in found


def test_lvt_leaves_only_where_allowed():
    misplaced = []
    for path in joining_netlists():
        for name, lines in subcircuits(path).items():
            for words in lines:
                if not words[0].lower().startswith("x"):
                    continue
                cell = instance_cell(words)
                if cell in RING_LEAVES and name not in RING_BLOCK:
                    misplaced.append(f"{path.name}: {name}.{words[0]} is a ring leaf ({cell})")
                if cell == COUNTER_FLOP and (name != "edgex" or words[0].lower() not in COUNT_BITS):
                    misplaced.append(f"{path.name}: {name}.{words[0]} is the counter's flop")
    for path in schematics():
        for leaf in ALLOWED - {path.stem}:
            if re.search(r"^C \{" + leaf + r"\.sym\}", path.read_text(), re.M):
                misplaced.append(f"{path.name} instances {leaf}")
    print(f"{len(misplaced)} misplaced instances of the lvt cells")
    assert not misplaced, "\n".join(misplaced)
