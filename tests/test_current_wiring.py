"""The current bench builds the macro block by block, so its wiring must stay that of charm."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(text):
    """{instance: (nodes, subcircuit)} of the x lines, with nodes in upper case."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0].lower()] = ([node.upper() for node in fields[1:-1]], fields[-1])
    return found


def top_instances():
    text = (ROOT / "ip" / "charm.spice").read_text()
    body = re.search(r"^\.subckt charm .*?^\.ends", text, re.M | re.S)
    assert body, "ip/charm.spice has no subcircuit charm"
    return instances(body.group(0))


def bench_instances():
    found = instances((ROOT / "bench" / "current.sp").read_text())
    mapped = {}
    for name, (nodes, cell) in found.items():
        nodes = ["VDD" if node.startswith("VDD_") else "VSS" if node == "0" else node
                 for node in nodes]
        mapped[name] = (nodes, cell)
    return mapped


def test_current_bench_wires_charm():
    assert bench_instances() == top_instances()


def test_every_block_has_an_ammeter():
    text = (ROOT / "bench" / "current.sp").read_text()
    for name, (nodes, _) in instances(text).items():
        block = name[1:]
        assert f"VDD_{block.upper()}" in nodes, f"{name} is not fed through vdd_{block}"
        assert re.search(rf"^v{block} vdd vdd_{block} 0$", text, re.M), f"no ammeter for {name}"
        assert re.search(rf"^foreach block .*\b{block}\b", text, re.M), f"{name} has no share printed"
