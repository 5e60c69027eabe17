# Gasket-Steer

Gasket-Steer is an 8-bit, 200 MS/s differential current-steering DAC for the transmit baseband
of a SKY130 radio. It delivers 2.04 mA full scale (8 uA per LSB) into two 50 ohm loads returned
to avdd, from one 1.8 V supply. The decoder is current-mode logic: CML gates with triode PMOS
loads and equal delays drive the steering switches directly with a swing of avdd/4, so there is
no latch or swing-reducing driver at the switches and no rail-to-rail edge reaches the array.
Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8.

```
 d7..d0 (CMOS) --> cml_register --q/qb x8, ck/ckb--> cml_decoder --sel_p/sel_n x12--> unit_array --> outp, outn
 clk (CMOS) ------^     ^                                 ^                          ^   (50 ohm to avdd, 1 pF)
                        +---- vtail, vload --------+------ bias ---- vcs, vcas +
 iref (40 uA) ----------------------------------------------^
```

The word is split into four 2-bit groups. The register's eight CML master latches take the
word while the clock is low. The slave stage decodes: each of the twelve thermometer lines has
its own clocked CML gate (OR, buffer or AND, all the same cell) that is transparent while the
clock is high, so every line is launched by the rising edge from inputs that settled half a
period earlier. Each clocked gate drives a CML buffer whose outputs steer one cascoded segment
of 4^g units. The array holds 255 unit sources of 8 uA. The bias
block turns the reference current into the cell and cascode biases and the CML tail bias, and a
replica loop around a five-transistor OTA sets the gate load bias so that every gate swings
avdd/4.

## Results

The datasheet (doc/datasheet.rst) gives every row with its source and run. The figures below
are the same, from one whole run of `.ci/run` on a clean clone of commit 603ddd9 with an empty
HOME on 2026-12-24, at the three corners tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. "Extracted
layout" is the drawn unit array's Magic extraction with wire capacitance, driven by the
schematic register, decoder and bias. The model rows come from the numpy model, fed by the model
bench's own simulations at each corner and mismatch sample: the decoder, the extracted array and
the bias for the DC states, .ac and .noise, and the whole clocked DAC for the line delays and
step shapes.

