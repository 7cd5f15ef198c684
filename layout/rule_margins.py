#!/usr/bin/env python3
# Latch-up and wide-metal space margins

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from readback import GDS, TOP, InputError, check_layers, netlist_drains, open_layout, region

LU_B_UM = 20.0
CIRCLE_POINTS = 256

# Neighbours up to this far beyond the required space enter the worst margin, and a layout
# without any reports this value.
SEARCH_UM = 5.0

REPORTED = 10


@dataclass(frozen=True)
class WideRule:
    layer: str
    width_um: float
    run_um: float
    space_um: float

    def __str__(self):
        return (f"{self.layer} wider than {self.width_um:g} um, run above {self.run_um:g} um, "
                f"space {self.space_um:g} um")


WIDE_RULES = [
    WideRule("Metal1", 0.3, 1.0, 0.22),
    WideRule("Metal1", 10.0, 10.0, 0.6),
    *[rule for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
      for rule in (WideRule(metal, 0.39, 1.0, 0.24), WideRule(metal, 10.0, 10.0, 0.6))],
    WideRule("TopMetal2", 5.0, 50.0, 5.0),
]


@dataclass
class Latchup:
    worst_um: float
    violations: int
    farthest: kdb.DBox


@dataclass
class WideSpace:
    rule: WideRule
    neighbours: int
    closest_um: float
    violations: list


def circle(radius):
    """Return a polygon inscribed in a circle, so that growth by it never overstates coverage."""
    step = 2 * math.pi / CIRCLE_POINTS
    return kdb.Polygon([kdb.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                        for k in range(CIRCLE_POINTS)])


def latchup(layout, top):
    """Measure how far N+ active outside NWell lies from the nearest contacted substrate tie."""
    check_layers(layout, top, ["Activ", "pSD", "Cont", "Metal1"])
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")

    # derive N+ areas and contacted ties
    nplus = (activ - psd - nwell).merged()
    contacted = region(layout, top, "Cont") & region(layout, top, "Metal1")
    ties = ((activ & psd) - nwell - region(layout, top, "GatPoly")).merged().interacting(contacted)
    if nplus.is_empty():
        raise InputError(f"{top.name}: no N+ active outside NWell to measure")
    print(f"rule_margins: LU.b on {nplus.count()} N+ areas and {ties.count()} substrate ties")

    def beyond(distance):
        return nplus - ties.minkowski_sum(circle(distance))

    # count pieces beyond the limit
    limit = round(LU_B_UM / layout.dbu)
    outside = beyond(limit).merged()
    violations = outside.count()
    span = (nplus + ties).bbox()
    if ties.is_empty():
        print("rule_margins: no contacted substrate tie, so the distance is given as the layout's diagonal")
        return Latchup(math.hypot(span.width(), span.height()) * layout.dbu, violations,
                       nplus.bbox().to_dtype(layout.dbu))

    # bisect on the growth that covers every N+ area
    low, high = (limit, round(math.hypot(span.width(), span.height())) + 1) if violations else (0, limit)
    farthest = outside if violations else nplus
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(middle)
        if left.is_empty():
            high = middle
        else:
            low, farthest = middle, left
    return Latchup(high * layout.dbu, violations, farthest.bbox().to_dtype(layout.dbu))


def wide_space(layout, top, rule, search_um=SEARCH_UM):
    """Find the spaces beside the wide parts of a metal that run in parallel beyond the rule's length."""
    metal = region(layout, top, rule.layer).merged()
    half = round(rule.width_um / 2 / layout.dbu)
    run = round(rule.run_um / layout.dbu) + 1

    # open by the width, so only parts wider than it remain
    wide = metal.sized(-half).sized(half) & metal
    narrow = metal - wide

    # The wide parts are checked among themselves and against the narrow rest. A narrow bridge
    # between two wide parts does not split their run, which can only overstate a run.
    def neighbours(distance):
        pairs = wide.space_check(distance, False, kdb.Metrics.Projection, None, run, None)
        pairs += wide.separation_check(narrow, distance, False, kdb.Metrics.Projection, None, run, None)
        return pairs

    required = round(rule.space_um / layout.dbu)
    found = neighbours(required + round(search_um / layout.dbu))
    closest = min((pair.distance() for pair in found.each()), default=None)
    violations = [pair.bbox().center().to_dtype(layout.dbu) for pair in neighbours(required).each()]
    return WideSpace(rule, found.count(), None if closest is None else closest * layout.dbu, violations)


def check_netlist(layout, top, path):
    """Refuse a layout whose gate count differs from the extracted netlist that the run simulates."""
    gates = (region(layout, top, "GatPoly") & region(layout, top, "Activ")).merged().count()
    extracted = sum(netlist_drains(path).values())
    if gates != extracted:
        raise InputError(f"the layout read holds {gates} gates, the netlist {path} {extracted} transistors")
    print(f"rule_margins: {gates} gates, as many as the transistors of {path}")


def measure(gds, top_name=TOP, netlist=None):
    layout, top = open_layout(gds, top_name)
    print(f"rule_margins: reading {gds}, top cell {top.name}")
    if netlist:
        check_netlist(layout, top, netlist)
    else:
        print("rule_margins: no extracted netlist given, so the layout is not compared with one")
    lu = latchup(layout, top)
    spaces = [wide_space(layout, top, rule) for rule in WIDE_RULES]
    return lu, spaces


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spaces of a layout.")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same layout (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)

    try:
        lu, spaces = measure(arguments.gds, arguments.top, arguments.netlist)
    except InputError as error:
        print(f"rule_margins: cannot run: {error}")
        return 2

    # report latch-up distance
    box = lu.farthest
    print(f"rule_margins: LU.b worst {lu.worst_um:.3f} um of {LU_B_UM:g} um, farthest N+ within "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), "
          f"{lu.violations} pieces beyond")

    # report wide-line spaces
    margins = []
    for space in spaces:
        if space.closest_um is None:
            print(f"rule_margins: {space.rule}: no neighbour within {SEARCH_UM:g} um beyond the space")
            continue
        margins.append(space.closest_um - space.rule.space_um)
        print(f"rule_margins: {space.rule}: {space.neighbours} neighbours, closest {space.closest_um:.3f} um, "
              f"{len(space.violations)} violations")
        for point in space.violations[:REPORTED]:
            print(f"  violation near ({point.x:.3f}, {point.y:.3f})")
    violations = sum(len(space.violations) for space in spaces)
    worst = min(margins, default=SEARCH_UM)

    print(f"lu_b_worst_um = {lu.worst_um:.3f}")
    print(f"lu_b_violations = {lu.violations}")
    print(f"wide_space_violations = {violations}")
    print(f"wide_space_worst_margin_um = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
