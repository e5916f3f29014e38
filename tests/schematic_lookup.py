# ==============================================================================
# schematic_lookup.py : net lookup against instance names, one operating point
# ==============================================================================
"""Run by test_devices_schematic.py in a process of its own, inside a sign-off trim run's folder."""

import sys

from model import devices
from model.bench import Corner, operating_point, run_corner
from model.spice import Session
from tb import settling
from tb import trim as bench

# the instance names of the schematic, as the benches read them before the net lookup
PREAMP_NAMES = {"tail": ["tail"], "input 1": ["in1"], "input 2": ["in2"],
                "fold sink 1": [f"sk1{finger}" for finger in "abcdefgh"],
                "fold sink 2": [f"sk2{finger}" for finger in "abcdefgh"],
                "cascode n1": ["nc1"], "cascode n2": ["nc2"], "cascode p1": ["pc1"], "cascode p2": ["pc2"],
                "load 1": ["ld1"], "load 2": ["ld2"], "cm source 1": ["cs1"], "cm source 2": ["cs2"]}
OUTPUT_NAMES = {"output p": ["xmonp"], "output n": ["xmonn"], "output load p": ["xmopp"], "output load n": ["xmopn"]}
SOURCE_NAMES = [["xmatail"], ["xmbtail"], ["xmonp"], ["xmonn"]] + 2 * [["xmtail"], [f"xmloadp{k}" for k in range(1, 5)],
                                                                      [f"xmloadn{k}" for k in range(1, 5)]]
QUANTITIES = ("vds", "vdsat", "id")
TOLERANCE = 1e-9


def by_name(session, path, kind, names, quantity):
    return [session.value(f"@m.{path}.{name}.m{kind}[{quantity}]") for name in names]


def compare(session, path, label, device, names):
    """Largest relative difference between the two reads of one device."""
    worst = 0.0
    if sorted(instance.name for instance, _ in device.instances) != sorted(names):
        raise SystemExit(f"{label}: nets found {[i.name for i, _ in device.instances]}, names give {names}")
    for quantity in QUANTITIES:
        old = by_name(session, path, device.kind, names, quantity)
        new = [session.value(vector) for vector in device.vectors(path, quantity)]
        if quantity == "id":
            old, new = [sum(old)], [devices.current(session, path, device)]
        for a, b in zip(old, new):
            worst = max(worst, abs(a - b) / max(abs(a), 1e-15))
    return worst


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "lookup.spice"
    deck.write_text(bench.deck_text(corner))
    netlist = devices.Netlist.from_file(corner.netlist)
    session = Session()
    session.load(deck)
    run_corner(session, corner, bench.SUPPLIES, bench.TRIMS, 8)
    operating_point(session)

    checked, worst = 0, 0.0
    found = settling.margin_devices(netlist)
    for owner in ("a", "b"):
        for label, device in found[owner]:
            names = [f"xm{owner}{name}" for name in PREAMP_NAMES[label[2:]]]
            worst = max(worst, compare(session, "xfa", label, device, names))
            checked += 1
    for label, device in found["out"]:
        worst = max(worst, compare(session, "xfa", label, device, OUTPUT_NAMES[label]))
        checked += 1
    for (label, instance, _, _), device, names in zip(bench.SOURCES, bench.measured_devices(netlist), SOURCE_NAMES):
        worst = max(worst, compare(session, instance, label, device, names))
        checked += 1
    unit = netlist.find("bias", *bench.UNIT_DEVICE)
    worst = max(worst, compare(session, "xbias", "unit", unit, ["xmoc2"]))
    checked += 1
    print(f"devices {checked}, largest relative difference {worst:.3g}")
    if checked != 41 or worst > TOLERANCE:
        sys.exit(1)


if __name__ == "__main__":
    main()
