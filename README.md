# Gasket-Steer

Gasket-Steer is an 8-bit, 200 MS/s differential current-steering DAC for the transmit baseband
of a SKY130 radio. It delivers 2.04 mA full scale (8 uA per LSB) into two 50 ohm loads returned
to avdd, from one 1.8 V supply. The decoder is current-mode logic: CML gates with triode PMOS
loads and equal delays drive the steering switches directly with a swing of avdd/4, so there is
no latch or swing-reducing driver at the switches and no rail-to-rail edge reaches the array.
Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8.

```
 d7..d0 (CMOS) --> cml_register --q/qb x8--> cml_decoder --sel_p/sel_n x12--> unit_array --> outp, outn
 clk (CMOS) ------^     ^                          ^                          ^   (50 ohm to avdd, 1 pF)
                        +---- vtail, vload --------+------ bias ---- vcs, vcas +
 iref (40 uA) ----------------------------------------------^
```

The word is split into four 2-bit groups. A master-slave CML register retimes it on the rising
clock edge, and each group drives three identical CML gates (OR, buffer and AND) whose outputs
steer three cascoded segments of 4^g units. The array holds 255 unit sources of 8 uA. The bias
block turns the reference current into the cell and cascode biases and the CML tail bias, and a
replica loop around a five-transistor OTA sets the gate load bias so that every gate swings
avdd/4.

## Results

All figures below come from one whole run of `.ci/run` on a clean clone with an empty HOME on
2026-12-23 (its build/signoff/gasket_steer/spec/table.md and values.csv, and
build/signoff/unit_array for the array), at the three corners tt_1v80_27C, ss_1v62_m40C and
ff_1v98_85C. The unit array is drawn (layout/unit_array.py) and every bench that holds it
simulates its Magic extraction with wire capacitance. The register, decoder and bias are
schematic transistors with junction areas and estimated wire loads. The DNL and INL come from
the model's static part, fed by DC solutions of the decoder, the extracted array and the bias
at each corner and mismatch sample.

| Row | Limit | Result (worst corner) | Range over corners | Source |
|---|---|---|---|---|
| function_typ: code errors, 62 codes at 200 MS/s | 0 at tt | 0 | 0 | extracted array, schematic decoder |
| function: code errors | 0 | 0 | 0 at every corner | extracted array, schematic decoder |
| full_scale | 1.877 to 2.203 mA | 2.042 mA (ff_1v98_85C) | 2.040 to 2.042 mA | extracted array, schematic decoder |
| decoder_swing, 24 sel nets | 0.3 to 0.6 V | 0.489 V (ff_1v98_85C) | 0.425 to 0.489 V | schematic decoder |
| power at 200 MS/s | 17 mW at tt | 15.39 mW | tt only | schematic, extracted array |
| settling_midscale | 2.5 ns | 1.57 ns (ff_1v98_85C) | 1.47 to 1.57 ns | extracted array, schematic decoder |
| settling_full_scale | 2.5 ns | 1.81 ns (ff_1v98_85C) | 1.71 to 1.81 ns | extracted array, schematic decoder |
| settling_400 (stretch, 400 MS/s) | 1.25 ns at tt | 1.68 ns, missed | tt only | extracted array, schematic decoder |
| replica_phase_margin | 45 deg | 84.2 deg (ff_1v98_85C) | 84.2 to 85.2 deg | schematic |
| startup | 5 us | 0.56 us (ss_1v62_m40C) | 0.38 to 0.56 us | extracted array, schematic |
| dnl, 5 samples at each corner | 0.5 LSB | 0.169 LSB (ss_1v62_m40C) | 0.049 to 0.169 LSB | model on the extracted array |
| inl, 5 samples at each corner | 0.75 LSB | 0.153 LSB (ss_1v62_m40C) | 0.073 to 0.153 LSB | model on the extracted array |
| sfdr_19mhz, 5 samples at each corner (see below) | 48 dBc | 56.78 dBc (ss_1v62_m40C) | 56.78 to 63.97 dBc | model on the extracted array |
| agreement, 64-code ramp (see below) | 0.3 LSB | 0.0131 LSB (ff_1v98_85C) | 0.0107 to 0.0131 LSB | model against extracted array, schematic decoder |
| sfdr_90mhz (stretch), 5 samples at each corner | 42 dBc | 53.00 dBc (ss_1v62_m40C) | 53.00 to 63.68 dBc | model on the extracted array |
| full_scale of the array alone (unit_array.toml) | 1.877 to 2.203 mA | 2.039 mA (ss_1v62_m40C) | 2.039 to 2.041 mA | extracted array, schematic bias |
| line_skew (own row) | 40 ps | 21.9 ps (ff_1v98_85C) | 14.8 to 21.9 ps | extracted array, schematic decoder |
| gain_drift (own row) | 0.1 LSB | 0.084 LSB (ss_1v62_m40C) | 0.062 to 0.084 LSB | extracted array, schematic decoder |
| held_line_tt, _ss, _ff (own rows) | 0.307, 0.267, 0.338 V | 0.3195, 0.2983, 0.3410 V | one corner each | extracted array, schematic decoder |
| cascode_headroom (own row) | above 0 V | 0.184 V (ss_1v62_m40C) | 0.184 to 0.464 V | extracted array |
| startup_final_value (own row) | 0.99 to 1.01 | 1.000 | 1.000 | extracted array, schematic |
| load_triode_margin (own row) | above 0 V | 0.114 V (ss_1v62_m40C) | 0.114 to 0.187 V | schematic |
| unit_matching (own row), 30 samples | sigma/mean 1.3% at ss | 1.07% | ss only | schematic |

