# ==============================================================================
# stability_miller.py : loop gains of the two Miller amplifiers
# ==============================================================================
import numpy as np

from model.spice import SimulationError
from model.loop import blackman, lowest, margin, set_ac, tian

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
PAIRS      = ((34, 3, 4, "ibm34"), (56, 5, 6, "ibm56"))
BOOST      = 0.85       # gate drive of a tracking bootstrapped switch, fraction of vdda
WIRE_VG    = "5f"
WIRE_OUT   = "30f"
GAIN_HZ    = 100.0
MDAC_SIZES = "wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8"
TOP_SWITCH = "sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58"
INPUT_CM   = 0.9        # V, common mode at a switch input, to turn an idle gate off
START      = "p2"       # phase that amplifies while the part is trimmed

BOOSTS = []             # (boost source, its clock) of every held switch gate


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _boost_level(clock, amplify, vdd):
    return BOOST * vdd if clock == f"m_{amplify}" else -INPUT_CM


def _boost_holds(mdac, inputs, clock, vdd):
    # An AC run has no clock to charge a boost capacitor, so each switch gate is held
    # through a large inductor at its input plus the boost it reaches in a transient.
    # The boost is a linear source that _phases sets, because a product of node voltages
    # in a behavioural source overflows when an operating point wanders.
    lines = []
    for switch, source in (("xbsp", inputs[0]), ("xbfp", inputs[0]), ("xbsn", inputs[1]), ("xbfn", inputs[1])):
        node = f"m_boost_{mdac}_{switch}"
        lines += [f"em_{mdac}_{switch}  {node}_in  0  {source}  0  1",
                  f"vm_{mdac}_{switch}  {node}  {node}_in  {_boost_level(clock, START, vdd):g}",
                  f"lm_{mdac}_{switch}  {mdac}.{switch}.gate  {node}  1e12"]
        BOOSTS.append((f"vm_{mdac}_{switch}", clock))
    return lines