| Row | Limit | Result (worst corner) | Range over corners | Source |
|---|---|---|---|---|
| function_typ: code errors, 62 codes at 200 MS/s | 0 at tt | 0 | tt only | extracted layout |
| function: code errors | 0 | 0 | 0 at every corner | extracted layout |
| full_scale | 1.877 to 2.203 mA | 2.041 mA (ff_1v98_85C) | 2.040 to 2.041 mA | extracted layout |
| decoder_swing, 24 sel nets | 0.3 to 0.6 V | 0.487 V (ff_1v98_85C) | 0.423 to 0.487 V | schematic decoder, extracted array |
| power at 200 MS/s | 17 mW at tt | 15.38 mW | tt only | extracted layout |
| settling_midscale | 2.5 ns | 1.12 ns (ss_1v62_m40C) | 1.11 to 1.12 ns | extracted layout |
| settling_full_scale | 2.5 ns | 1.50 ns (ff_1v98_85C) | 1.46 to 1.50 ns | extracted layout |
| settling_400 (stretch, 400 MS/s) | 1.25 ns at tt | 1.44 ns, missed | tt only | extracted layout |
| replica_phase_margin | 45 deg | 84.7 deg (ff_1v98_85C) | 84.7 to 86.4 deg | schematic |
| startup | 5 us | 2.10 us (ss_1v62_m40C) | 0.92 to 2.10 us | extracted layout |
| dnl, 5 samples at each corner | 0.5 LSB | 0.205 LSB (ss_1v62_m40C) | 0.062 to 0.205 LSB | model |
| inl, 5 samples at each corner | 0.75 LSB | 0.151 LSB (ss_1v62_m40C) | 0.083 to 0.151 LSB | model |
| sfdr_19mhz, 18.95 MHz, 5 samples at each corner | 48 dBc | 60.3 dBc (ss_1v62_m40C) | 60.3 to 67.0 dBc | model |
| sfdr_90mhz (stretch), 90.04 MHz, 5 samples at each corner | 42 dBc | 55.8 dBc (tt_1v80_27C) | 55.8 to 63.8 dBc | model |
| agreement, 64-code ramp | 0.3 LSB | 0.0152 LSB (ff_1v98_85C) | 0.0086 to 0.0152 LSB | model against extracted layout |
| full_scale of the array alone (unit_array.toml) | 1.877 to 2.203 mA | 2.039 mA (ss_1v62_m40C) | 2.039 to 2.041 mA | extracted array, schematic bias |
| cascode_headroom (own row) | above 0 V | 0.195 V (ss_1v62_m40C) | 0.195 to 0.478 V | extracted layout |
| startup_final_value (own row) | 0.99 to 1.01 | 1.000 | 1.000 | extracted layout |
| unit_matching (own row), 30 samples | sigma/mean 1.3% at ss | 1.072% | ss only | schematic |
| load_triode_margin (own row) | above 0 V | 0.123 V (ss_1v62_m40C) | 0.123 to 0.191 V | schematic |
| stage_swing (own row), masters, clocked gates and buffers | 0.3 to 0.6 V | 0.395 and 0.518 V (ss_1v62_m40C, ff_1v98_85C) | 0.395 to 0.518 V | schematic stages, extracted array |
| stage_triode_margin (own row), every kind of stage | above 0 V | 0.123 V (ss_1v62_m40C) | 0.123 to 0.191 V | schematic stages, extracted array |
| stage_triode_margin_cold (own row) | above 0 V at ff_1v98_85C run at -40 C | 0.016 V | that crossing only | schematic stages, extracted array |
| kick (own row), output move after the falling clock edge | 1 uA | 0.72 uA (ss_1v62_m40C) | 0.59 to 0.72 uA | extracted layout |
| line_skew (own row), full-scale steps | 40 ps | 15.6 ps (ss_1v62_m40C) | 14.9 to 15.6 ps | extracted layout |
| group_step_skew (own row), every kind of group step | 40 ps | 25.2 ps (ss_1v62_m40C) | 19.6 to 25.2 ps | extracted layout |
| gain_drift (own row) | 0.1 LSB | 0.057 LSB (ss_1v62_m40C) | 0.040 to 0.057 LSB | extracted layout |
| held_line_tt, _ss, _ff (own rows) | 0.307, 0.267, 0.338 V | 0.447, 0.415, 0.478 V | one corner each | extracted layout |
| dnl_systematic (own row), no mismatch | 0.05 LSB at ss | 0.0002 LSB | ss only | model |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis: 17.5 to
20.1 pA/sqrt(Hz) of white output current noise and an SNR of 77.0 to 78.1 dB from DC to fs/2 for
a full-scale sine, over the corners and samples. The drawn array is 114.80 x 133.68 um, 15,346
um2 (the lvs figure unit_array.area_um2). The register, decoder and bias are not drawn.

A tone record outside CI (doc/tone_record.rst, `make tone-record`, written at commit 06f9e6c from
runs on commit 231fd0a with the same cells, benches and model) runs a 256-sample tone near 19 and
90 MHz through the whole DAC on transistors, beside the model at the same corner and sample.

| Tone record | Transistor SFDR | Model SFDR | Transistor minus model |
|---|---|---|---|
| 19.53 MHz at tt_1v80_27C, ss_1v62_m40C, ff_1v98_85C | 61.9 to 62.1 dBc | 61.4 to 61.8 dBc | +0.1 to +0.7 dB |
| 89.84 MHz at the same corners | 59.3 to 59.4 dBc | 59.1 to 59.4 dBc | 0.0 to +0.3 dB |
| 19.53 MHz, two mismatch samples at each of ss_1v62_m40C and ff_1v98_85C | 61.8 to 62.3 dBc | 61.3 to 62.1 dBc | -0.4 to +1.1 dB |

The transistor tones are set by spurs of the 8-bit codes (one sample by H5 at -61.8 dBc), where
the decoder before the slave-stage decoding gave 51.4 to 52.6 dBc, set by the third harmonic.
The model reads the line timing of the whole clocked DAC: the sel crossings of the tone at
tt_1v80_27C lie within 3.9 ps of its delay table. It does not yet carry the transistors' H5 at
19.53 MHz (-63.7 to -64.2 dBc against the model's -67.6 to -70.3) or H3 at 89.84 MHz (-59.9 to
-61.7 against -73.8 to -91.3 dBc), which come from the shape of each line's current step. By
those harmonics the model's SFDR rows read about 2 to 4 dB high without mismatch, an estimate
from the 256-sample records (datasheet, "Spectra").

