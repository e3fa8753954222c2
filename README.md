# nyapipe

nyapipe is the first stage of a 10-bit pipeline ADC on the SKY130 kit, designed at transistor level for
sensor-hub chips on a shared 1.8 V rail. It is a fully differential 1.5-bit MDAC at 5 MS/s. Its opamp is
a power-resettable folded cascode with switched gain-boost amplifiers: it is cut off in every sampling
phase and wakes at the start of every amplify phase at the operating point that always-on replicas hold
for it. A passive switched-capacitor CMFB settles the output common mode within the same phase. The
project needs the `signoff` command, which judges every row of the specification; only a run that
ends in `SIGNOFF PASS` is signed off.

The stage takes a differential input of 1.2 V peak-to-peak around 0.9 V, resolves it into a code
D in {-1, 0, +1} with two charge-distribution comparators at +-150 mV, and hands the next stage the
residue `2*Vin - D*0.6 V`. The whole stage exists as SPICE subcircuits and runs in ngspice at every
corner. The opamp (prop_amp: prop_fc, its boosters and the replica) is drawn by a klayout.db script,
is DRC-clean and LVS-matched, and every bench that instantiates it simulates its extracted netlist.

Around the transistors stand a real-number SystemVerilog model of the stage (`model/stage_model.sv`),
fitted by `model/fit.py` to block simulations at the corner of each run and compared with the
transistor stage over a slow ramp, a 10-bit pipeline on that model with an ideal 9-bit backend, and a
production-test sequencer (`rtl/stage_sequencer.sv`) with its Icarus testbenches and its run through
the kit's stock OpenROAD flow. The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated
from the sign-off run by `doc/datasheet.py`.

## Block diagram

```
               phi1 phi1e phi2     test_hold force_en force_hi force_lo pd
                 |                       |
                 v                       v
 vinp/vinn --+-> mdac_net ---------> stage_logic (clock buffers, en, hold, rst, DAC decode)
             |   Cs, Cf, LVT TGs <-----+        ^           |
             |      |  ^                |      qhi/qlo       v
             |      v  |               dac      |        dhi, dlo
             |   prop_amp ---------------------------> voutp/voutn ---> next stage
             |   prop_fc + boost_n + boost_p + replica
             |      ^          ^
             |    cmfb      nbias, ncas, pbias, pcas <-- bias_gen <-- iref, pd
             |
             +-> cdcomp (+150 mV), cdcomp (-150 mV) --> qhi, qlo
 vrefp vcm vrefn --> mdac_net, cdcomp, cmfb
```

| block | file | content |
|---|---|---|
| prop_fc | `circuits/prop_fc.sp` | folded cascode, LVT input pair, power switches at the drains, feet or tops of the tail, sinks and folding sources, output reset |
| boost_n, boost_p | `circuits/boost_n.sp`, `circuits/boost_p.sp` | single-ended gain-boost amplifiers with tail switches and hold switches (with dummies) on their outputs |
| replica | `circuits/replica.sp` | one unit of each prop_fc device, with its own boosters and an output held at vcm; holds the cascode gate and sink levels on MIM and MOS capacitors, makes the booster references |
| bias_gen | `circuits/bias_gen.sp` | wide-swing cascode bias from iref, with start-up and standby |
| cmfb | `circuits/cmfb.sp` | passive SC CMFB held at the replica level while off, refresh pair for test_hold |
| mdac_net | `circuits/mdac_net.sp` | Cs and Cf of 1 pF each from 250 fF MIM units, LVT transmission gates |
| cdcomp | `circuits/cdcomp.sp` | charge-distribution comparator, Cref/Cin = 1/4, StrongARM latch, held decision |
| stage_logic | `circuits/stage_logic.sp` | static CMOS clock drivers, enable, hold, reset and DAC decode |
| prop_amp, mdac_stage | `circuits/prop_amp.sp`, `circuits/mdac_stage.sp` | wiring of the levels above; prop_amp is the drawn block |
| layout | `layout/prop_amp.py` | klayout.db script that draws prop_amp from the circuit files (`make layout`) |

![prop_amp layout](doc/prop_amp_layout.png)

## Results

The extracted figures come from the clean-clone run of `.ci/run` on commit 527798c, which runs
`signoff run` on both configurations; every bench that instantiates prop_amp simulates its netlist
extracted from the drawn layout, and the boost and replica benches, which take its parts, carry the
extraction's wiring as bench elements. The schematic figures are the last run of the same circuits
on their schematics (`signoff sim ... --schematic`, without wiring estimates), outside CI, on the
commit before the layout's last routing change; their stage and supply figures are read from
those runs' waveforms at the present read time, 0.1 ns before the next stage's sampling edge. Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C),
ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C); the noise row runs every corner at 105 C.
comparator_threshold is judged on the schematic alone, because cdcomp is not drawn.

