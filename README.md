# drumlin-pipe

drumlin-pipe is an 8-bit, 5 MS/s pipelined ADC hard macro for a general-purpose microcontroller on
SKY130 at 1.8 V. Six 1.5-bit stages and a 2-bit flash resolve each sample with no front
sample-and-hold. Adjacent stages work in opposite phases and share their amplifier and their
comparators: stages 1 and 2 share a partially shared front amplifier (two auto-zeroed
folded-cascode preamplifiers switched into one common-source output stage with switched-capacitor
common-mode feedback), and stages 3-4 and 5-6 each share one two-stage Miller amplifier. A
constant-gm bias with a 4-bit production trim feeds the amplifiers, and SystemVerilog logic aligns
and corrects the digits.

## 1 Block diagram

```
               pair 1-2                  pair 3-4                  pair 5-6
inp,inn -50R-> mdac1 --> mdac2 --------> mdac3 --> mdac4 --------> mdac5 --> mdac6 --> flash
               preamp A  preamp B          miller_amp                miller_amp          |
               front_amp output stage      (shared)                  (shared)            |
               comparators 1-2            comparators 3-4           comparators 5-6     |
               decision 1, 2              decision 3, 4             decision 5, 6  decision f
                    \__________________________ digits d1..d6, f _____________________/
                                                      |
                                          align (SystemVerilog) --> code[7:0], valid
clk --> clockgen --> p1, p1e, p2, p2e, strobes     iref --> comparator bias
trim[3:0], pd --> bias (constant-gm, start-up, trim mirror) --> amplifiers, mon
vrefp, vrefn --> ref_ladder --> comparator thresholds
```

## 2 Results

The table below gives the state of each row of the specification. No row is met yet: the first
cut of the blocks is not complete, and every open row stands in signoff/pending with its reason.
The figures will name the run that made them, and whether it is schematic or model.

| Row | Limit | Figure | Source |
|---|---|---|---|
| code_error_tt | 1 LSB | not measured | converter bench, schematic |
| code_error | 2 LSB | not measured | converter bench, schematic |
| power | 4.5 mW | not measured | converter bench, schematic |
| settling | 80 ns | not measured | settling bench, schematic |
| pm_stage1 to pm_stage6 | 55 deg | not measured | stability bench, schematic |
| noise | 350 uV | not measured | noise bench, estimate |
| startup | 5 us | not measured | startup bench, schematic |
| bias_trim | 5% | not measured | trim bench, schematic |
| enob | 7.3 bit | not measured | model |

## 3 Tools

The project needs the SKY130 kit under $PDK_ROOT, ngspice 45 with its shared library, Icarus
Verilog with ngspice's ivlng co-simulation library, Yosys with read_slang, Python 3 with numpy and
pytest, and `signoff`, the sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 4 Use

Two commands set up a fresh machine of this kind and run the work. The first runs the main job,
the converter bench at the typical corner, which prints the trim code, the aperture delay, the
codes, the ideal codes and the code error. The second passes the tests.

```
python3 -m pip install -r requirements.txt && make converter CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

Each bench runs alone at one corner with `make BENCH CORNER=tt` (or ss_cold, ff_hot), which calls
`signoff sim signoff/drumlin.toml BENCH --corner CORNER`. `make signoff` runs every bench at every
corner, and CI runs `.ci/run`.

## 5 Files

| Folder | Contents |
|---|---|
| design/ | One subcircuit a file, and the netlists above them (pair12, pair_miller, adc_core) |
| tb/ | Plain ngspice benches |
| model/ | Trim procedure, measurements, the converter and trim command benches |
| rtl/ | align.sv, digit alignment, correction, output register and wake-up |
| signoff/ | Configurations, the copy of the locked limits, and the open items |
| tests/ | Tests of the measurements, the trim procedure and the record checks |
| doc/ | Design review table and design failure notes |