Both configurations end in SIGNOFF PASS in that run and all five planted faults are caught.
Every row of the 8-bit DAC is met except the 400 MS/s stretch row settling_400, which the
specification does not require: the avdd/4 stages of commit 840d3ba slowed the full-scale step
at 400 MS/s from 1.19 to 1.44 ns (datasheet, "Open items"). `signoff/pending` lists that
stretch row, the 10-bit full-scale settling row, which is missed, and every row and fault of the
10-bit version that is not built yet (its model rows and its drawn array). The whole
of `.ci/run` took 25.5 minutes (1,531 s) on eight cores: pytest 27 s, signoff/unit_array.toml 12 s, and
signoff/gasket_steer.toml 1,480 s, of which the specification rows took 1,189 s and the planted
faults 291 s (the faults run after the rows, and the rows alongside the other checks, as
`make signoff` prints them). A second whole run, on commit 95e38c6, which changes the start-up
bench's reference and documents, gave the same figures, all five faults caught, and took 23.5
minutes (specification rows 1,058 s, planted faults 307 s). A third, on commit 6ac1d50, which adds the
tone record at three corners, the model's tests of a known delay pattern and leaves scipy out of
the requirements, gave the same figures, SIGNOFF PASS for both configurations and all five
faults caught, and took 24.1 minutes (pytest 25 s, specification rows 1,079 s, planted faults
323 s), under the 30 minutes that CI was then held to. A fourth, on commit 56fd2e2, which adds
the 10-bit version's rotator with its configuration signoff/gasket_steer10.toml, ended in
SIGNOFF PASS for all three configurations, with all five faults of the 8-bit DAC and the
rotator's logic fault caught and kick_ua at most 0.72 uA at every corner. It took 48.6 minutes
(2,917 s): pytest 42 s, signoff/unit_array.toml 14 s, signoff/gasket_steer.toml 2,067 s
(specification rows 1,600 s, planted faults 466 s) and signoff/gasket_steer10.toml 700 s, the
rest being the array's GDS and the rotator's flow. The 8-bit checks are the same as in the
third run and took 1.4 times as long, and pytest 1.7 times, so that run's machine was slower;
the 10-bit configuration adds about 12 minutes, most of it the rotator bench at ss_1v62_m40C.
SIGNOFF PASS on signoff/gasket_steer10.toml then covered only what it held, the rotator. A whole run,
on commit d2ddca9, which adds the extracted wire capacitance to the rotator bench and checks the
flow's DRC count against the router's metrics, ended the same way, SIGNOFF PASS for all three
configurations with every fault caught and kick_ua at most 0.72 uA, and took 51.2 minutes
(3,069 s): pytest 36 s, signoff/unit_array.toml 13 s, signoff/gasket_steer.toml 2,149 s
(specification rows 1,693 s, planted faults 455 s) and signoff/gasket_steer10.toml 777 s, on
the same slower machine as the fourth. The last whole run, on commit 0f964e2, which adds the
10-bit DAC on transistors, ended in SIGNOFF PASS for signoff/unit_array.toml and
signoff/gasket_steer.toml, with the five faults of the 8-bit DAC caught, and in SIGNOFF OPEN for
signoff/gasket_steer10.toml, whose only failed item is settling10_full_scale, listed in
`signoff/pending`, with the rotator's logic fault caught. It took 81.1 minutes (4,866 s):
pytest 38 s, signoff/unit_array.toml 9 s, signoff/gasket_steer.toml 2,090 s (specification
rows 1,697 s, planted faults 393 s) and signoff/gasket_steer10.toml 2,659 s (specification rows
2,652 s, planted fault 5 s), the rest being the array's GDS and the rotator's flow. That is
over the 45 minutes that the 10-bit DAC's CI was meant to hold. The 10-bit configuration runs
six benches at a time for memory, and its three dac10 runs take 29 to 33 minutes each. For its
first 50 minutes the run shared the machine with one every-code run and one crossing run,
about two cores.

