========================================================
drumlin-pipe: 8-bit 5 MS/s pipelined ADC for SKY130
========================================================

1 Description
=============

drumlin-pipe is an 8-bit, 5 MS/s pipelined analog-to-digital converter hard macro for a
general-purpose microcontroller on SKY130 at 1.8 V. Six 1.5-bit stages and a 2-bit flash resolve
each sample with no front sample-and-hold. Adjacent stages work in opposite clock phases and share
one amplifier and one set of comparators. Stages 1 and 2 share the front amplifier, two auto-zeroed
folded-cascode preamplifiers switched into one common-source output stage with switched-capacitor
common-mode feedback. Stages 3 and 4, and 5 and 6, each share a two-stage Miller amplifier. A
constant-gm bias with a 4-bit production trim feeds the amplifiers, and a synthesised correction
block aligns the digits, removes the stage redundancy and registers the code.

The block diagram below shows the signal path.

.. code-block:: text

                 pair 1-2                  pair 3-4                  pair 5-6
  inp,inn -50R-> mdac1 --> mdac2 --------> mdac3 --> mdac4 --------> mdac5 --> mdac6 --> flash
                 front_amp                 miller_amp                miller_amp          |
                 comparators 1-2           comparators 3-4           comparators 5-6     |
                 decision 1, 2             decision 3, 4             decision 5, 6  decision f
                      \__________________________ digits d1..d6, f _____________________/
                                                        |
                                            align (correction logic) --> code[7:0], valid
  clk --> clockgen --> p1, p1e, p2, p2e, strobes     iref --> comparator bias
  trim[3:0], pd --> bias (constant-gm, start-up, trim mirror) --> amplifiers, mon
  vrefp, vrefn --> ref_ladder --> comparator thresholds

2 Pins
======

The macro's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 1.71 to 1.89 V
     - Analog supply
   * - vddd, vssd
     - supply
     - 1.71 to 1.89 V
     - Clock generator and correction logic supply
   * - inp, inn
     - input
     - 0.9 V common mode, 1.6 V peak-to-peak differential
     - Differential input, driven from 50 ohm in each leg
   * - vrefp, vrefn
     - input
     - 1.3 V, 0.5 V
     - Reference voltages, Vref = vrefp - vrefn = 0.8 V
   * - vcm
     - input
     - 0.9 V
     - Common-mode reference
   * - iref
     - input
     - 10 uA into the pin
     - Master current for the comparator bias
   * - clk
     - input
     - CMOS, vddd
     - 5 MHz conversion clock, 50% duty cycle
   * - pd
     - input
     - CMOS, vddd
     - Power-down, active high, and the reset of the correction logic
   * - trim[3:0]
     - input
     - CMOS, vdda
     - Static bias trim word
   * - mon
     - output
     - 10 uA into 0.9 V
     - Bias monitor, a 1:1 copy of the amplifier unit current, for the production trim
   * - code[7:0]
     - output
     - CMOS, vddd
     - Offset binary output, 0 at -0.8 V and 255 at +0.8 V differential
   * - valid
     - output
     - CMOS, vddd
     - High while code holds a converted sample

3 Operating conditions
======================

The macro is specified over the conditions in the table below. The sign-off simulates the typical
corner (tt, 1.8 V, 27 C) and two extremes, ss_cold (slow transistors, 1.71 V, -40 C, high
resistors and capacitors) and ff_hot (fast transistors, 1.89 V, 105 C, low resistors and
capacitors).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdda, vddd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Clock frequency
     -
     - 5
     -
     - MHz
   * - Clock edges
     -
     - 1
     -
     - ns
   * - Input source resistance, each leg
     -
     - 50
     -
     - ohm
   * - Trim temperature and supply
     -
     - 27 C, 1.8 V
     -
     -

4 Electrical characteristics
============================

.. include:: datasheet_characteristics.rst

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench adds the .noise result of each amplify configuration to
the kT/C noise of the sampled capacitors.