def _pair(tag, odd, even, ib, vdd):
    amp = f"xm_amp{tag}"
    out = (f"m_out{tag}p", f"m_out{tag}n")
    lines = [f"* pair {odd}-{even}",
             f"vm_sense{tag}  vdda  m_vdda{tag}  0",
             f"vm_inp{tag}    m_in{tag}ps  0  0.9",
             f"vm_inn{tag}    m_in{tag}ns  0  0.9",
             f"rm_inp{tag}    m_in{tag}ps  m_in{tag}p  200",
             f"rm_inn{tag}    m_in{tag}ns  m_in{tag}n  200",
             f"{amp}  m_vdda{tag} 0 m_vg{odd}p m_vg{odd}n m_vg{even}p m_vg{even}n {out[0]} {out[1]} vcm {ib} pd"
             f" m_p1 m_p1b m_p1e m_p1eb m_p2 m_p2b m_p2e m_p2eb  miller_amp"]

    # stages and their loop breaks, the DAC held at midscale
    for stage, inputs, sample, amplify in ((odd, (f"m_in{tag}p", f"m_in{tag}n"), "m_p1", "m_p2"),
                                           (even, out, "m_p2", "m_p1")):
        lines += [f"xm_mdac{stage}  vdda 0 {inputs[0]} {inputs[1]} m_vg{stage}p m_vg{stage}n m_fb{stage}p m_fb{stage}n"
                  f" m_vrefp m_vrefn vcm {sample} {sample}b {amplify} {amplify}b 0 vdda {amplify} {amplify}b 0 vdda"
                  f"  mdac  {MDAC_SIZES}",
                  f"vm_i{stage}p  m_fb{stage}p  {out[0]}  dc 0  ac 0",
                  f"vm_i{stage}n  m_fb{stage}n  {out[1]}  dc 0  ac 0",
                  f"im_i{stage}p  0  m_fb{stage}p  dc 0  ac 0",
                  f"im_i{stage}n  0  m_fb{stage}n  dc 0  ac 0",
                  f"cm_wvg{stage}p  m_vg{stage}p  0  {WIRE_VG}",
                  f"cm_wvg{stage}n  m_vg{stage}n  0  {WIRE_VG}",
                  f"lm_vg{stage}p  m_vg{stage}p  {amp}.vcmin  1e12",
                  f"lm_vg{stage}n  m_vg{stage}n  {amp}.vcmin  1e12"]
        lines += _boost_holds(f"xm_mdac{stage}", inputs, sample, vdd)

    # shared comparators, pair input on a and odd residue on b
    for name, high, low in (("high", "m_t10", "m_t08"), ("low", "m_t08", "m_t10")):
        lines.append(f"xm_cmp{name}{tag}  vdda 0 m_in{tag}p m_in{tag}n {out[0]} {out[1]} {high} {low}"
                     f" m_p1 m_p2 0 m_vbn pd m_{name}{tag}p m_{name}{tag}n  comparator")

    # next stage: a copy of stage 5 with its comparators, or the flash
    if tag == 34:
        lines += [f"xm_mdacnext{tag}  vdda 0 {out[0]} {out[1]} m_vgnext{tag}p m_vgnext{tag}n m_fbnext{tag}p m_fbnext{tag}n"
                  f" m_vrefp m_vrefn vcm m_p1 m_p1b m_p2 m_p2b 0 vdda 0 vdda 0 vdda  mdac  {MDAC_SIZES}",
                  f"xm_topnext{tag}p  m_vgnext{tag}p  m_p1e  xm_amp56.vcmin  0  {TOP_SWITCH}",
                  f"xm_topnext{tag}n  m_vgnext{tag}n  m_p1e  xm_amp56.vcmin  0  {TOP_SWITCH}",
                  f"cm_wvgnext{tag}p  m_vgnext{tag}p  0  {WIRE_VG}",
                  f"cm_wvgnext{tag}n  m_vgnext{tag}n  0  {WIRE_VG}",
                  f"lm_vgnext{tag}p  m_vgnext{tag}p  xm_amp56.vcmin  1e12",
                  f"lm_vgnext{tag}n  m_vgnext{tag}n  xm_amp56.vcmin  1e12",
                  f"lm_fbnext{tag}p  m_fbnext{tag}p  vcm  1e12",
                  f"lm_fbnext{tag}n  m_fbnext{tag}n  vcm  1e12"]
        lines += _boost_holds(f"xm_mdacnext{tag}", out, "m_p1", vdd)
        for name, high, low in (("nexthigh", "m_t10", "m_t08"), ("nextlow", "m_t08", "m_t10")):
            lines.append(f"xm_cmp{name}{tag}  vdda 0 {out[0]} {out[1]} vcm vcm {high} {low}"
                         f" m_p1 m_p2 0 m_vbn pd m_{name}{tag}p m_{name}{tag}n  comparator")
    else:
        # Both selects of a flash comparator are open in p2, so its preamplifier gates get a
        # DC path through resistors far above the switch and gate impedances.
        for name, high, low in (("flashhigh", "m_t11", "m_t07"), ("flashmiddle", "m_t09", "m_t09"),
                                ("flashlow", "m_t07", "m_t11")):
            comparator = f"xm_cmp{name}{tag}"
            lines += [f"{comparator}  vdda 0 {out[0]} {out[1]} {out[0]} {out[1]} {high} {low}"
                      f" m_p1 0 0 m_vbn pd m_{name}{tag}p m_{name}{tag}n  comparator",
                      f"rm_{name}{tag}p  {comparator}.inp  vcm  1e9",
                      f"rm_{name}{tag}n  {comparator}.inn  vcm  1e9"]

    # The CMFB node has no DC path of its own, so an inductor holds it where the switched
    # capacitors would leave it. cm_kill freezes it for the common-mode loop gain.
    lines += [f"cm_wout{tag}p  {out[0]}  0  {WIRE_OUT}",
              f"cm_wout{tag}n  {out[1]}  0  {WIRE_OUT}",
              f"im_cm{tag}p  0  {out[0]}  dc 0  ac 0",
              f"im_cm{tag}n  0  {out[1]}  dc 0  ac 0",
              f"lm_cmfb{tag}  {amp}.cmfb  m_hold{tag}  1e12",
              f"bm_hold{tag}  m_hold{tag}  0  v = v({amp}.nbias) + 0.5 * (v({out[0]}) + v({out[1]})) - v(vcm)",
              f"cm_kill{tag}  {amp}.cmfb  0  1e-18",
              ""]
    return lines