![Unit array layout](doc/layout.png)

The design has moved from the plan in a few places, each with its reason in
doc/design_notes.rst. The decoding sits in the register's slave stage, so a line's timing no
longer depends on which bits of its group moved: the spread of line delays over every kind of
group step fell from 128 to 140 ps to 19.6 to 25.2 ps. In the specification's terms the register
is cml_register (CMOS input stage, clock drivers and the eight masters) together with the clock
pair and hold half of each clocked gate, and the decoder is the OR stacks of the twelve clocked
gates and the twelve buffers in cml_decoder. The buffers keep the latches' clock-edge
handovers off the sel nets, and their output cascodes keep the inputs' gate-drain capacitance
off them. vcas comes from sixteen parallel stacks so that switching activity does not move it.

## The 10-bit version

gasket_steer10 is the same DAC with two more bits and a randomized switching order for its top
segment. It keeps the output (2.046 mA full scale into the same two 50 ohm loads), the supply,
the rate, the CML cells of the register and decoder and the bias scheme, with a unit of 2 uA.
The word is split into five 2-bit groups of weight 1, 4, 16, 64 and 256 units, 1023 units in
fifteen segments. The top group's value v = 2*d9 + d8 turns on v of the three 256-unit
segments, and which ones is chosen anew every sample by the rotator, a small synthesized block
ahead of the register. Everything is on transistors: the rotator is the stock OpenROAD flow's
routed netlist on the kit's standard-cell SPICE, the rest is hand-written SPICE.

```
 d9 d8 (CMOS) --> msb_rotator --m2 m1 m0--+
 rst_n, rand_en -----^      ^             |
 d7..d0 (CMOS) -------------|-------------+--> cml_register10 --q x11, ck/ckb--> cml_decoder10 --sel x15--> unit_array10 --> outp, outn
 clk (CMOS) ----------------+---------------------^     ^                            ^                          ^
                                                        +---- vtail, vload ----------+------- bias10 ---- vcs, vcas
 iref (40 uA) ----------------------------------------------------------------------------------^
```

cml_register10 holds eleven masters, for d7..d0 and the rotated top lines m2..m0. cml_decoder10
decodes groups 0 to 3 in twelve clocked gates as the 8-bit decoder does, and passes each top
line through one clocked gate wired as a buffer (a = b), so every line has one clocked gate and
one cml_buffer between master and switch. unit_array10 (cells/unit_array10.spice, written by
cells/unit_array10.py) holds 1023 unit_source10 instances of W 2 um, L 14 um with a cascode of
W 1 um, L 0.5 um, fifteen switch pairs of 0.42 to 60 um and dummies that pad every sel net to
the 60 um load, with estimated wire capacitance for a 32 x 32 array, since the array is not
drawn yet. bias10 takes its reference from twenty units, and a start-up path that watches the
PMOS mirror charges vcs and vcas and is off in operation. cml_latch, cml_gate, cml_buffer and
ota5 are the 8-bit DAC's cells.

Every figure below is from `signoff run signoff/gasket_steer10.toml -j 4` on commit
8b7c16a, at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C, on the schematic with the array's
estimated wire loads. The whole CI run on commit 0f964e2 gave every item of that
configuration with the same text. The rows are the project's own, set from the architecture's
10-bit budget.

