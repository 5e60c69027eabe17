Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the plan and the PDK. They worked concrete cases by hand and reported only
faults that they could show. A second reading of the plan added the start-up case S1, and a
review of the first whole circuit, made by reading its netlists and waveforms and by runs of
its benches, added the cases C1 to C7. A review of the signed-off circuit, made by reading its
cells, benches, model and records and by runs of its benches and of stimuli outside the
project, added E1 to E5, a review of the clocked decoder added F1, and a review of the 10-bit
plan added D1 to D5. The table keeps each fault, how serious it was, what
the design does about it and which run shows that the fix holds. Where the covering part is
not built yet, the last column names it and the item stands in ``signoff/pending``. Figures
in the Fix column come from the stand-alone runs kept in the design notes, and those in the
last column from the runs that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_1v62_m40C the pfet_01v8 threshold is near 1.0 V at L 0.15 um and higher when
       long. Loads sized for a 0.67 V threshold saturate at the low level, and the ota5 PMOS
       pair runs out of input common-mode range, so the swing and the loop gain collapse.
     - breaks decoder_swing and replica_phase_margin at ss
     - Loads at L 0.15 um sized at ss_1v62_m40C, NMOS followers with a large Vgs in front of
       the OTA, the OTA pair's n-well tied to its source. The OTA pair is at L 0.3 um, not
       0.15 um, because at 0.15 um its gain of 7.5 left the swing 21% high at ss_1v62_m40C. At
       0.3 um its input common mode (0.24 V there) still leaves its tail 0.18 V above Vdsat.
     - replica_loop bench (vload, triode_margin_v, ota_cm_v) and the decoder_swing row, at
       every corner
   * - R2
     - A 64-unit switch needs a Vgs near 1.0 V cold and slow, so xk falls to about 0.45 V at
       the gate crossing, below what a conventionally biased cascode needs.
     - cascode leaves saturation at every crossing
     - vcas makes Vds of Mcs track its Vdsat plus 0.05 V, with a short cascode.
     - cascode_margin_v of the dac bench, held above zero by the cascode_headroom row at
       every corner
   * - R3
     - A 10 us ramp with a running 200 MHz clock takes hours a corner, and with the clock
       stopped a symmetric latch can rest balanced and load no code.
     - the startup row cannot run
     - 1 us ramp, code 255 held, a clock pulse every 100 ns from 1 us to 4 us, then none.
     - startup bench at every corner (see also S1)
   * - R4
     - Cold mobility lowers the overdrive of a unit at fixed current, so a unit sized for
       1.3% at tt is 1.66% at ss_1v62_m40C and the five-sample DNL run fails about one time
       in nine.
     - erodes the dnl row
     - Units sized for 1.3% at ss_1v62_m40C (W 1.8 um, L 3.3 um, 5.9 um2).
     - the unit_matching row (30 mismatch samples of one unit with the real bias at
       ss_1v62_m40C); the dnl row, from the model on the extracted array, five samples at
       every corner
   * - R5
     - ck and ckb crossing at avdd/2 sit near the clock devices' threshold at ss_1v62_m40C,
       so every latch tail starves through the edge and the falling edge kicks the held
       outputs at the settling instant.
     - may break both settling rows
     - The final clock inverters are skewed so that ck and ckb cross at 70% of avdd or more,
       and the settling band is checked to the end of the period. That check found a kick of
       0.5 LSB from the slave's hold handover, now cut to about 0.36 LSB by a filter
       capacitance on every register output and a narrower clock pair.
     - settling_midscale and settling_full_scale at every corner
   * - R6
     - With equal input devices the OR cell trips about 0.1 V off centre, so t1 and t2 rise
       early and fall late and t3 the reverse, which adds a code-dependent glitch and HD2.
     - erodes SFDR margin, model optimistic
     - Series devices twice as wide as the parallel ones, dummy gate area that evens the
       true and complement loads, and a rise and a fall delay per line type.
     - the settling bench prints the six line delays, and the model bench measures each
       line's own rise and fall delay for the sfdr rows (agreement compares settled samples
       only, so it cannot see them)
   * - R7
     - A padded sel net carries about 100 fF and an xk track laid over every row about
       150 fF, so edges take about 0.5 ns and a 1-unit xk recovers slowly.
     - erodes settling margin
     - Each xk runs only over its own rows, and the timing budget carries the sel
       time constant and C_x / gm.
     - settling rows on the extracted array
   * - R8
     - Once the array is drawn, its extraction is simulated, so a fault planted in the
       array's schematic would move no model figure, and an analog configuration cannot
       include the locked limits file.
     - the model fault would never be caught
     - The model-moving fault sits in the decoder (weak_gate_swing), and unit_array gets a
       configuration of kind analog with its own corners and one row.
     - the fault weak_gate_swing (fails dnl_systematic, the model's DNL from its DC states
       without mismatch at ss_1v62_m40C), and signoff/unit_array.toml with its full_scale
       row on the extraction
   * - R9
     - A MOS capacitor on vload is depleted at one corner and inverted at another, which moves
       the dominant pole and the phase margin with it.
     - can break replica_phase_margin
     - A kit MIM capacitor of about 2 pF on vload.
     - replica_phase_margin at every corner
   * - R10
     - Without an input device the replica's tail drain sits far above the gates' tail nodes,
       so with channel-length modulation the gates carry 6 to 9% less current and swing less.
     - uses the whole swing budget
     - An input device with its gate at avdd in the replica, and tails of L 1 um.
     - decoder_swing at every corner
   * - R11
     - The capacitance-only extraction shows no IR drop, yet a unit moves about 0.6% per mV of
       source voltage.
     - breaks dnl in silicon while CI passes
     - An avss mesh in two metals with less than 0.1 mV between any two units' sources,
       printed by the layout script.
     - layout/unit_array.py prints the worst drop when it builds the GDS (65.2 uV at
       full scale, from the kit's highest sheet resistances)
   * - S1
     - The start-up run ended 2.1 to 3.1 us after the supply reached 90%, and its final value
       was the output at the end of the run. A start that takes 8 us, or one stuck at 1.2 mA
       instead of 2.04 mA, then passed the 5 us row.
     - a slow or stuck start passes
     - The run goes 6.1 us past the 90% point. The final value is the code-255 output of a
       separate operating point at the same corner, and an output that does not reach and
       stay within 1% of it reports the whole 6.1 us span, which fails the row.
     - startup bench at every corner (prints reference_ma, final_ratio and time_us), the
       startup_final_value row, and the planted fault startup_device_missing. Scratch copies
       of the startup deck at tt_1v80_27C with iref ramped over 8 us, and with iref settling
       at 23.5 uA (1.2 mA at code 255), both reported 6.1 us, with final_ratio 0.75 and 0.59.
   * - C1
     - Every line turned on and off about 160 ps apart (t1 rise 0.548 ns, fall 0.710 ns; t3
       rise 0.711 ns, fall 0.549 ns at tt_1v80_27C), with opposite signs for the OR and AND
       lines, because a line turned on through one side of cml_gate and off through the
       other, and the series side was slower and moved the tail. The skew follows the slope
       of the signal, so it is HD2 of the differential output.
     - breaks sfdr_19mhz with mismatch
     - Both sides of cml_gate are two-high stacks. The parallel pair sits on an always-on
       nfet (W 5 um, gate at avdd), so the tail node stays put when the current changes
       sides. On the schematic array ``signoff sim signoff/gasket_steer.toml settling``
       printed a skew of 26.3, 23.9 and 33.6 ps at tt_1v80_27C, ss_1v62_m40C and
       ff_1v98_85C (170, 155 and 209 ps before). With the output cascodes added later (see
       the design notes) and the extracted array, the whole run of .ci/run on 2026-12-23
       gives 16.7, 14.8 and 21.9 ps.
     - settling prints line_skew_ps, held to 40 ps by the line_skew row at every corner. It
       reads the full-scale steps only, where both bits of every group move, so it cannot see
       the delays that depend on the kind of group step (E3). The group_step_skew row covers
       those.
   * - C2
     - The code-255 output of the dac bench fell about 0.5 LSB over the first 200 ns at
       ss_1v62_m40C, and the code check, with its endpoints at 15 and 20 ns, read it as INL.
       The operating point left the latches balanced, the first clock edge kicked vcas up by
       6.3 mV, and vcas, fed by one stack at 8 uA through about 19 kOhm against 2.7 pF of
       cascode gates, took 200 ns to return.
     - signal-dependent gain; function check margin nearly gone at ss
     - vcas comes from parallel stacks, first eight at 64 uA (about 2.4 kOhm) and, since the
       output cascodes of the gate, sixteen at 128 uA. The bench sets the register and gates
       to code 255 at the operating point and takes the code check's endpoints at 305 and
       310 ns. gain_drift_lsb, code 255 at 5 ns against 310 ns, is 0.068, 0.084 and 0.062 LSB
       at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C on the extracted array in the whole run
       of .ci/run on 2026-12-23. A 1 us run outside CI at ss_1v62_m40C, with eight stacks on
       the schematic array, settled 0.061 LSB above the 5 ns value by 165 ns and stayed
       there.
     - dac prints gain_drift_lsb, held to 0.1 LSB by the gain_drift row at every corner
   * - C3
     - At 127 to 128 the top group's OR line, which keeps its state, dipped from +0.45 V to
       +0.24 V of sel difference, and its AND line rose from -0.45 V to -0.23 V, because d7
       rises while d6 falls. A DC sweep of one 64-unit segment with the real bias needs 0.307,
       0.267 and 0.338 V at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C to steer 99.9% of it,
       and the landed circuit gave 0.236, 0.222 and 0.262 V.
     - margin; a held 64-unit segment leaked up to about 1% during the step
     - First a cross-coupled pair in every gate, 250 uA slaves and half the register filter
       (hazard_v 0.3195, 0.2983 and 0.3410 V in the whole run of .ci/run on 2026-12-23, short
       of the 99.9% voltage at the two hot, low-supply crossings). Since E1 every line is
       decoded by a clocked gate from inputs that settled half a period earlier, so a held
       line does not see its inputs cross, and the gates have no cross-coupled pair. hazard_v
       is 0.445, 0.413 and 0.477 V at the three corners and 0.410 and 0.402 V at the two hot,
       low-supply crossings (doc/corner_crossings.rst).
     - settling prints hazard_v; the held_line_tt, held_line_ss and held_line_ff rows hold it
       above the 99.9% voltage of each corner
   * - C4
     - The line-delay test had equal rise and fall delays, so a rise read as a fall passed.
     - a test that cannot fail
     - The test sets six unequal delays and runs them in both orders. line_skew_ps and
       hazard_v have tests of the same kind: known answers, a doubled spread or dip, either
       held line the worst, a held line crossing over (negative), and a missing sel line.
     - tests/test_settling.py
   * - C5
     - The documents disagreed with the runs. The design notes gave 30 to 90 ps of line skew
       where the settling bench printed 160 ps, the corner crossings said that the triode
       margin had no row although load_triode_margin exists, and a note said what had been
       done rather than what the design does.
     - misleads the next designer
     - The line-skew note now gives the printed figures and names the run, the corner
       crossings name both margin rows, and the notes describe the design as it stands.
     - doc/design_notes.rst and doc/corner_crossings.rst, read against the runs they name
   * - C6
     - ``make test`` on a fresh machine lacked pytest and numpy, which only .ci/run
       installed.
     - the README's two commands did not set up
     - One requirements file (numpy and pytest; scipy was listed too until no file was found
       to import it). ``make test`` installs it before pytest and the sign-off, into a virtual
       environment since E5.
     - .ci/run on a clean clone with an empty HOME
   * - C7
     - The dac bench saved every node.
     - slower and larger runs
     - It saves the output, the supply current, the 24 sel nets, the twelve xk and cs nodes
       and the cascodes' Vdsat, which are all that its figures use.
     - dac bench
   * - E1
     - Transistor tones at 19.53 MHz with two mismatch samples at each corner gave 49.2 to
       50.0 dBc, always the third harmonic, and 47.4 to 49.1 dBc at the hot crossings, while
       the settled samples sat at the 61.8 dBc code floor. One moving input turned an OR or
       AND line about 80 ps late in one direction and 50 ps early in the other, a spread of 128
       to 140 ps over every line, direction and kind of group step on the whole clocked DAC.
     - SFDR 1.2 dB from its limit on transistors, under it at the hot crossings
     - Decoding moved into the register's slave stage. Each line has a clocked cml_gate, a CML
       latch whose track side is the OR stack, fed by the eight masters, and a cml_buffer at
       its switch pair. The clock edge alone launches every line. The series side is two
       stacks in opposite order, and a keep-alive on the track node evens the edge for every
       kind of step (design notes). The steps bench printed 132.4, 128.1 and 139.6 ps on the
       previous decoder and 16.4, 19.4 and 16.6 ps on this one (``signoff sim
       signoff/gasket_steer.toml steps --corner CORNER``), and 13.5, 15.7 and 14.9 ps at
       tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C in the whole run of .ci/run on commit adc20bd,
       whose benches hold the latch outputs at the first code for the initial point. Transistor tones at 19.53 MHz now
       give 62.0 to 62.4 dBc with and without mismatch at ss_1v62_m40C and at ss_1v62_m40C
       run at 85 C (doc/tone_record.rst).
     - steps prints group_step_skew_ps, held to 40 ps by the group_step_skew row at every
       corner; the tone record (``make tone-record``)
   * - E2
     - The model bench read its line delays through transparent latches, and the clocked
       register spread them further, so the model's SFDR stood 4.3 to 7.0 dB above the
       transistor tones without mismatch.
     - the signed SFDR was optimistic
     - The model bench takes its delays and step shapes from a second deck, the whole clocked
       DAC with the steps pattern, so it reads the timing that the steps bench measures, on
       the whole DAC's own mismatch draw. The tone record on commit 06f9e6c (runs on commit
       231fd0a) sets it beside transistor tones at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C at
       19.53 and 89.84 MHz and at two mismatch samples at ss_1v62_m40C and ff_1v98_85C: the
       transistors give 59.3 to 62.3 dBc and the model lands within 0.0 to 0.7 dB without
       mismatch and -0.4 to +1.1 dB with it. The tone's sel crossings at tt_1v80_27C lie within
       3.9 ps of the model's delay table. Still open: the transistors' H5 at 19.53 MHz and H3 at
       89.84 MHz stand 3.4 to 6.6 and 12 to 31 dB above the model's, from the shape of each
       line's current step, which the model takes from the full-scale steps. By those
       harmonics the model's SFDR reads about 2 to 4 dB high, against limits 12 dB or more
       below its worst sample.
     - model bench; the tone record against the model (``make tone-record``), with its
       harmonics table; tests/test_dynamic.py (a known delay pattern, swapped rise and fall,
       garbled delay tables)
   * - E3
     - line_skew read only full-scale steps and showed 15 to 22 ps while the group-step spread
       was 94 to 117 ps in the model bench and 128 to 140 ps on the whole clocked DAC, and the
       C1 row said that it covered the timing.
     - a row that could not see the fault it was made for
     - line_skew stays. The steps bench steps every group through 0 1 0 2 0 3 2 3 1 3 0 on
       the whole clocked DAC and prints the delay of every line, direction and kind of group
       step, and the C1 row names the row that covers them.
     - the group_step_skew row at every corner; tests/test_steps.py
   * - E4
     - weak_gate_swing failed the dnl row, so it reran the whole model bench at its 15
       samples, and the faults took 1,886 s of a 50.6 minute run of .ci/run.
     - CI past its 30 minute aim
     - The model bench takes ``--static``, which solves the 13 DC states alone. The bench
       model_static runs it at ss_1v62_m40C without samples, and its row dnl_systematic holds
       the DNL without mismatch to 0.05 LSB. The fault prints 31.3 LSB there against 0.0002
       LSB without it, in about 30 s. The faults took 222 s of a 20.6 minute run of .ci/run on
       commit adc20bd.
     - the fault weak_gate_swing (fails dnl_systematic); the CI time in the README
   * - E5
     - On a machine whose python3 is the system interpreter, ``make test`` stopped with
       "externally-managed-environment".
     - the README's set-up failed
     - ``make requirements`` creates a virtual environment under build/venv and installs the
       requirements into it, pytest runs from it, and every signoff run has its bin first on
       PATH, so the Python benches run from it too. .ci/run installs python3-venv where
       python3 has no ensurepip.
     - a clean clone with an empty HOME and only the system's directories on PATH (make
       pytest, and a Python command bench traced to the environment's interpreter)
   * - F1
     - The clocked gate's loads (W 3.15 um) were sized for 165 uA, but with both keep-alives
       the low side carried about 190 uA, so the low load left triode and the gate's outputs
       swung 0.91, 0.89 and 1.00 V at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. vload is
       set by the buffer replica and no row read the gate's or the masters' swing.
     - a decoder stage was not the triode-loaded CML of the design, and its swing was
       unchecked over corners
     - Every stage's loads are sized for its own low-side current on the common vload
       (clocked gate W 3.75 um, masters 2.35 um per size unit). Keeping the falling-edge kick
       small at that swing took a hold half that copies the track half, a 6 uA track
       keep-alive, a tail line of the buffers' own and buffer inputs and cascodes of W 24 um
       (design notes, "Every stage at avdd/4" and the entries after it). The dac bench on 840d3ba
       (``signoff sim``, one corner a run) gives swings of 0.395 to 0.518 V and triode margins of 0.123 V or more at the three corners,
       and 0.016 V at the fast, cold, high-supply crossing, and the whole CI run on 603ddd9
       gives the same figures.
     - the stage_swing (0.3 to 0.6 V) and stage_triode_margin (above 0 V) rows at every
       corner, and stage_triode_margin_cold at ff_1v98_85C run at -40 C; the dac, settling and steps benches at the four supply and temperature
       crossings (doc/corner_crossings.rst)
   * - D1
     - The kit's Verilog and SPICE views list a standard cell's pins in different orders, so a
       netlist written in the Verilog order wires Q onto CLK or stops ngspice, and the
       synthesis netlist lacks the flow's clock buffers and resized cells.
     - no 10-bit bench runs
     - Simulate the routed netlist with supply pins, converted by matching each pin by name to
       the kit's SPICE subcircuit. flow/run.sh takes rtl/msb_rotator.sv through the kit's stock
       OpenROAD flow on sky130_fd_sc_hd at the slow and fast corners with a 5% derate, and
       flow/spice_netlist.py writes the routed netlist with its supply pins as SPICE of the
       kit's cells, pin by name, VPWR and VPB on avdd, VGND and VNB on avss. The flow gives
       0 DRC violations, 0.5882 and 1.3543 ns of setup slack and 0.6179 and 0.1459 ns of hold
       slack at the slow and fast corners (``signoff sim signoff/gasket_steer10.toml
       logic_flow --corner tt_1v80_27C`` on d19879c). The rotator bench runs that netlist into
       two 8-bit input registers for 40 cycles in both rand_en states, with the wire capacitance
       of the flow's extraction, and gives 0 errors at the three corners
       (``signoff sim signoff/gasket_steer10.toml rotator --corner CORNER`` on 4d51818, README,
       "The 10-bit groundwork"), and the whole CI run on d2ddca9 gives the same rows. The
       pointer moves on the rising edge of clk, not the falling
       one of the architecture (design notes, "Pointer on the falling edge").
     - tests/test_spice_netlist.py (node count of every instance, a flip-flop's Q on its Q
       port, an unknown cell fails); the flow rows (flow_drc, flow_setup_slow, flow_hold_slow,
       flow_setup_fast, flow_hold_fast); rotator_function (rotator_errors), rotator_setup and rotator_hold at
       every corner; the logic rows; function10 and rotation10 at every corner, with the
       converted netlist inside the whole 10-bit DAC
   * - D2
     - The slave's falling-edge handover reaches the output near 3.2 ns, about 2.7 uA at codes 0
       and 255 in the 8-bit DAC, against the 10-bit band of 2 uA.
     - breaks settling10 at every corner
     - A handover that moves neither the tail current nor the output common mode, proven first
       on the 8-bit settling bench. In the 8-bit DAC the clocked gate's hold half copies its
       track half, so the charges of the two halves cancel at the handover, and the buffers
       have their own tail line (F1). The settling bench prints kick_ua, the largest move of
       Ip - In from the falling edge to the end of the period at held codes 0, 128 and 255,
       which was 0.4, 1.3 and 0.4 uA at code 0 before and is 0.59, 0.72 and 0.68 uA at
       tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C now (``signoff sim signoff/gasket_steer.toml
       settling --corner CORNER`` on 840d3ba). The 10-bit DAC shares the cells, and its
       settling10 bench gives 0.630, 0.804 and 0.684 uA at held codes 0, 512 and 1023
       (``signoff run signoff/gasket_steer10.toml`` on 8b7c16a). The full-scale settling of
       the 10-bit DAC still misses 2.5 ns, for a reason of its own (design notes, "Full-scale
       settling of 3.1 ns against 2.5 ns").
     - the kick row, at most 1 uA at every corner; kick10, at most 1 uA at every corner;
       settling10_midscale; settling10_full_scale stands in ``signoff/pending`` after three
       recorded attempts
   * - D3
     - Every code in both rand_en states takes about 8 hours a corner, and the plan's CPU
       budget undercounted the model and the start-up run.
     - CI cannot finish
     - A covering sequence in CI and the every-code run as a recorded make target. The dac10
       bench runs 75 cycles: full-scale toggles, every change of the top group while the lower
       groups walk every kind of group step, the midscale carry, and 43 cycles with rand_en
       high in which every change of the top group meets each pointer value. It gives 0 code
       errors and 0 rotation errors at the three corners in 29 to 33 minutes of wall time a corner on
       a shared machine (same run). ``make every-code10`` runs all 1024 codes in eight runs outside CI
       (doc/every_code10.rst). The README gives the CPU of each bench and the whole CI time.
     - function10 and rotation10 at every corner; the every-code record; the CPU table in the
       README
   * - D4
     - A unit sigma read from 30 samples scatters by 13%, so unit_matching10 at 0.7% fails a
       right unit about one seed in nine.
     - a row that fails by chance
     - 200 samples at ss_1v62_m40C, with the bias's own mismatch in each sample. They give
       0.454% against 0.7% (same run), where the plan expected 0.61%.
     - unit_matching10
   * - D5
     - vcs drives about 160 pF in the 10-bit array, so the 40 uA reference needs about 4 us to
       charge it, beyond the 8-bit start-up run.
     - startup10 cannot pass as sized
     - A start-up path in bias10 that watches the PMOS mirror: while the mirror is dead a weak
       pull-down holds a sense node low and two pfets charge vcs and vcas from avdd; once the
       mirror runs, a copy of it lifts the node and both pfets sit at Vgs near zero (design
       notes, "vcas left behind by the 160 pF on vcs"). The row vcs_charger_off10 holds the
       charger's |Vth| - |Vgs| at 0.1 V or more (0.840 to 1.078 V over the three corners). The start-up run
       lasts 12 us from a dead supply with a 1 us ramp, and the output is within 1% of its
       settled value 4.98 to 5.27 us after the supply's 90% point at the three corners (same
       run).
     - startup10 and startup_final_value10 at every corner, vcs_charger_off10
