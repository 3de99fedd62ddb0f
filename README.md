# WHIGA

WHIGA is a 10-bit, 250 kS/s fully differential algorithmic ADC for SKY130 (1.8 V devices), made for the readout channel of a duty-cycled sensor chip. It converts within 2 us of leaving power-down. Two identical stages pass the residue back and forth, each with a 1.5-bit sub-converter and a residue amplifier whose second stage is three matched common-source devices held in turn on the sub-phases phiA, phiB and phiC. This iterative gain enhancement follows "Iterative Gain Enhancement in an Algorithmic ADC" (T. A. Monk, P. J. Hurst, S. H. Lewis, IEEE Transactions on Circuits and Systems I, 2016), section II, carried from 0.25 um CMOS to 1.8 V SKY130. Full scale is 1.2 Vpp differential around 0.9 V, with VREFP = 1.2 V and VREFN = 0.6 V.

```
 VINP/N -> inmux -> stage 1 --residue--> stage 2 --+
             ^      (mdac, opamp,        (mdac,     |
             +------  2 comparators)      opamp,    |
                    <----------residue---- 2 comp) -+
 bias (beta multiplier, start-up, PD) -> IBIAS to both op-amps, VCMI
 ladder (VREFP..VREFN taps) -> comparator references
 whiga_ctrl (SystemVerilog): phases of both stages, DAC selects, PD, code[9:0], valid
```

## Results

Every figure below is from transistor-level schematics with junction areas and estimated wire loads, in ngspice at the corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). Nothing is drawn yet, and the real-number model and the controller's flow are not built, so those rows are not measured. The table is spec/table.md of `signoff run signoff/whiga.toml` in the clean-clone CI run of commit a47d33f (2026-12-21), which ended SIGNOFF OPEN with every failing item on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit, typical corner | at most 2 | 0.9342 | LSB | tt | 0.9342 | 0.9342 | met on the schematic |
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.9342 | LSB | tt | 0.4658 | 0.9342 | met on the schematic |
| 16 DC inputs after a two-point endpoint fit, fixed-seed mismatch samples | at most 2 | 0.934 | LSB | tt sample 1 | 0.6629 | 0.934 | met on the schematic |
| effective loop gain of the residue amplifier with two iterations | at least 60 | 108.1 | dB | ss_hot | 108.1 | 120 | met on the schematic |
| effective loop gain with two iterations, fixed-seed mismatch samples | at least 60 | 116.1 | dB | tt sample 4 | 116.1 | 117.4 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 69.978 | deg | ff_cold | 69.978 | 93.684 | met on the schematic |
| phase margin in the phiB feedback configuration | at least 55 | 73.583 | deg | ff_cold | 73.583 | 99.866 | met on the schematic |
| phase margin in the phiC feedback configuration | at least 55 | 76.947 | deg | ff_cold | 76.947 | 104.74 | met on the schematic |
| phase margin of the common-mode feedback loop during phi2 | at least 45 | 56 | deg | ff_cold | 56 | 74.447 | met on the schematic |
| bias reference within 5% of its final current after power-down release | at most 1 | 0.23856 | us | ss_hot | 0.17924 | 0.23856 | met on the schematic |
| code of a conversion started 2 us after power-down release, against the settled code of the same input | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| analog supply current in power-down with the clock stopped | at most 200 | 43.242 | nA | ff_hot | 43.242 | 43.242 | met on the schematic |
| VDDA power at 250 kS/s over the 16 steady conversions | at most 2 | 0.741 | mW | tt | 0.741 | 0.741 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, from the model | at least 57 |  | dB |  |  |  | not measured |
| model against transistors, effective loop gain with two iterations | at most 3 |  | dB |  |  |  | not measured |
| INL from the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 346.06 | uV | ff_hot | 258.68 | 346.06 | missed on the schematic (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| output common-mode error after 8 us of idle frames, from a CMFB node left 0.5 V low | at most 20 | 4.3552 | mV | ff_hot | 4.3552 | 4.3552 | met on the schematic |
| effective loop gain against a run at ten times tighter tolerances | at most 0.5 | 0.004577 | dB | tt | 0.000557 | 0.004577 | met on the schematic |

The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis. The sampled op-amp noise at the next stage's capacitors dominates the stage's own kT/C of 117 uV. The logic rows come from the controller's own self-checking testbench in Icarus, which drives comparator patterns. The testbench around the real-number model comes with the model.

![Codes of the 16 DC inputs and the wake conversion at tt, with the error after the endpoint fit](doc/plots/convert_tt.png)

The plot is generated by `PYTHONPATH=. python3 tools/plot_convert.py RUN_FOLDER doc/plots/convert_tt.png TITLE` from the convert run at tt of the same CI run. In that run one convert simulation took 1039 CPU-seconds at tt (eight ran side by side on eight cores), and power-down current at ff_hot was 43 nA summed over VDDA, VREFP, VREFN, VCM and both inputs. The error has a step of about one LSB at mid-scale and rises across each half; the endpoint fit through the first and last input turns that into 0.93 LSB at tt here and 0.47 LSB in the CI run of 714cf83, where the last input gave code 999 instead of 998.

## Status

signoff/pending lists what is not built yet: the real-number model with its rows (SNDR, model agreement, INL) and its planted fault, the controller's OpenROAD flow and its slack rows, the datasheet, and the crossing runs outside CI.

The op-amp core of a stage (whiga_opamp with its interstage switches, hold, CMFB and Miller capacitors) is drawn by layout/whiga_opamp.py, and `make layout` writes build/gds/whiga_opamp.gds, runs DRC and LVS through signoff and draws doc/plots/whiga_opamp_layout.png. signoff/core.toml judges the core's DRC, LVS and effective loop gain on the extracted netlist, and every bench in signoff/whiga.toml simulates that extracted core with the other blocks as schematics. The benches take signoff's extraction with the parallel fingers of each device merged into one instance (tools/merge_fingers.py), which `make build` and `make extracted` write to build/extracted/whiga_opamp_merged.spice. Design failures met on the way, with their causes and fixes, are in doc/notes/, and the review of the plan is in doc/design_review.rst.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
bash tools/setup.sh && make typ
make test
```

The first installs the Debian and Python packages, builds the controller for co-simulation and runs the whole converter on transistors at the typical corner (`make typ`, about 17 CPU-minutes: 1039 CPU-seconds at tt in the CI run named above). The second runs the pytest cases and `signoff run` on every configuration in signoff/. `make corners` runs every bench at every corner with its mismatch samples, and `make sizing` rebuilds the gm/ID tables and prints the op-amp's device sizes.

## Tools

| tool | use |
|---|---|
| ngspice 45 (with XSPICE d_cosim) | every bench, on the kit's models |
| Icarus Verilog | the controller, inside ngspice and in its own testbench |
| Python 3 with numpy and pytest | sizing, measurement code, tests |
| gdstk | the op-amp core's layout script |
| signoff | the project's sign-off |

`signoff` judges what the project builds against the specification's limits, in signoff/whiga.toml with the locked signoff/whiga.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. SIGNOFF FAIL and SIGNOFF ERROR are failures.

Every package that the specification names was served.

## Repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: whiga_opamp, whiga_mdac, whiga_comparator, whiga_ladder, whiga_bias, whiga_inmux, and the levels above, whiga_stage and whiga_adc |
| rtl/ | whiga_ctrl, the conversion controller |
| bench/ | ngspice testbenches, the co-simulation wrapper of the controller |
| sizing/ | gm/ID tables and op-amp sizing |
| whiga/ | measurement code used by the benches |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
