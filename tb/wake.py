# ==============================================================================
# wake.py : front amplifier output common mode after power-down release
# ==============================================================================
"""Wake bench: the trimmed bias, clock generator, ladder and stage pair 1-2, loaded by stage 3,
started from an operating point with pd high; times the front amplifier's output common mode
from the fall of pd until it stays within its band."""

import resource

import numpy as np

from model import trim
from model.bench import REFERENCE_SOURCES, ROOT, TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.spice import Session, SimulationError
from tb import startup
from tb.converter import OPTIONS, RELTOL

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
PERIOD     = 200e-9
CLK_DELAY  = 50e-9       # first rising clk edge
PD_FALL    = 0.43e-6     # pd falls 30 ns after a rising clk edge, as in the converter's failing case
AFTER      = 10e-6       # record after the fall of pd
STOP       = PD_FALL + AFTER
STEP       = 1e-9
BAND       = 20e-3       # V, common mode within this of its final level, under half the 50 mV
                         # saturation margin that the output devices keep
FINAL_SPAN = 1e-6        # the final level is the mean over the last microsecond
PHASE_END  = 3e-9        # common mode read this long before each clk edge, at the end of a phase

# valid rises on the 38th rising edge after pd falls, 4 edges after the sample's own p1 began; the
# stage-1 sampling instant of that sample is at the earliest 33.5 periods after pd falls, when pd
# falls just before an edge (datasheet, Timing)
FIRST_SAMPLE = 33.5 * PERIOD

SUPPLIES = ["vsupa", "vsupd"]
TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]


def deck_text(corner):
    vdd = corner.vdd
    clock = f"pulse(0 {vdd:.4g} {CLK_DELAY:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})"
    pd = f"dc 0 pwl(0 {vdd:.4g} {PD_FALL:.6g} {vdd:.4g} {PD_FALL + 1e-9:.6g} 0)"
    return f"""* drumlin-pipe wake bench at {corner.name}
{corner.includes()}.include "{ROOT}/design/pair12.spice"
.option {OPTIONS} reltol={RELTOL:g}

* ------------------------------------------------------------------------------
* Supplies, references, bias pins, clock and power-down, each through its source impedance
* ------------------------------------------------------------------------------
vsupa  vdda_s  0  {vdd}
rsupa  vdda_s  vdda  0.2
vsupd  vddd_s  0  {vdd}
rsupd  vddd_s  vddd  0.2
{REFERENCE_SOURCES}
viref  iref_s  0  {vdd}
iiref  iref_s  iref  10u
vmon   mon  0  0.9
{TRIM_SOURCES}
vclk   clk_s  0  {clock}
rclk   clk_s  clk  50
vpd    pd_s  0  {pd}
rpd    pd_s  pd  1k
vinp   inp_s  0  0.9
rinp   inp_s  inp  50
vinn   inn_s  0  0.9
rinn   inn_s  inn  50

* ------------------------------------------------------------------------------
* Clocks, bias, thresholds and stages 1 and 2, as in the converter core
* ------------------------------------------------------------------------------
xclk     vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st  clockgen
xbias    vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder
x12  vdda 0 vddd 0 inp inn r12p r12n vrefp vrefn vcm t08 t10 ibfa vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh1 dl1 dh2 dl2  pair12

* the Miller amplifiers' reference diodes
xd34  ibm34  ibm34  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16
xd56  ibm56  ibm56  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16

* stage 3 samples in p1, its top plates held as the Miller amplifier holds them
vgcm    vg3_s  0  0.9
xmdac3  vdda 0 r12p r12n vg3p vg3n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xm3p    vg3p  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3n    vg3n  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cw3p    r12p  0  30f      $ residue runs to the next pair
cw3n    r12n  0  30f
.end
"""


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def phase_ends():
    """Instants 3 ns before each clk edge after pd falls: the end of every p1 and p2."""
    edges = CLK_DELAY + np.arange(0, int(STOP / (PERIOD / 2)) + 1) * PERIOD / 2
    ends = edges - PHASE_END
    return ends[(ends > PD_FALL) & (ends < STOP)]


def settle_time(instants, common):
    """Time from the fall of pd until the common mode at the phase ends last leaves the band about
    its final level, and that level. A common mode still outside the band at the end of the record
    gives the whole record, AFTER, which the row's limit does not reach."""
    final = float(np.mean(common[instants > STOP - FINAL_SPAN]))
    outside = np.nonzero(np.abs(common - final) > BAND)[0]
    if outside.size == 0:
        return 0.0, final
    if outside[-1] == common.size - 1:
        return AFTER, final
    return float(instants[outside[-1] + 1] - PD_FALL), final


def main():
    corner = Corner.from_environment()
    trim_deck = corner.folder / "trim.spice"
    trim_deck.write_text(startup.deck_text(corner))
    deck = corner.folder / "wake.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        # The trim reads mon on the bias block alone, as the startup bench does: the switched
        # capacitors of the stage pair hold no operating point with pd low and the clock stopped.
        session.load(trim_deck)
        code, _ = trim_part(session, startup.SUPPLIES, startup.TRIMS, "vmon")
        figure("trim_code", code)
        session.load(deck)
        run_corner(session, corner, SUPPLIES, TRIMS, code)
        session.command("save time r12p r12n x12.xamp.load_gate")
        session.command(f"tran {STEP:.6g} {STOP:.6g}")
        time = session.vector("time")
        common = (session.vector("r12p") + session.vector("r12n")) / 2
        load_gate = session.vector("x12.xamp.load_gate")
        instants = phase_ends()
        sampled = np.interp(instants, time, common)
        settle, final = settle_time(instants, sampled)
    except (SimulationError, trim.TrimError) as error:
        fail(str(error))

    spread = float(np.ptp(sampled[instants > STOP - FINAL_SPAN]))
    print(f"common mode at the phase ends over the last microsecond: {final:.4f} V mean, "
          f"{spread * 1e3:.1f} mV from lowest to highest")
    # one line a microsecond: the common mode at the end of p1 (clk falls) and of p2 (clk rises)
    print("us_after_pd  cm_end_p1_v  cm_end_p2_v  load_gate_v")
    for cycle in range(int(PD_FALL / PERIOD) + 5, int(STOP / PERIOD), 5):
        end_p2 = CLK_DELAY + cycle * PERIOD - PHASE_END
        end_p1 = end_p2 - PERIOD / 2
        print(f"{(end_p2 - PD_FALL) * 1e6:11.2f}  {np.interp(end_p1, time, common):11.4f}  "
              f"{np.interp(end_p2, time, common):11.4f}  {np.interp(end_p2, time, load_gate):11.4f}")
    figure("cm_final_v", final, "V, mean at the phase ends over the last microsecond")
    figure("cm_spread_mv", spread * 1e3, "mV, lowest to highest at the phase ends over the last microsecond")
    figure("cm_at_first_sample_v", float(np.interp(PD_FALL + FIRST_SAMPLE, time, common)),
           "V, at the earliest stage-1 sampling instant of the first valid code")
    figure("cm_settle_us", settle * 1e6, f"us from the fall of pd to within {BAND * 1e3:.0f} mV of the final level")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figure("cpu_s", usage.ru_utime + usage.ru_stime, "s")


if __name__ == "__main__":
    main()