| Row | Limit | Result (worst corner) | Range over corners |
|---|---|---|---|
| function10: code errors of the covering sequence, both rand_en states | 0 | 0 | 0 at every corner |
| rotation10: cycles whose top sel lines differ from the rotation model | 0 | 0 | 0 at every corner |
| full_scale10 | 1.882 to 2.210 mA | 2.0459 mA (ss_1v62_m40C) | 2.0459 to 2.0468 mA |
| decoder_swing10, 30 sel nets | 0.3 to 0.6 V | 0.423 V (ss_1v62_m40C) | 0.423 to 0.487 V |
| power10 at 200 MS/s | 20 mW at tt | 18.55 mW | tt only (16.36 mW at ss, 20.87 mW at ff) |
| settling10_midscale, 511 to 512 and back | 2.5 ns | 2.493 ns (ff_1v98_85C) | 2.299 to 2.493 ns |
| settling10_full_scale, 0 to 1023 and back | 2.5 ns | 3.098 ns (ss_1v62_m40C), missed | 2.998 to 3.098 ns |
| kick10, held codes 0, 512 and 1023 | 1 uA | 0.804 uA (ss_1v62_m40C) | 0.630 to 0.804 uA |
| line_skew10, full-scale steps | 40 ps | 17.4 ps (ff_1v98_85C) | 14.4 to 17.4 ps |
| cascode_margin10 | above 0 V | 0.217 V (ss_1v62_m40C) | 0.217 to 0.512 V |
| stage_swing10, masters, clocked gates and buffers | 0.3 to 0.6 V | 0.379 and 0.518 V (ss_1v62_m40C, ff_1v98_85C) | 0.379 to 0.518 V |
| stage_triode_margin10, every kind of stage | above 0 V | 0.124 V (ss_1v62_m40C) | 0.124 to 0.191 V |
| replica_phase_margin10 | 45 deg | 85.1 deg (ff_1v98_85C) | 85.1 to 86.6 deg |
| load_triode_margin10 | above 0 V | 0.124 V (ss_1v62_m40C) | 0.124 to 0.191 V |
| startup10, about 160 pF on vcs | 10 us | 5.27 us (ff_1v98_85C) | 4.98 to 5.27 us |
| startup_final_value10 | 0.99 to 1.01 | 1.000 | 0.99996 to 0.99999 |
| unit_matching10, 200 samples | sigma/mean 0.7% at ss | 0.454% | ss only |
| vcs_charger_off10, the charger's \|Vth\| - \|Vgs\| | at least 0.1 V | 0.840 V (ff_1v98_85C) | 0.840 to 1.078 V |
| rotator_logic, rotator_reset, lfsr_period, the flow and rotator rows | as in "The rotator" below | met | every corner |

The full-scale settling row is missed and stands in `signoff/pending` after three recorded
attempts (doc/attempts/settling10_full_scale-1.md to -3.md). The error of the 0-to-1023 step
still decays with a time constant near 0.6 ns after 2.5 ns, where it is 4 uA at tt_1v80_27C: each
256-unit xk dips by about 70 mV while its sel pair crosses and carries about 1.1 pF, 700 fF of
it the estimated track (design notes, "Full-scale settling of 3.1 ns against 2.5 ns"). The
midscale step, which moves the most lines in both directions, settles in time at every corner.
The model rows (dnl10, inl10, sfdr10_19mhz, agreement10) and the drawn array are not built yet
and stand in `signoff/pending`, so the 10-bit configuration ends in SIGNOFF OPEN.

The dac10 bench runs a covering sequence of 75 cycles: five full-scale toggles, every change of
the top group with the lower groups walking every kind of group step, the midscale carry, then
43 cycles with rand_en high chosen so that every change of the top group meets each of the three
pointer values, and a return to the fixed order before the endpoints. It compares every settled
code with its ideal and every cycle's sel_p12..sel_p14 with the rotation of model/rotator.py.
`make every-code10` runs all 1024 codes in eight runs of consecutive codes, outside CI, and
writes its record to doc/every_code10.rst. Its one run at tt_1v80_27C with rand_en low gives
0 code errors and 0 rotation errors over all 1024 codes, a largest DNL of 0.103 LSB (codes 127
to 128) and a largest INL of 0.120 LSB on the schematic without mismatch. The eight runs were
made on the cells and benches of commit 8b7c16a, unchanged through f6e00af, where the record was
written. Of the first eight side by side, three were killed for lack of memory (design notes,
"Eight whole 10-bit runs do not fit in memory") and two were stopped to free it. All five were
rerun, the last of them by its own `signoff sim` command, the same one that the target gives,
after the target's run had been stopped.

### The rotator