The agreement row is newer than that run. Its figures come from `signoff sim
signoff/gasket_steer.toml agreement --corner CORNER` at each of the three corners, where the
bench's own DC states of decoder, array and bias give the model's settled output and the
whole DAC runs the ramp 0, 4, 8, ... 255 at 200 MS/s. The errors are absolute currents in the
model's LSB, with no gain correction.

| Corner | max error (LSB) | mean (LSB) | code 0 (LSB) | code 255 (LSB) | worst code | run time |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 0.0107 | -0.0025 | 0.0002 | -0.0085 | 32 | 3.1 min |
| ss_1v62_m40C | 0.0108 | -0.0019 | 0.0001 | -0.0056 | 65 | 3.4 min |
| ff_1v98_85C | 0.0131 | -0.0035 | 0.0003 | -0.0129 | 32 | 3.2 min |

The SFDR rows are newer still. They come from `signoff sim signoff/gasket_steer.toml model
--corner CORNER --samples 5` at each corner. For every mismatch sample the model bench solves
the 13 DC states with an .ac after each, a .noise and a 21 ns step from code 0 to 255 and back,
all in one deck of the decoder, the extracted array and the bias, and writes the model's
parameters to model_parameters.json in its run folder. The tones are 97 and 461 cycles in
1024 samples (18.95 and 90.04 MHz at 200 MS/s) on a waveform of 32 points a period. The noise
figures are estimates from .noise, because ngspice has no periodic noise analysis.

| Corner | sfdr_19mhz (dBc) | sfdr_90mhz (dBc) | line delays (ns) | SNR to fs/2, estimate (dB) | noise (pA/rtHz), estimate | run time |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 57.94 to 62.47 | 54.48 to 63.59 | 0.350 to 0.470 | 77.5 | 18.7 to 18.9 | 3.6 min |
| ss_1v62_m40C | 56.78 to 61.69 | 53.00 to 62.48 | 0.327 to 0.469 | 78.0 to 78.2 | 17.4 to 17.7 | 3.6 min |
| ff_1v98_85C | 58.99 to 63.97 | 56.25 to 63.68 | 0.377 to 0.476 | 77.0 to 77.1 | 19.9 to 20.1 | 3.4 min |

The run times are for five samples on three workers, about 1.8 CPU minutes a sample. An
ideal model gives 66.85 and 63.65 dBc from the 8-bit codes alone. The spur at 19 MHz is the
third harmonic in every sample, and it comes from the spread of the 24 line delays under
mismatch (30 to 90 ps across a sample). With the delays of the worst sample made equal, its
SFDR returns to 66.8 dBc, while exact binary currents alone change it by 0.2 dB.

The drawn array is 114.80 x 133.68 um, 15,346 um2 (the lvs figure unit_array.area_um2), with
2,139 fF of extracted wiring. It passes the kit's KLayout DRC deck, Magic's full rules and LVS
(signoff/unit_array.toml ends in SIGNOFF PASS), and the layout script prints a worst avss drop
between unit sources of 65.2 uV at full scale. The sign-off report prints a row as "met on the
schematic" whenever any block of its bench is a schematic, so its rows that hold the array
carry that label too. The report's own notes list the blocks simulated from SPICE netlists
(cml_gate, cml_latch, unit_source and ota5), and unit_array is not among them.

The verdicts of that run are SIGNOFF PASS for unit_array and SIGNOFF OPEN for gasket_steer.
Every binding row that is built is met, the 400 MS/s stretch row is missed, and the open
items were the SFDR and agreement rows and the datasheet, and the held-line margin at two supply and temperature
crossings outside the sign-off corners (doc/corner_crossings.rst). All five planted faults
are caught. The whole of `.ci/run` took about 8 minutes on eight cores (7.9 minutes in the last run).

![Unit array layout](doc/layout.png)

The design has moved from the plan in a few places, each with its reason in
doc/design_notes.rst. Every decoder gate has a cross-coupled pair that holds a line through a
group code 1 to 2 step, and an output cascode on each side that keeps the register's
falling-edge kick off the sel nets. Both sides of a gate are two-high stacks, so its rising and
falling delays match. The slave latches run at 250 uA with a hold keep-alive, and vcas comes
from sixteen parallel stacks so that switching activity does not move it.

## Sign-off and tests

The project needs the `signoff` command, the sign-off tool installed on the design machines
(`signoff help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make signoff` | builds the array's GDS, then `signoff run` on signoff/unit_array.toml and signoff/gasket_steer.toml, every bench at every corner and the planted faults |
| `make test` | installs requirements.txt (numpy, scipy, pytest), runs pytest on the project's own Python, then `make signoff` |
| `make gds` | build/gds/unit_array.gds from layout/unit_array.py |

CI runs `.ci/run`, which installs make where it is missing, prints `signoff/pending` and calls
`make test`.

## Contents

| Path | Holds |
|---|---|
| cells/ | one SPICE subcircuit a file: cml_latch, cml_register, cml_gate, cml_decoder, unit_source, unit_array, ota5, bias and the top gasket_steer |
| benches/ | ngspice testbenches (dac, settling, replica_loop, startup, unit_match, array_full_scale) and the scripts of the command benches (dac, model, agreement, full_scale) |
| model/ | the static DAC model (segment currents, transfer curve), its dynamic part (output admittance, line delays, step shapes, noise), and the DNL and INL, settling and SFDR extractors |
| layout/ | unit_array.py, the klayout.db script that draws the array |
| signoff/ | the locked limits, the configurations of the whole DAC and of the drawn array, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the design review table, the design notes, the corner crossings, the attempt records and the layout picture |
