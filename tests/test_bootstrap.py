# ----------------------------------------------------------------------------
# test_bootstrap.py  Bootstrap block drawn from its netlist
# ----------------------------------------------------------------------------

import pytest

from conftest import written
from layoutkit import tech
from layoutkit.blocks import bootstrap
from layoutkit.tech import LayoutError

CASE = "bootstrap_case.spice"
CELL = "bootstrap_case"
SWITCH = "XMS3 B3 GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n"


def refuse(build, message, call, *args, **options):
    with pytest.raises(LayoutError, match=message):
        call(*args, **options)
    assert written(build) == []


def boxes(layout, layer):
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in layout.region(layer).each()]


# ---- Sizes ------------------------------------------------------------------

def test_sizes_come_from_the_netlist(build, case):
    # MNT from 2 to 3 um wide, CB from 10 to 9 um square; no device of the
    # case is 3 um wide
    path = case(CASE, ("BOTTOM GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2",
                       "BOTTOM GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3"),
                ("W=10 L=10", "W=9 L=9"))
    layout = bootstrap.draw(path, CELL)
    heights = [round(box.height(), 3) for box in boxes(layout, "diff")]
    assert heights.count(3.0) == 1 and len(heights) == 17
    [capm] = boxes(layout, "capm")
    assert (capm.width(), capm.height()) == pytest.approx((9.0, 9.0))

    # the outputs and the input leave at the bottom edge, clock and supply at the top
    edge = layout.extent()
    for net in ("IN", "B0", "B1", "B2", "B3"):
        [(layer, pin)] = layout.pins[net]
        assert layer == "met3" and pin.bottom == pytest.approx(edge.bottom)
    for net in ("PH1D", "VDD"):
        [(layer, pin)] = layout.pins[net]
        assert layer == "met3" and pin.top == pytest.approx(edge.top)


# ---- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (SWITCH, "", "the netlist has no instance MS3"),
    (SWITCH, SWITCH + SWITCH.replace("XMS3", "XMS4"), "does not place: MS4"),
    ("B2 B3 PH1D VDD VSS\n", "B2 PH1D VDD VSS\n", "has no port B3"),
    ("XMNX PASS PH1DD", "XMNX PX PH1DD", "MNX has no source or drain on PASS"),
    ("XMPG GATE PASS TOP TOP", "XMPG GATE PASS TOP VDD", "has bulks on TOP, VDD"),
    ("W=10 L=10 m=1", "W=10 L=10 m=2", "CB has 2 units"),
    ("W=10 L=10", "W=10.005 L=10", "off the 0.01 um grid"),
    ("XMNP GATE VDD GUARD VSS sky130_fd_pr__nfet_01v8 L=0.15",
     "XMNP GATE VDD GUARD VSS sky130_fd_pr__nfet_01v8 L=0.145", "MNP length = 0.145 um is under"),
])
def test_refuses_netlist(build, case, old, new, message):
    refuse(build, message, bootstrap.draw, case(CASE, (old, new)), CELL)


def test_refuses_other_kit(build, case):
    refuse(build, "kit 'nokit' is not supported", bootstrap.draw, case(CASE), CELL, kit="nokit")