The 10-bit version switches its top segment, three lines of 256 units, in a randomized order
set by the rotator, rtl/msb_rotator.sv, a small synthesized block ahead of the input register.
A 15-bit LFSR (x^15 + x^14 + 1) steps a pointer p through 0, 1 and 2, and m2..m0 turn on
v = 2*d9 + d8 of the three lines starting at line p, so each line carries the top segment's
current a third of the time. rand_en low holds p at 0. rst_n loads a fixed non-zero LFSR state
and p = 0. The pointer moves on the rising edge of clk, while the register's masters hold,
not on the falling edge that the architecture gives: the stock flow could not close the half
period at the slow corner (doc/design_notes.rst, "Pointer on the falling edge").

The logic and flow benches are command benches with no corners, the rotator bench runs at
every corner.

| Row | Limit | Figure | Run |
| --- | --- | --- | --- |
| rotator_logic | 0 failed checks | 0 over 65,600 cycles in each rand_en state | logic_bench |
| rotator_reset | 0 samples | 0 samples X or Z | logic_bench |
| lfsr_period | 32,767 cycles | 32,767 | logic_bench |
| pointer fraction (printed) | 1/3 within 5 sigma, 0.3241 to 0.3425 | 0.3315 to 0.3346 | logic_bench |
| rotator_short_lfsr (fault) | caught by rotator_logic | caught, 196,409 failed checks | `signoff run signoff/gasket_steer10.toml --only faults` on d19879c, and the whole CI run on 56fd2e2 |
| flow_drc | 0 violations | 0, 154 cells routed | logic_flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns at ss_n40C_1v60, 5% derate | 0.5882, 0.6179 ns | logic_flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns at ff_n40C_1v95, 5% derate | 1.3543, 0.1459 ns | logic_flow |
| rotator_function | 0 cycles | 0 at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C | rotator |
| rotator_setup | at least 0.1 ns | 1.696 to 2.141 ns over the three corners | rotator |
| rotator_hold | at least 0 ns | 0.525 to 1.123 ns over the three corners | rotator |

The logic bench (benches/logic_bench.py) runs the self-checking Icarus bench
rtl/tb_msb_rotator.sv for 65,600 cycles in each rand_en state against model/rotator.py, which
the 10-bit model will use, and the reset bench rtl/tb_msb_rotator_reset.sv, whose flip-flops start
unknown and which counts every sample of m2..m0, the LFSR or the pointer that is X or Z while
rst_n is held and for 200 cycles after it, both rand_en states, with clk, d9 and d8 driven
throughout. tests/test_rotator.py checks the numpy LFSR and pointer sequence against
the one Icarus prints from the RTL. The logic figures come from
`signoff sim signoff/gasket_steer10.toml logic_bench --corner tt_1v80_27C` and the flow figures
from `signoff sim signoff/gasket_steer10.toml logic_flow --corner tt_1v80_27C`, both on the
sources of commit d19879c.

The flow bench runs flow/run.sh, the kit's stock OpenROAD flow on sky130_fd_sc_hd with
CORNERS = slow fast and a 5% derate, and reads the routed design's reports. flow/spice_netlist.py
writes its routed netlist with supply pins as SPICE of the kit's standard cells, matching each
pin by name, with VPWR and VPB on avdd and VGND and VNB on avss; tests/test_spice_netlist.py
checks that every instance gets its subcircuit's node count, a flip-flop's Q lands on its Q
port and an unknown cell fails. The rotator bench (benches/rotator.sp) runs that netlist for 40
cycles from reset at 200 MS/s, in both rand_en states, each loading m2..m0 with the top three masters of an
8-bit cml_register, with its CMOS inputs through 100 ohm and 100 ps edges. Each cycle's m2..m0 are
compared 0.1 ns before the rising edge with the numpy sequence. The netlist carries the wire
capacitance of the flow's extraction (msb_rotator.spef), each net's total as one capacitor to
avss, 104.4 fF on 53 nets, with coupling counted to ground and wire resistance left out; 20 fF
on each m line stands for the wire to the register. The bench fails on a netlist without those
capacitors.

| Rotator bench | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
| --- | --- | --- | --- |
| rotator_errors (cycles, low + high) | 0 | 0 | 0 |
| latest m2..m0 crossing after the falling edge (ns, half period 2.5) | 0.466 | 0.804 | 0.360 |
| setup to the rising edge (ns) | 2.034 | 1.696 | 2.141 |
| hold after the rising edge (ns) | 0.702 | 1.123 | 0.525 |
| supply current of the rand_en-high rotator over the compared cycles (uA) | 123.0 | 104.8 | 146.1 |
| its current over the last 5 ns, 10 ns after the last clock edge (uA) | -0.013 | 0.041 | 0.015 |

