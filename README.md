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

All figures below come from one whole run of `signoff run signoff/gasket_steer.toml` on
2026-12-23 (its build/signoff/gasket_steer/spec/table.md), on schematic transistors with junction areas and
estimated wire loads at the three corners tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. No layout
is drawn yet, so no figure comes from an extracted netlist, and the model rows are not built.

| Row | Limit | Result (worst corner) | Range over corners | Source |
|---|---|---|---|---|
| function_typ: code errors, 40 codes at 200 MS/s | 0 at tt | 0 | 0 | schematic |
| function: code errors | 0 | 0 | 0 at every corner | schematic |
| full_scale | 1.877 to 2.203 mA | 2.045 mA (ss_1v62_m40C) | 2.040 to 2.045 mA | schematic |
| decoder_swing, 24 sel nets | 0.3 to 0.6 V | 0.494 V (ff_1v98_85C) | 0.425 to 0.494 V | schematic |
| power at 200 MS/s | 17 mW at tt | 13.03 mW | tt only | schematic |
| settling_midscale | 2.5 ns | 1.57 ns (ff_1v98_85C) | 1.46 to 1.57 ns | schematic |
| settling_full_scale | 2.5 ns | 1.76 ns (ff_1v98_85C) | 1.61 to 1.76 ns | schematic |
| settling_400 (stretch, 400 MS/s) | 1.25 ns at tt | 1.56 ns, missed | tt only | schematic |
| replica_phase_margin | 45 deg | 84.5 deg (ff_1v98_85C) | 84.5 to 86.1 deg | schematic |
| startup | 5 us | 0.52 us (ss_1v62_m40C) | 0.35 to 0.52 us | schematic |
| startup_final_value (own row) | 0.99 to 1.01 | 1.000 | 1.000 | schematic |
| cascode_headroom (own row) | above 0 V | 0.178 V (ss_1v62_m40C) | 0.178 to 0.456 V | schematic |
| load_triode_margin (own row) | above 0 V | 0.121 V (ss_1v62_m40C) | 0.121 to 0.190 V | schematic |
| unit_matching (own row), 30 samples | sigma/mean 1.3% at ss | 1.07% | ss only | schematic |
| dnl, inl, sfdr_19mhz, agreement | | not built | | model, pending |
| sfdr_90mhz (stretch) | | not built | | model |

The verdict of that run is SIGNOFF OPEN. Every binding row measured on transistors is met,
the 400 MS/s stretch row is missed, and the open items are the rows and parts listed in
`signoff/pending` (the numpy model, the drawn array, two of the planted faults and the
datasheet).

## Sign-off and tests

The project needs the `signoff` command, the sign-off tool installed on the design machines
(`signoff help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make signoff` | `signoff run signoff/gasket_steer.toml`, every bench at every corner and the planted faults |
| `make test` | pytest on the project's own Python, then `make signoff` |

CI runs `.ci/run`, which installs what the tests use, prints `signoff/pending` and calls
`make test`. A whole run took about four minutes on eight cores.

## Contents

| Path | Holds |
|---|---|
| cells/ | one SPICE subcircuit a file: cml_latch, cml_register, cml_gate, cml_decoder, unit_source, unit_array, ota5, bias and the top gasket_steer |
| benches/ | ngspice testbenches: dac, settling, replica_loop, startup, unit_match |
| model/ | the settling extractor used by the settling bench (the numpy DAC model will join it) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests, and the planted faults in tests/faults |
| doc/ | the design review table, the design notes and the corner crossings |