def netlist(vdd=1.8):
    BOOSTS.clear()
    lines = ["* ------------------------------------------------------------------------------",
             "* Miller amplifiers in the amplify configurations of stages 3 to 6",
             "* ------------------------------------------------------------------------------",
             "* Plain Newton iterations from the initial guess wander off with nine comparators in",
             "* the deck and cost 5 to 8 s an operating point, so every one starts with gmin",
             "* stepping (0.6 s). This option holds for the whole deck.",
             ".option noopiter",
             "",
             "vm_vrefp  m_vrefps  0  1.3",
             "rm_vrefp  m_vrefps  m_vrefp  5",
             "vm_vrefn  m_vrefns  0  0.5",
             "rm_vrefn  m_vrefns  m_vrefn  5"]
    for tap in range(7, 12):
        lines.append(f"vm_t{tap:02d}  m_t{tap:02d}  0  {tap / 10:g}")
    lines += ["im_vbn    vdda  m_vbn  10u",
              "xm_vbn    m_vbn  m_vbn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58"]

    # Stages 3 and 5 amplify from the start, so the operating points of the trim never
    # leave an amplifier's input gates floating.
    for phase in ("p1", "p2"):
        level = vdd if phase == START else 0.0
        for suffix in ("", "e"):
            lines.append(f"vm_{phase}{suffix}   m_{phase}{suffix}   0  {level:g}")
            lines.append(f"vm_{phase}{suffix}b  m_{phase}{suffix}b  0  {vdd - level:g}")
    lines.append("")
    for tag, odd, even, ib in PAIRS:
        lines += _pair(tag, odd, even, ib, vdd)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Analyses
# ------------------------------------------------------------------------------
def _phases(session, vdd, amplify):
    for phase in ("p1", "p2"):
        level = vdd if phase == amplify else 0.0
        for suffix in ("", "e"):
            session.command(f"alter vm_{phase}{suffix} dc = {level:g}")
            session.command(f"alter vm_{phase}{suffix}b dc = {vdd - level:g}")
    for source, clock in BOOSTS:
        session.command(f"alter {source} dc = {_boost_level(clock, amplify, vdd):g}")


def _open_loop_gain(session, tag, stage):
    # one low-frequency point of the same drive that the loop break uses
    pairs = ((f"vm_i{stage}p", 0), (f"vm_i{stage}n", 180))
    set_ac(session, pairs, 0.5)
    session.command(f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}")
    session.command(f"let gain_re = real((v(m_out{tag}p) - v(m_out{tag}n)) / (v(xm_amp{tag}.gp) - v(xm_amp{tag}.gn)))")
    session.command(f"let gain_im = imag((v(m_out{tag}p) - v(m_out{tag}n)) / (v(xm_amp{tag}.gp) - v(xm_amp{tag}.gn)))")
    set_ac(session, pairs, 0.0)
    return 20 * np.log10(abs(session.value("gain_re") + 1j * session.value("gain_im")))


def measure(session, corner=None):
    """Loop gains in a session that holds netlist(); returns the figures by name."""
    if corner is None:
        session.command("op")
        vdd = session.value("v(vdda)")
    else:
        vdd = corner.vdd

    results = {}
    common = []
    for tag, odd, even, _ in PAIRS:
        for stage, amplify in ((odd, "p2"), (even, "p1")):
            _phases(session, vdd, amplify)
            session.command("op")
            if stage == odd:
                name = "miller_ua" if tag == 34 else f"miller{tag}_ua"
                results[name] = 1e6 * session.value(f"i(vm_sense{tag})")

            voltage = ((f"vm_i{stage}p", 0), (f"vm_i{stage}n", 180))
            current = ((f"im_i{stage}p", 0), (f"im_i{stage}n", 180))
            frequency, loop = tian(session, voltage, current, (f"m_out{tag}p", f"m_out{tag}n"),
                                   (f"m_fb{stage}p", f"m_fb{stage}n"))
            results[f"pm_stage{stage}_deg"], crossover = margin(frequency, loop)
            results[f"ugf_stage{stage}_mhz"] = crossover / 1e6
            results[f"gain_stage{stage}_db"] = _open_loop_gain(session, tag, stage)

            frequency, loop = blackman(session, ((f"im_cm{tag}p", 0), (f"im_cm{tag}n", 0)),
                                       (f"m_out{tag}p", f"m_out{tag}n"), f"cm_kill{tag}")
            pm, crossover = margin(frequency, loop)
            results[f"pm_cm_stage{stage}_deg"] = pm
            common.append((pm, crossover))

    results["pm_cm_miller_deg"], crossover = lowest(common)
    results["ugf_cm_miller_mhz"] = crossover / 1e6
    missing = [name for name, value in results.items() if not np.isfinite(value)]
    if missing:
        raise SimulationError("Miller loops gave no value for " + ", ".join(missing))
    return results