Each column is `signoff sim signoff/gasket_steer10.toml rotator --corner CORNER -j 1` on
commit 4d51818. The wire capacitance raised the supply current by 9 to 12% and moved the
latest crossing by 0.04 to 0.10 ns against the same runs without it on d19879c (tt 110.9 uA and
0.415 ns, ss 94.0 uA and 0.709 ns, ff 133.1 uA and 0.323 ns). The last row is not the cells'
leakage: 10 ns after the edge their internal nodes still settle, and the current of -0.013 uA
at tt_1v80_27C flows back into the supply. It bounds the idle current at a few tens of nA and
does not resolve it.

## Sign-off and tests

Two commands cover everyday use:

```
make typical
make test
```

`make typical` runs the whole DAC at tt_1v80_27C and prints its main figures in a few minutes
(one run of `make typical` took 4.6 minutes of wall time on eight shared cores). It runs the dac
bench and the settling bench side by side with `signoff sim` into build/typical, the settling
bench once more at 400 MS/s for the settling_400 row, and then prints the code errors, the full
scale, the least and largest sel swing, the power and the midscale and full-scale settling
times, all read from build/typical/spec/values.csv. The target fails if any of these figures is
missing or if a row missed its limit. It is a quick look and not a sign-off, since it covers one
corner and none of the model rows.

`make test` runs pytest and then the whole sign-off, every bench at every corner with the
planted faults, which took 81.1 minutes on eight cores in the whole CI run on commit 0f964e2
(Results). The table gives the wall time of each bench's runs in that run, summed over its
corners and samples; each run is one ngspice thread, so the sums stand for its CPU time.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| gasket_steer | model | 3 corners, 5 samples each and nominal | 109.2 |
| gasket_steer | dac | 3 corners and ff_1v98_85C at -40 C | 27.4 |
| gasket_steer | agreement | 3 corners | 24.8 |
| gasket_steer | settling | 3 corners and 400 MS/s at tt | 14.2 |
| gasket_steer | steps | 3 corners | 13.0 |
| gasket_steer | startup | 3 corners | 8.0 |
| gasket_steer | model_static, replica_loop, unit_match | 3 corners, 30 samples at ss | 1.6 |
| gasket_steer | planted faults (dac twice, startup, model_static) | tt | 18.3 |
| gasket_steer10 | dac10 | 3 corners | 93.9 |
| gasket_steer10 | startup10 | 3 corners (26.5 at ff_1v98_85C) | 47.0 |
| gasket_steer10 | settling10 | 3 corners | 36.0 |
| gasket_steer10 | rotator | 3 corners | 32.3 |
| gasket_steer10 | logic_flow | the flow, run once for each corner | 3.4 |
| gasket_steer10 | unit_match10, replica_loop10, logic_bench | 3 corners, 200 samples at ss | 3.2 |
| gasket_steer10 | planted fault (logic_bench) | one | 0.2 |

