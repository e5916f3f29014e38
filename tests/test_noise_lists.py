# ==============================================================================
# test_noise_lists.py : preamplifier B's noise share against the schematic
# ==============================================================================
import re
from pathlib import Path

from model import devices

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_pr__"


def share_lists():
    """{instance: model} named in the noise deck's preamplifier B share."""
    text = (ROOT / "tb/noise.spice").read_text()
    block = text[text.index("if $event eq 2"):text.index("set preamp_b")]
    named = {}
    for names, model in re.findall(r"foreach device ([^\n]+)\n\s+let share = share \+ onoise_total\.m\.xamp\."
                                   r"\{\$device\}\.m(\w+)", block):
        named.update({name: model for name in names.split()})
    for names in re.findall(r"foreach device ([^\n]+)\n\s+let share = share \+ onoise_total_r", block):
        named.update({name: KIT + "res_high_po" for name in names.split()})
    return named


def preamp_b_devices():
    """{instance: model} of front_amp's devices on a preamplifier B net.

    The selection switches belong to the output stage, and the power-down switches are off.
    """
    text = (ROOT / "design/front_amp.spice").read_text()
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, nets = nodes[-1], nodes[:-1]
        if model.endswith("cap_mim_m3_1"):
            continue
        own = [net for net in nets if re.search(r"_b\d?$|_b[np]$", net) or net in ("vgbp", "vgbn")]
        if own and not {"gate_p", "gate_n", "pd", "enable"} & set(nets):
            found[words[0]] = model
    return found


def test_share_names_every_device_of_preamp_b():
    assert share_lists() == preamp_b_devices()


def test_lists_are_read():
    named = share_lists()
    assert named["xmbtail"] == KIT + "pfet_01v8_lvt" and named["xmbsk2h"] == KIT + "nfet_01v8_lvt"
    assert named["xrbcz"] == KIT + "res_high_po" and len(named) > 40


def test_tail_found_by_nets_is_the_listed_one():
    netlist = devices.Netlist.from_file(ROOT / "design/front_amp.spice")
    tail = netlist.find("front_amp", KIT + "pfet_01v8_lvt", "tail_b", "ib", "vdda", "vdda")
    assert [instance.name for instance, _ in tail.instances] == ["xmbtail"]