5 Timing
========

The clock period is 200 ns. Phase p1 follows clk high and p2 follows clk low. Stage 1 samples the
input at the fall of p1e, its early sampling phase, less the aperture delay. The odd-stage and
flash digits are captured on the rising clk edge and the even-stage digits on the falling edge.
The code of a sample is registered on the fourth rising edge after the rising edge that starts
its sampling phase, so the latency is 4 cycles, about 3.5 cycles after the sampling instant.

pd asserts the reset of the correction logic at once: code goes to 0 and valid low while pd is
high. The amplifiers, comparators, bias core and clock generator then draw only leakage, while the
reference ladder keeps conducting between vrefp and vrefn and the iref current keeps flowing into
the comparator bias diode that holds that pin. The release of pd is synchronised to clk by two
flops for each clock edge, so every register leaves reset on the same edge wherever in the period
pd falls. valid rises on the 38th rising edge after pd falls: 2 for the synchroniser, 32 wake-up
cycles (6.4 us) that cover the start-up of the bias, and the 4-cycle latency. They also cover the
start of the front amplifier's output common mode, which settles within 20 mV 3.2 to 5.6 us after
pd falls at tt, ss_cold, ff_hot and the five crossed corners (wake bench, clean-clone CI run of
commit 4d86964 on 2026-12-25). At ss, 1.71 V, -40 C with low resistors and capacitors the first
valid code is exact and the code error of the 64-sample record 1 LSB (converter bench, make
converter-low-rc on 2026-12-25, runs/crossings.md section 3). valid then stays high while pd is
low. pd must stay high while the supplies ramp and for two clock cycles after. clk must run without
a pause while pd is low. After clk has stopped with pd low, the first codes are wrong although
valid stays high, so pd is raised before the clock stops and released after it runs again.

.. include:: datasheet_timing.rst

6 Trim procedure
================

Each part is trimmed once in production and keeps its code over supply and temperature. The
tester runs the steps below.

1. Hold pd high and bring vdda and vddd to 1.8 V at 27 C, with the references, vcm and iref
   applied.
2. Hold mon at 0.9 V through the current meter and release pd with the clock stopped.
3. Write each trim code from 0 to 15 in turn, and read mon once it has settled (1 us a code in the
   converter bench, which reads the mean of the last 0.1 us).
4. Reject the part if a reading is missing, below 2 uA, or if the readings do not rise strictly
   with the code.
5. Pick the code whose reading lies nearest the 10 uA target, the lower code on a tie.
6. Reject the part if that reading lies more than half a step (to the neighbouring code on the
   side of the target) from the target, since the target is then beyond the trim range.
7. Store the code, which is applied to trim[3:0] in every later use.

model/trim.py holds the procedure, and every transistor bench that holds the bias block runs it
first at 27 C and 1.8 V and keeps the picked code at its own supply and temperature.

7 Typical performance
=====================

The plots below are generated by `make plots` (doc/plots.py) from the logs at tt of the clean-clone
CI run of commit 4d86964 on 2026-12-25. The model spectrum is the Python model with its parameters
from the block simulations, and the record's 64 codes are the transistor-level converter against an
ideal 8-bit quantizer at the same instants. The settling plot shows the stage-1 residue's error
from the p2 edge for both full-scale steps of the settling bench, against the 0.1% band.

.. image:: img/model_spectrum.png

.. image:: img/converter_codes.png

.. image:: img/settling_stage1.png

The correction logic routed by the stock OpenROAD flow is shown below, rendered by
`make layout-plot` (doc/layout_plot.py) from a run of the flow bench by hand on the files of
commit 158df4f. It holds 217 standard cells of 2,734 um2 on a 90 by 90 um die.

.. image:: img/align_layout.png

The front amplifier is not drawn yet, so its layout plot is missing.

8 Open items
============

.. include:: datasheet_open.rst