Both need the `signoff` command,
the sign-off tool installed on the design machines (`signoff help` describes it). The last line
of a sign-off run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make typical` | builds the array's GDS, then runs the dac and settling benches at tt_1v80_27C, two at a time, into build/typical and prints their main figures |
| `make signoff` | builds the array's GDS and the routed rotator, then `signoff run` on signoff/unit_array.toml, signoff/gasket_steer.toml and signoff/gasket_steer10.toml, every bench at every corner and the planted faults; the 10-bit configuration runs six benches at a time (JOBS10), since a whole 10-bit DAC run takes about 2.7 GB |
| `make every-code10` | every code of the 10-bit DAC at tt_1v80_27C in eight runs, six at a time, outside CI, and its record doc/every_code10.rst (EVERY_CODE10_RAND_EN=1 for the rotation on) |
| `make test` | `make requirements`, then `make pytest`, then `make signoff` |
| `make requirements` | creates the virtual environment build/venv with `python3 -m venv` and installs requirements.txt (numpy, pytest) into it, again only when requirements.txt has changed |
| `make pytest` | pytest on the project's own Python, from build/venv |
| `make gds` | build/gds/unit_array.gds from layout/unit_array.py, then layout/implant_enclosure.py on it, which fails on any tap or diffusion that psdm or nsdm encloses by less than 0.125 um (the kit's rules psd.5a and nsd.5a, which the kit's KLayout deck that signoff runs does not hold) |
| `make flow` | the 10-bit version's rotator through the kit's stock OpenROAD flow into build/flow (flow/run.sh), then its routed netlist as SPICE of the kit's standard cells, build/flow/msb_rotator.spice (flow/spice_netlist.py) |
| `make tone-record` | the transistor tone record outside CI, written to doc/tone_record.rst |
| `make plots` | the datasheet's plots in doc/, from model, settling and tone runs (adds requirements-plots.txt, matplotlib, to build/venv) |

The specification writes the model in numpy and scipy. The model calls no scipy routine: its
spectra are numpy FFTs of coherent records, its crossing times and step shapes are linear
interpolation, and it fits nothing. So requirements.txt does not install scipy, which no file
would import.

Any python3 will do, including a system interpreter that is marked externally managed, since
nothing is installed into it. Every Python bench and post script is written as `python3` in
signoff/*.toml, and the make targets put build/venv/bin first on PATH for `signoff run` and
`signoff sim`, so the benches run from the environment. A bench run by hand needs the same
(`. build/venv/bin/activate` first), or it gets whatever python3 is on PATH. The signoff command
starts an interpreter of its own, which the environment does not reach. The layout script needs klayout.db and
runs with $PYTHON_EXE instead, which has it on the design machines.

`make pytest` and `make signoff` print the wall time of each phase on lines that begin with
"time": pytest, and for each configuration its spec check (the specification rows), its faults
check (the planted faults) and the whole run. The checks' times are read from
build/signoff/NAME/report.json, where signoff records the wall time of every check. The spec
check runs alongside DRC, LVS and extraction, and the faults check after them, so the two times
do not add up to the whole run.

CI runs `.ci/run`, which installs make and Icarus Verilog where they are missing, and
python3-venv where python3 has no ensurepip (Debian's). It stops if signoff, ngspice, iverilog,
vvp, yosys or openroad is not on PATH, or if PDK_ROOT or FLOW_HOME is not set, since the kit's
stock OpenROAD flow cannot be installed from a package. It then prints `signoff/pending`,
calls `make test` and ends with the phase times again.

## Contents

| Path | Holds |
|---|---|
| cells/ | one SPICE subcircuit a file: cml_latch, cml_register, cml_gate, cml_buffer, cml_decoder, unit_source, unit_array, ota5, bias and the top gasket_steer; for the 10-bit version unit_source10, unit_array10 (written by unit_array10.py), cml_register10, cml_decoder10, bias10 and the top gasket_steer10 |
| benches/ | ngspice testbenches (dac, settling, steps, replica_loop, startup, unit_match, array_full_scale, rotator, and for the 10-bit version settling10, replica_loop10, startup10 and unit_match10, with the fixture dac10_fixture.spice) and the scripts of the command benches (dac, which also runs dac10 and dac10_codes with --bits 10, model, model_static, agreement, tone, full_scale, and for the 10-bit version logic, flow and rotator) |
| model/ | the static DAC model (segment currents, transfer curve), its dynamic part (output admittance, line delays, step shapes, noise), the DNL and INL, settling and SFDR extractors, and the 10-bit version's LFSR and rotation (rotator.py) |
| layout/ | unit_array.py, the klayout.db script that draws the array, and implant_enclosure.py, the check of psdm and nsdm around every tap and diffusion |
| rtl/ | msb_rotator.sv, the 10-bit version's rotator in SystemVerilog, with its self-checking Icarus bench and its reset bench |
| flow/ | run.sh, the design configuration and timing constraints for the kit's stock OpenROAD flow, the report script, and spice_netlist.py, which writes the routed netlist as SPICE of the kit's cells |
| signoff/ | the locked limits, the configurations of the whole DAC, of the drawn array and of the 10-bit version built so far, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet, the design review table, the design notes, the corner crossings, the tone record, the attempt records, the plots and their scripts |