| row | limit | schematic, worst corner | extracted, tt | extracted, worst corner | status |
|---|---|---|---|---|---|
| function_typical: input rebuilt from code and residue, tt | at most 1 LSB | 0.0184 LSB (tt) | 0.238 LSB | 0.238 LSB (tt) | met |
| function: input rebuilt from code and residue | at most 1 LSB | 0.0507 LSB (ss_cold) | 0.238 LSB | 0.278 LSB (ff_cold) | met |
| residue_error: residue error at the end of the amplify phase | at most 1.2 mV | 0.119 mV (ss_cold) | 0.558 mV | 0.651 mV (ff_cold) | met |
| supply_step: residue error with 50 mV steps on vdd | at most 2.4 mV | 1.57 mV (ss_hot) | 1.26 mV | 1.85 mV (ss_hot) | met |
| comparator_threshold: comparator threshold error, 30 mismatch samples at tt | at most 60 mV | 24.5 mV (tt sample 20) | | (cdcomp is not drawn) | met |
| amp_phase_margin: amplify loop phase margin | at least 60 deg | 91.4 deg (ff_cold) | 91.8 deg | 90.5 deg (ff_cold) | met |
| cm_phase_margin: common-mode loop phase margin | at least 45 deg | 76.2 deg (ss_cold) | 88.3 deg | 75.3 deg (ss_cold) | met |
| boost_phase_margin: gain-boost loops, worst | at least 45 deg | 74.4 deg (ff_cold) | 72.6 deg | 71.9 deg (ff_cold) | met |
| replica_phase_margin: replica loops, worst | at least 45 deg | 56.3 deg (ss_cold) | 79 deg | 55.9 deg (ss_cold) | met |
| bias_startup: bias error after start-up from zero | at most 5 % | 3.28 % (ff_cold) | 1.3 % | 3.28 % (ff_cold) | met |
| wake: opamp wake from off, worst cycle | at most 5 ns | 38.4 ns (ff_cold) | 12.5 ns | 30.7 ns (ss_hot) | missed, pending |
| noise: input noise at 105 C (.noise plus kT/C estimate) | at most 200 uV rms | 132 uV (ff_cold) | 123 uV | 126 uV (ff_cold) | met |
| power: average power at 5 MS/s, tt | at most 1.1 mW | not run | 0.787 mW | 0.787 mW (tt) | met |
| power_saving: saving against test_hold (stretch), tt | at least 20 % | not run | 39.6 % | 39.6 % (tt) | met (stretch) |
| off_current: own row: prop_fc and boosters while off | at most 5 uA | not run | 1.57 uA | 1.87 uA (ss_hot) | met |
| forced_codes: own row: forced residues under test_hold, tt | at most 5 mV | not run | 0.168 mV | 0.168 mV (tt) | met |
| startup_function: own row: conversion after a 100 ns ramp | at most 1 LSB | not run | 0.217 LSB | 0.253 LSB (ff_cold) | met |
| startup_function_slow: own row: conversion after a 10 us ramp | at most 1 LSB | not run | 0.219 LSB | 0.253 LSB (ff_cold) | met |
| wake_mismatch: own row: wake over 10 mismatch samples, tt | at most 5 ns | not run | 13 ns | 13.8 ns (tt sample 3) | missed, pending |

The model, pipeline, sequencer and flow rows are not built yet and stand in `signoff/pending`. The
own rows live in `signoff/nyapipe.toml`: off_current and forced_codes come from the second review of
the plan, startup_function and startup_function_slow read the conversion benches after a supply
ramp, and wake_mismatch repeats the wake bench over ten mismatch samples.

The drawn opamp alone (`signoff run signoff/prop_amp.toml` in the same CI run) passes DRC in the
kit's KLayout deck and Magic's full rules, matches in LVS (114 devices, 20 ports) and keeps its
amplify-loop phase margin on the extracted netlist at tt, ss_hot and ff_cold. The block is
240 x 364 um.

## Set-up and tests

The project needs `signoff`, its sign-off command, together with ngspice and the
SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`. Set-up takes two commands:

```
python3 -m venv build/venv && build/venv/bin/pip install pytest klayout
export PATH=$PWD/build/venv/bin:$PATH PYTHON_EXE=$PWD/build/venv/bin/python
```

The test command is `make test`. It runs the unit tests of the measurement code, draws the opamp
(`make layout`, into build/layout) and runs `signoff run` on each configuration in `signoff/`. `make sim` runs the stage bench at tt and prints its figures, and
`make bench BENCH=loop CORNER=ss_cold` runs any bench at one corner. `.ci/run` does all of this from a
clean clone. On this 8-core machine that run took 4410 s (commit 527798c).

## Open items

`signoff/pending` lists what is not met or not built yet, each with its reason. In short:

- wake is missed. The supply current, the CMFB control and the PMOS booster outputs settle within
  about 5 ns at tt, but the NMOS booster outputs take 6 to 9 ns, and longer at ss_hot and ff_cold.
  The note `doc/failure_wake_bias_charge.rst` keeps nine attempts and what each run showed.
- The real-number model, the pipeline model, the sequencer RTL and its flow, and the planted faults
  that need them (one that moves a model figure, one in the logic) are not built yet.

Two faults are planted: `tests/faults/replica_tie_too_long.patch` (caught by replica_phase_margin)
and `tests/faults/layout_cap_plates_crossed.patch` (caught by LVS of prop_amp).

`make crossed` runs each block's shortest bench at three crossings of the specification's ranges
beyond the locked corners (ff at 105 C and 1.71 V, ss with res and cap low, ff with res and cap high),
from `tests/cases/crossed_corners.toml`; it is not part of CI, and its results are in
`doc/crossed_corners.rst`.

Design failures met on the way are written up in `doc/`, and the review of the plan is in
`doc/design_review.rst`.
