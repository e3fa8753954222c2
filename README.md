# nyapipe

nyapipe is the first stage of a 10-bit pipeline ADC on the SKY130 kit, designed at transistor level for
sensor-hub chips on a shared 1.8 V rail. It is a fully differential 1.5-bit MDAC at 5 MS/s. Its opamp is
a power-resettable folded cascode with switched gain-boost amplifiers: it is cut off in every sampling
phase and wakes at the start of every amplify phase at the operating point that always-on replicas hold
for it. A passive switched-capacitor CMFB settles the output common mode within the same phase.

The stage takes a differential input of 1.2 V peak-to-peak around 0.9 V, resolves it into a code
D in {-1, 0, +1} with two charge-distribution comparators at +-150 mV, and hands the next stage the
residue `2*Vin - D*0.6 V`. The whole stage exists as SPICE subcircuits and runs in ngspice at every
corner. The opamp is not drawn yet, so every figure below is from the schematic.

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
| prop_fc | `circuits/prop_fc.sp` | folded cascode, LVT input pair, series power switches at the tail, sinks and folding sources, output reset |
| boost_n, boost_p | `circuits/boost_n.sp`, `circuits/boost_p.sp` | single-ended gain-boost amplifiers with tail switches and hold switches on their outputs |
| replica | `circuits/replica.sp` | 1/16 half circuit with its own boosters; holds the cascode gate and sink levels, makes the booster references |
| bias_gen | `circuits/bias_gen.sp` | wide-swing cascode bias from iref, with start-up and standby |
| cmfb | `circuits/cmfb.sp` | passive SC CMFB held at the replica level while off, refresh pair for test_hold |
| mdac_net | `circuits/mdac_net.sp` | Cs and Cf of 1 pF each from 250 fF MIM units, LVT transmission gates |
| cdcomp | `circuits/cdcomp.sp` | charge-distribution comparator, Cref/Cin = 1/4, StrongARM latch, held decision |
| stage_logic | `circuits/stage_logic.sp` | static CMOS clock drivers, enable, hold, reset and DAC decode |
| prop_amp, mdac_stage | `circuits/prop_amp.sp`, `circuits/mdac_stage.sp` | wiring of the levels above |

## Results

RESULTS_TABLE

## Set-up and tests

The project needs `signoff`, the sign-off command of this workplace, together with ngspice and the
SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`. Set-up takes two commands:

```
python3 -m venv build/venv && build/venv/bin/pip install pytest
export PATH=$PWD/build/venv/bin:$PATH
```

The test command is `make test`. It runs the unit tests of the measurement code and `signoff run` on
each configuration in `signoff/`. `make sim` runs the stage bench at tt and prints its figures, and
`make bench BENCH=loop CORNER=ss_cold` runs any bench at one corner. `.ci/run` does all of this from a
clean clone. CI_TIME

## Open items

`signoff/pending` lists what is not met or not built yet, each with its reason. In short:

PENDING_SUMMARY
