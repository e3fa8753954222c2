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

All figures come from the clean-clone run of `.ci/run` (that is, `signoff run signoff/nyapipe.toml`)
on commit 789a550, on the schematic with estimated wire loads (no layout is extracted yet). Corners:
tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C); the
noise row runs every corner at 105 C.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_typical: input rebuilt from code and residue | at most 1 LSB | 0.222 LSB | (tt only) | met |
| function | at most 1 LSB | 0.222 LSB | 0.452 LSB at ss_hot | met |
| residue_error | at most 1.2 mV | 0.519 mV | 1.060 mV at ss_hot | met |
| supply_step (50 mV steps on vdd) | at most 2.4 mV | 0.723 mV | 2.153 mV at ss_hot | met |
| comparator_threshold (30 mismatch samples) | at most 60 mV | 24.5 mV | (tt only) | met |
| amp_phase_margin | at least 60 deg | 90.7 deg | 89.9 deg at ff_cold | met |
| cm_phase_margin | at least 45 deg | 137 deg | 130 deg at ss_hot | met |
| boost_phase_margin | at least 45 deg | 53.8 deg | 51.7 deg at ss_cold | met |
| replica_phase_margin | at least 45 deg | 90.2 deg | 89.8 deg at ss_cold | met |
| bias_startup | at most 5 % | 1.30 % | 3.28 % at ff_cold | met |
| wake | at most 5 ns | 58.4 ns | 60.0 ns at ss_hot | missed, pending |
| noise (105 C, .noise plus kT/C estimate) | at most 200 uV rms | 138 uV | 144 uV at ff_cold | met |
| power at 5 MS/s | at most 1.1 mW | 0.506 mW | (tt only) | met |
| power_saving (stretch) | at least 20 % | 37.3 % | (tt only) | met |
| model_agreement, pipeline_sndr, sequencer and flow rows | | | | not built, pending |
| off_current (own row): prop_fc and boosters while off | at most 5 uA | 0.76 uA | 0.87 uA at ss_hot | met |
| forced_codes (own row): forced residues under test_hold | at most 5 mV | 0.31 mV | (tt only) | met |
| startup_function (own row): conversion after a 100 ns supply ramp | at most 1 LSB | 0.115 LSB | 0.303 LSB at ss_cold | met |
| startup_function_slow (own row): conversion after a 10 us supply ramp | at most 1 LSB | 0.115 LSB | 0.279 LSB at ss_cold | met |

The own rows live in `signoff/nyapipe.toml`. off_current and forced_codes come from the second review
of the plan and read the wake and power benches. startup_function reads the startup_stage bench and
startup_function_slow the startup_stage_slow bench. The latter row is newer than the clean-clone run,
and its figures come from one `signoff sim` run at each corner on commit bb2b25d, on the schematic.

Other figures of the same run, from the bench logs:

- The amplify loop crosses unity at 20.6 MHz at tt (16.3 MHz at ss_hot) with a loop gain of 80 dB at
  mid swing (74 dB at ss_cold), from the loop bench.
- The supply current of prop_fc and its boosters is 0.76 uA while off and 347 uA while on at tt, and
  at most 0.87 uA while off at any corner, from the wake bench.
- With test_hold high the stage takes 0.81 mW at tt, the output common mode ends the phase 2.6 mV
  above vcm, and the forced codes -1, 0 and +1 give residues within 0.31 mV of -D*0.6 V, from the
  power bench.
- The sampled noise is 66 uV and the amplify-phase output noise 243 uV at tt and 105 C, from the noise
  bench.

Figures of later `signoff sim` runs on commit bb2b25d, on the schematic:

- At the residue read time the output common mode is up to 34.6 mV from vcm at tt, 37.4 mV at
  ss_hot, 18.9 mV at ss_cold and 35.1 mV at ff_cold, always above it, from the stage bench.
- The startup_stage_slow bench converts in cycles 55 to 57, 1 us after the 10 us ramp ends. There the
  bias lines and the held lines (nbias, ncas, pbias, pcas, hcm, hgn, hgp, vbn, vbp) are within 0.08 mV
  of their levels in the last six cycles of the stage bench at every corner. The run takes
  about 400 s of CPU at each corner.

The switch bench has no row, so `signoff run` does not run it. Run at each corner with `signoff sim`
on the same network, it gives at most 296 ohm for the input switches and 359 ohm for the DAC switches
at ss_cold, so each sampling time constant is under 0.81 ns.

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
clean clone. On this 8-core machine that run took 548 s (commit 789a550).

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
