# ==============================================================================
# test_devices.py : transistor lookup by terminal nets
# ==============================================================================
import pytest

from model import devices
from model.devices import DeviceError, Netlist

NETLIST = """* small cell
.subckt amp vdd vss inp inn outp outn bias
* pair and tail
xmtail  tail  bias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20  l=2  nf=2  $ tail
xm1     outn  inp   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5
xm2     outp  inn   tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5
* load of three fingers, one written with source and drain swapped
xml1a   outn  bias2 vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5
xml1b   outn  bias2 vss   vss   sky130_fd_pr__nfet_01v8_lvt
+       w=1   l=2.5
xml1c   vss   bias2 outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=2.5
xml2    outp  bias2 vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=2.5  m=2
xsw     outp  bias2 outn  vss   sky130_fd_pr__nfet_01v8      w=1   l=0.15
xrl     outp  mid   vss   sky130_fd_pr__res_high_po  w=0.35  l=4
.ends amp
"""


@pytest.fixture
def netlist():
    return Netlist(NETLIST)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_finds_single_device(netlist):
    device = netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outp", "inn", "tail", "vdd")
    assert [instance.name for instance, _ in device.instances] == ["xm2"]
    assert device.width == 8 and device.length == 0.5 and device.polarity == "p"


def test_sums_parallel_fingers_either_way_round(netlist):
    device = netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outn", "bias2", "vss", "vss")
    assert {instance.name: sign for instance, sign in device.instances} == {"xml1a": 1, "xml1b": 1, "xml1c": -1}
    assert device.width == pytest.approx(3.5)


def test_multiplier_counts_as_fingers(netlist):
    device = netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outp", "bias2", "vss", "vss")
    assert device.width == 4


def test_pair_sides_are_told_apart(netlist):
    left = netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outn", "inp", "tail", "vdd")
    right = netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outp", "inn", "tail", "vdd")
    assert left.instances[0][0].name == "xm1" and right.instances[0][0].name == "xm2"


def test_vector_names(netlist):
    device = netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "tail", "bias", "vdd", "vdd")
    assert device.vectors("xamp", "vds") == ["@m.xamp.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]"]


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
class FakeSession:
    def __init__(self, values):
        self.values = values

    def value(self, name):
        return self.values[name]


def test_current_sums_with_orientation(netlist):
    device = netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outn", "bias2", "vss", "vss")
    reads = {"@m.x1.xml1a.msky130_fd_pr__nfet_01v8_lvt[id]": 2e-6,
             "@m.x1.xml1b.msky130_fd_pr__nfet_01v8_lvt[id]": 3e-6,
             "@m.x1.xml1c.msky130_fd_pr__nfet_01v8_lvt[id]": -5e-6}
    assert devices.current(FakeSession(reads), "x1", device) == pytest.approx(10e-6)


def test_saturation_margin_takes_lowest_in_both_orders():
    assert devices.saturation_margin([(0.30, 0.20), (0.25, 0.20)]) == pytest.approx(0.05)
    assert devices.saturation_margin([(0.25, 0.20), (0.30, 0.20)]) == pytest.approx(0.05)
    assert devices.saturation_margin([(-0.40, -0.15)]) == pytest.approx(0.25)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_type_mismatch_is_not_matched(netlist):
    with pytest.raises(DeviceError, match="no sky130_fd_pr__pfet_01v8_lvt"):
        netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outn", "bias2", "vss", "vss")
    with pytest.raises(DeviceError):
        netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outp", "bias2", "outn", "vss")


def test_missing_device_fails(netlist):
    with pytest.raises(DeviceError, match="no sky130_fd_pr__nfet_01v8_lvt"):
        netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outp", "inp", "vss", "vss")
    with pytest.raises(DeviceError, match="no subcircuit"):
        netlist.find("front_amp", "sky130_fd_pr__nfet_01v8_lvt", "outp", "bias2", "vss", "vss")


def test_empty_reading_fails():
    with pytest.raises(DeviceError):
        devices.saturation_margin([])


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends amp\n", ""), "no .ends"),
    (NETLIST.replace("xm1     outn  inp   tail  vdd", "xm1     outn  inp   tail"), "3 terminals"),
    (NETLIST.replace("w=20  l=2  nf=2", "nf=2"), "no w or l"),
    ("+ w=1\n" + NETLIST, "continuation"),
    (".ends amp\n", ".ends without"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(DeviceError, match=message):
        Netlist(text)


def test_parameter_expression_fails_only_on_lookup():
    text = NETLIST.replace("w=8   l=0.5\nxm2", "w={w} l=0.5\nxm2").replace("w=2   l=2.5  m=2", "w=2   l=2.5  m={n}")
    netlist = Netlist(text)
    assert netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outp", "inn", "tail", "vdd").width == 8
    with pytest.raises(DeviceError, match="not a number"):
        netlist.find("amp", "sky130_fd_pr__pfet_01v8_lvt", "outn", "inp", "tail", "vdd")
    with pytest.raises(DeviceError, match="not a number"):
        netlist.find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outp", "bias2", "vss", "vss")


def test_unequal_lengths_in_parallel_fail():
    text = NETLIST.replace("xml1c   vss   bias2 outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=2.5",
                           "xml1c   vss   bias2 outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=1")
    with pytest.raises(DeviceError, match="unequal lengths"):
        Netlist(text).find("amp", "sky130_fd_pr__nfet_01v8_lvt", "outn", "bias2", "vss", "vss")
