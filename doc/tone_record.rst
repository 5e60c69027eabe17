Tone record
===========

A coherent full-scale sine of 256 samples at 200 MS/s, with the codes of the static model's
tone_codes, runs through the whole DAC on transistors (the extracted array with the schematic
register, decoder and bias). Its output is the differential current Ip - In over exactly 256
periods at 32 points a period. SFDR is the fundamental over the largest other bin from bin 1 to
bin 128 (fs/2). Every run also goes through the model at the same corner and sample, and the
last column of each table says whether the two differ by more than 3 dB.

The record was written by ``make tone-record`` on 2026-12-24 at commit 06f9e6c, from these runs:

.. code-block:: sh

   signoff sim signoff/gasket_steer.toml tone --corner tt_1v80_27C --at cycles=25
   signoff sim signoff/gasket_steer.toml tone --corner tt_1v80_27C --at cycles=115
   signoff sim signoff/gasket_steer.toml tone --corner ss_1v62_m40C --at cycles=25
   signoff sim signoff/gasket_steer.toml tone --corner ss_1v62_m40C --at cycles=115
   signoff sim signoff/gasket_steer.toml tone --corner ff_1v98_85C --at cycles=25
   signoff sim signoff/gasket_steer.toml tone --corner ff_1v98_85C --at cycles=115
   signoff sim signoff/gasket_steer.toml tone --corner ss_1v62_m40C --at cycles=25 --samples 2 -j 2
   signoff sim signoff/gasket_steer.toml tone --corner ff_1v98_85C --at cycles=25 --samples 2 -j 2
   signoff sim signoff/gasket_steer.toml model --corner tt_1v80_27C --samples 0
   signoff sim signoff/gasket_steer.toml model --corner ss_1v62_m40C --samples 0
   signoff sim signoff/gasket_steer.toml model --corner ff_1v98_85C --samples 0
   signoff sim signoff/gasket_steer.toml model --corner ss_1v62_m40C --samples 2 -j 2
   signoff sim signoff/gasket_steer.toml model --corner ff_1v98_85C --samples 2 -j 2

============ ========== ===================== =============== ================ ========== =============== =========
Corner       Tone (MHz) Transistor SFDR (dBc) Transistor spur Model SFDR (dBc) Model spur Difference (dB) Over 3 dB
============ ========== ===================== =============== ================ ========== =============== =========
tt_1v80_27C  19.53      61.9                  bin 63          61.6             bin 19     +0.3            no
tt_1v80_27C  89.84      59.4                  bin 31          59.3             bin 15     +0.1            no
ss_1v62_m40C 19.53      61.9                  bin 63          61.8             bin 19     +0.1            no
ss_1v62_m40C 89.84      59.4                  bin 31          59.4             bin 31     -0.0            no
ff_1v98_85C  19.53      62.1                  bin 63          61.4             bin 19     +0.7            no
ff_1v98_85C  89.84      59.3                  bin 31          59.1             bin 15     +0.3            no
============ ========== ===================== =============== ================ ========== =============== =========

The harmonics of the same runs without mismatch, in dBc at their folded bins: transistor (T),
model (M), and the tone's codes on an ideal DAC, each held for a whole period (codes). A
harmonic near its codes figure is mostly the 8-bit codes' own spur.

============ ========== ==================== ===================== ===================== =====================
Corner       Tone (MHz) H2 T / M / codes     H3 T / M / codes      H5 T / M / codes      H7 T / M / codes
============ ========== ==================== ===================== ===================== =====================
tt_1v80_27C  19.53      -72.0 / -71.5 / none -68.5 / -67.3 / -70.8 -63.8 / -68.7 / -72.6 -70.6 / -71.7 / -77.2
tt_1v80_27C  89.84      -66.9 / -68.6 / none -61.3 / -79.7 / -68.4 -67.0 / -68.7 / -66.8 -63.6 / -68.7 / -73.1
ss_1v62_m40C 19.53      -73.0 / -72.0 / none -67.6 / -66.0 / -70.8 -64.2 / -67.6 / -72.6 -70.5 / -70.5 / -77.2
ss_1v62_m40C 89.84      -68.4 / -69.9 / none -61.7 / -73.8 / -68.4 -67.4 / -69.8 / -66.8 -63.8 / -68.0 / -73.1
ff_1v98_85C  19.53      -72.2 / -72.1 / none -69.2 / -69.2 / -70.8 -63.7 / -70.3 / -72.6 -71.8 / -73.4 / -77.2
ff_1v98_85C  89.84      -67.5 / -68.8 / none -59.9 / -91.3 / -68.4 -66.2 / -67.6 / -66.8 -63.5 / -70.3 / -73.1
============ ========== ==================== ===================== ===================== =====================

Every sample of a mismatch run is listed under its signoff sample number (1 and 2), each drawn
from a fixed seed. A run at a temperature of its own keeps the corner's process and supply. A
model sample is the model bench's run of the same seed, and only part of it holds the tone
sample's draw. ngspice draws device by device in netlist order. The model's line delays and step
shapes come from its steps deck, which includes the same netlist and fixture as the tone deck,
in the same order, so they come from the tone sample's own draw. Its segment currents, output
admittance and noise come from the deck of the DC states, which holds the decoder, array and
bias alone, so that part is another draw of the same spread, and a model sample is not the tone
sample's static error.

============ =========== ====== ========== ===================== =============== ================ ========== =============== =========
Corner       Temperature Sample Tone (MHz) Transistor SFDR (dBc) Transistor spur Model SFDR (dBc) Model spur Difference (dB) Over 3 dB
============ =========== ====== ========== ===================== =============== ================ ========== =============== =========
ss_1v62_m40C corner's    1      19.53      61.8                  bin 63          62.1             bin 19     -0.4            no
ss_1v62_m40C corner's    2      19.53      61.9                  bin 63          61.4             bin 19     +0.5            no
ff_1v98_85C  corner's    1      19.53      61.8                  H5 (bin 125)    61.6             bin 19     +0.1            no
ff_1v98_85C  corner's    2      19.53      62.3                  bin 63          61.3             bin 19     +1.1            no
============ =========== ====== ========== ===================== =============== ================ ========== =============== =========

A spur is named by the lowest harmonic, up to the ninth, that folds onto its bin.

.. Everything below this line is kept when the record is rewritten.

What the transistor spectra show
--------------------------------

The transistor and model runs of the tables above were made on commit 231fd0a, the avdd/4
stages of commit 840d3ba, whose cells, benches and model are those of the record's commit.
Each tone took 26 to 33 minutes of wall time, with six to eight ngspice runs at once on eight
cores.

Every transistor tone meets the 54 dBc aim: 61.9 to 62.1 dBc at 19.53 MHz and 59.3 to 59.4 dBc
at 89.84 MHz at the three corners without mismatch, and 61.8 to 62.3 dBc at the four mismatch
samples at ss_1v62_m40C and ff_1v98_85C. Each is set by a spur of the 8-bit codes (bin 63 or
bin 31), except sample 1 at ff_1v98_85C, which is set by H5 at -61.8 dBc. The same codes held
for a whole period on an ideal DAC give 61.6 dBc at 19.53 MHz (bin 19 at -61.6, bin 29 at -62.3
and bin 63 at -64.0 dBc) and 58.6 dBc at 89.84 MHz (bin 15 at -58.6 and bin 31 at -59.4 dBc).
The shape of the steps lowers bins 19 and 15 and raises bin 63 by about 2 dB, so the continuous
output scores a little above its own held codes.

The model lands within 0.0 to 0.7 dB of the transistor tones without mismatch, and within -0.4
to +1.1 dB of the four mismatch samples, so every SFDR pair is within 3 dB. Those figures are
set by code spurs, though, and the harmonics table shows what the step timing adds. At 19.53
MHz the transistors' H3 lies within 1.6 dB of the model's, but their H5 is -63.7 to -64.2 dBc
where the model gives -67.6 to -70.3 dBc and the held codes -72.6 dBc, so the model is 3.4 to
6.6 dB low there. At 89.84 MHz the transistors' H3 is -59.9 to -61.7 dBc, the held codes give
-68.4 dBc and the model -73.8 to -91.3 dBc, so the model misses that harmonic by 12 to 31 dB,
and H7 by 4.2 to 6.8 dB.

The model does read the line timing of the tone. A scratch copy of the tone deck at
tt_1v80_27C and 25 cycles saved the 24 sel nets as well (the same deck with a longer save line,
not a make target). From it, each line's zero crossing of sel_p - sel_n was timed from the
rising clock edge at the pin, for every change in the tone. Averaged by line, direction and
kind of group step, these times lie within 3.9 ps of the delay table that the model run at that
corner took from the steps bench, with at most 1.5 ps of spread within a class. The
difference is in how the output current follows the crossing. The model gives every line the
step shape of the full-scale steps, scaled to its current, and the transistor records depart
from it only in the first part of each period: their spectra taken at one point of each period
agree with the model's from point 16 of 32 on, with H3 near -70 dBc in both at 89.84 MHz at
tt_1v80_27C and ff_1v98_85C. What shapes a line's current step apart from the full-scale
step is not yet in the model.

For the signed rows this means the following. Without mismatch the model bench gives 66.8 dBc
for sfdr_19mhz at all three corners, which is the code floor of its longer tone (97 cycles in
1024 samples, largest spur at 23.6 MHz), and 63.5 to 63.8 dBc for sfdr_90mhz (model runs of the
table above). If the transistors' H5 keeps its -63.7 to -64.2 dBc at 18.95 MHz, a transistor
tone of that length would give about 64 dBc, some 3 dB under the model. Near 90 MHz, H3 at -59.9
to -61.7 dBc would give 60 to 62 dBc, 2 to 4 dB under it. No 1024-sample transistor tone was run
(each would take about four times as long as these). The limits are 48 and 42 dBc, and the
model's worst mismatch samples in CI are 60.3 and 55.8 dBc.

The model's mismatch samples share the tone's draw in their timing only, as the paragraph
above the sample table says. Read from the runs of this record, the full-scale output at code
255 in the steps deck of a model sample lies 0.23 to 0.56 uA from the tone deck's at the same
seed (the tone's first period, held at 255, against the steps bench's settled 255). Without
mismatch the gap is 0.25 to 0.42 uA, the difference of the two benches' settling. The static
part of the same model samples gives a code-255 output 9.9 to 18.3 uA away from its steps deck,
where without mismatch the two agree within 0.43 uA. So the timing of a model sample is the tone
sample's own draw, and its segment currents are another draw.

Earlier records
---------------

Record on commit 34bc015
~~~~~~~~~~~~~~~~~~~~~~~~

The previous record was written by ``make tone-record`` on 2026-12-24 at commit 34bc015, on the
cells of commit f198766, before every stage was triode-loaded at avdd/4. It ran the tones at
tt_1v80_27C and ss_1v62_m40C without mismatch, and with two mismatch samples at ss_1v62_m40C and
at ss_1v62_m40C run at 85 C. Its model figures came from the model runs at the same corners
without mismatch.

============ ========== ===================== =============== ================ ========== =============== =========
Corner       Tone (MHz) Transistor SFDR (dBc) Transistor spur Model SFDR (dBc) Model spur Difference (dB) Over 3 dB
============ ========== ===================== =============== ================ ========== =============== =========
tt_1v80_27C  19.53      62.3                  bin 29          61.5             bin 19     +0.8            no
tt_1v80_27C  89.84      58.8                  H3 (bin 89)     58.7             bin 15     +0.1            no
ss_1v62_m40C 19.53      62.3                  bin 29          61.6             bin 19     +0.6            no
ss_1v62_m40C 89.84      59.1                  bin 15          58.7             bin 15     +0.4            no
============ ========== ===================== =============== ================ ========== =============== =========

Its mismatch samples, with no model figure beside them:

============ =========== ====== ========== ===================== ===============
Corner       Temperature Sample Tone (MHz) Transistor SFDR (dBc) Transistor spur
============ =========== ====== ========== ===================== ===============
ss_1v62_m40C corner's    1      19.53      62.0                  bin 63
ss_1v62_m40C corner's    2      19.53      62.3                  bin 29
ss_1v62_m40C 85 C        1      19.53      62.1                  bin 63
ss_1v62_m40C 85 C        2      19.53      62.4                  bin 29
============ =========== ====== ========== ===================== ===============

The rest of this section is what that record showed, for those cells.

Every line is now decoded in the register's slave stage. Its clocked cml_gate launches it at the
rising clock edge from inputs that settled half a period earlier, and a cml_buffer drives its
switch pair. At 19.53 MHz the decoder no longer shows in the SFDR. All six records give 62.0 to
62.4 dBc, without mismatch at both corners and with mismatch at ss_1v62_m40C and at ss_1v62_m40C
run at 85 C, and the largest spur is always a spur of the 8-bit codes themselves (bin 29, or bin
63 in sample 1 of both mismatch runs). The same codes held for a whole period on an ideal DAC
put these bins at -62.3 and -64.0 dBc, and bin 19 at -61.6 dBc, so the record now sits at the
floor of its own codes. The settled samples (one a period, 0.2 ns before the rising clock edge)
give 61.6 to 61.7 dBc at bin 19, as the ideal codes do, and so do the samples after the falling
clock edge (points 20 to 28 of the 32). The shape of the steps moves the code spurs by 1 to 2 dB
between the settled samples and the continuous output (bin 19 down, bin 63 up), which is why the
continuous output can score above its own settled samples.

What was left of the step timing showed in the harmonics, read from the records of that
record's runs (tone_record.txt in each run folder). Over the six 19.53 MHz records H3 lies at -65.6
to -68.5 dBc and H5 at -64.6 to -66.9 dBc, against -70.8 and -72.6 dBc for the ideal held codes,
and H5 is the largest harmonic in each of them. On commit 18a95de H3 was -51.4 to -52.5 dBc at
this tone without mismatch. The steps bench puts the spread of line delays over every line,
direction and kind of group step at 16.4, 19.4 and 16.6 ps at tt_1v80_27C, ss_1v62_m40C and
ff_1v98_85C (row group_step_skew, ``signoff sim signoff/gasket_steer.toml steps --corner C`` on
commit d9b57ce), where the earlier decoder gave 128 to 140 ps (Gasket-Steer architecture,
Blocks). In sample 1, at either temperature, H2 comes up to -66.1 and -66.5 dBc in the
continuous output while the settled samples keep it at -79 to -80 dBc. That points to a
difference between the timing of rising and falling lines in that sample's draw rather than to a
static error.

At 89.84 MHz the hold itself lowers the fundamental by about 3 dB against the code spur at bin
15 (11.7 MHz), so the ideal held codes give 58.6 dBc there. The records give 58.8 dBc at
tt_1v80_27C and 59.1 dBc at ss_1v62_m40C. At tt_1v80_27C the largest spur is H3 at -58.8 dBc,
0.1 dB above bin 15, and at ss_1v62_m40C it is bin 15, with H3 at -61.3 dBc. The ideal held codes
put H3 at -68.4 dBc at this tone, so the step timing still adds about 7 to 10 dB of third
harmonic, and at tt_1v80_27C it just sets the figure. On commit 18a95de the same tone gave 51.5
and 52.6 dBc, limited by H3.

The model took its line delays and step shapes from the whole clocked DAC, and without
mismatch it landed within 0.1 to 0.8 dB of the transistor tones at both corners and both tones
(the table of that record above). Its largest spur at 19.53 MHz was bin 19, the code floor,
where the transistors' was bin 29, so the two agreed on the level but not on which code spur
led.

The tone runs were made with the cells of commit f198766, which the record's commit leaves
unchanged. The clocked benches have since gained benches/first_code.spice, which holds the
latch outputs at the first code while the initial point is solved (at ff, 1.98 V, -40 C the
initial point had otherwise come out balanced), and the tone runs were not repeated with it.
Each took 20 to 25 minutes of wall time, with four ngspice runs at once on a shared machine. These tones were not run on the new decoder
at ff_1v98_85C or at ff_1v98_85C run at 1.62 V. The model runs of the table were made on the
record's commit.

Record on commit 18a95de
~~~~~~~~~~~~~~~~~~~~~~~~

Before the decoding moved into the register's slave stage, each line had a combinational
cml_gate (an OR, a buffer or an AND) after the register's slave latches. The record of that
decoder was written by ``make tone-record`` on 2026-12-23 at commit 18a95de, from the tone runs
at tt_1v80_27C and ss_1v62_m40C and the model runs at the same corners, all without mismatch.
Its transistor runs were made on an earlier commit with the same cells and benches.

============ ========== ===================== =============== ================ =========== =============== =========
Corner       Tone (MHz) Transistor SFDR (dBc) Transistor spur Model SFDR (dBc) Model spur  Difference (dB) Over 3 dB
============ ========== ===================== =============== ================ =========== =============== =========
tt_1v80_27C  19.53      51.4                  H3 (bin 75)     58.1             H3 (bin 75) -6.7            yes
tt_1v80_27C  89.84      51.5                  H3 (bin 89)     56.2             H3 (bin 89) -4.7            yes
ss_1v62_m40C 19.53      52.5                  H3 (bin 75)     59.5             H3 (bin 75) -7.0            yes
ss_1v62_m40C 89.84      52.6                  H3 (bin 89)     56.9             bin 15      -4.3            yes
============ ========== ===================== =============== ================ =========== =============== =========

The rest of this section is what those records showed. It holds for the decoder of commit
18a95de, not for the present one.

Every transistor record was limited by its third harmonic, at -51.4 to -52.6 dBc over both
corners and both tones, with the next spur (H5, or H7 at 89.84 MHz) 1.2 to 2.9 dB below it. The
static part was not the cause. The settled samples alone (one a period, 0.2 ns before the rising
clock edge) gave 61.5 to 61.6 dBc, which is the floor of the 8-bit codes of a 256-sample tone,
and their residual from a straight line was within 0.03 LSB. Samples taken after the falling
clock edge (points 20 to 28 of the 32) gave the same figure, so the register's falling-edge kick
added no spur above that floor. The distortion lay in the area of each period, that is in the
timing of the steps.

Each period's mean, less its settled value, was fitted with one rise and one fall term a line
(24 terms). At 19.53 MHz this left 0.7 uA rms of 174 uA and gave back the SFDR of the period
means (50.5 dBc at tt_1v80_27C) within 0.1 dB. Turned into delays, the six edges of one group
spread by 61 to 110 ps in the 16- and 64-unit groups over the four runs. In the 64-unit group at
tt_1v80_27C and 19.53 MHz, for example, the OR line (t1) rose 83 ps later than it fell, and
the AND line (t3) fell 81 ps later than it rose. With one delay for the three lines of each
group the same fit gave 62.0 dBc. So the harmonic came from the spread of line timing within a
group.

The settling bench saw much less of that spread. Its line delays, taken at the sel crossings on
the 0 to 255 and 255 to 0 steps, spread by 16.7 ps at tt_1v80_27C (``signoff sim
signoff/gasket_steer.toml settling --corner tt_1v80_27C``). On those steps both inputs of every
OR and AND gate switch together. In the tone most changes of t1 and t3 come from the group steps
0 to 1, 1 to 0, 2 to 3 and 3 to 2, where only the lower bit switches, and the gate then tripped
at another point of its input swing. A fit with one term for each group step showed it. In the
16-unit group at tt_1v80_27C and 19.53 MHz, t1 rising alone (0 to 1) acted 40 ps later than t1
rising together with t2 and t3 (0 to 3).

The model first gave each line one rise and one fall delay, measured on full-scale steps, and
its spectra were left with the spurs of the codes themselves, 6.4 to 10.2 dB below the
transistors' third harmonic. The model bench then stepped every group through 0 1 0 2 0 3 2 3 1 3 0
and gave t1 and t3 a delay for each kind of group step (lower bit alone, upper bit alone, or
both), which is the model column of the table above. Its third harmonic was then the largest
spur at three of the four points, as on transistors, and the gap had shrunk to 4.3 to 7.0 dB,
still over 3 dB.

What was left came from the clocked register, which the model bench did not hold. The bench
read its delays through transparent latches, so that the DC states, the .ac, the .noise and
the transient of a sample share one deck and one mismatch draw, and the register's clocked
edges were slower to leave the crossing level than those of a transparent latch. A scratch copy
of the model bench, whose fixture sources carried the 25-cycle tone for 256 samples instead of
the step pattern, gave a third harmonic of -64.5 dBc at tt_1v80_27C, 13 dB below the -51.4 dBc
of the whole DAC with its register. Carrying the register into the model would need the whole
DAC in the bench's deck, where the cross-coupled latches and gates make every operating point
bistable, and it was not done. The model's SFDR figures were therefore optimistic by about 4 to
7 dB against these transistor tones. Note that this evidence came from the output alone, as the
tone bench saves only outp and outn.

At 89.84 MHz the per-line fit left 1.6 to 1.7 uA rms and gave about 2 dB more SFDR than the
period means (52.0 against 49.9 dBc at tt_1v80_27C). Terms in the size of the step (its
magnitude, and the step times its magnitude) halved that residual, so large steps were also a
little slower. This second part was worth about 2 dB.

The held-line dip at a group step 1 to 2 or 2 to 1 was too small to show. A fit term for it came
out between -23 and 64 LSB ps a step, against about 5,000 LSB ps for an 80 ps shift of a 64-unit
line, and it left the residual unchanged.

Review run on commit 8b3aa4f
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A review run on commit 8b3aa4f, whose cells are those of commit 18a95de, ran the 19.53 MHz tone
with two mismatch samples at each of the three corners and at the two hot crossings. It was not
made by ``make tone-record``, and these are the only figures of it given here.

=============================================== ============= ================
Runs at 19.53 MHz, two mismatch samples each    SFDR (dBc)    Largest spur
=============================================== ============= ================
tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C       49.2 to 50.0  H3 in every run
ss_1v62_m40C run at 85 C                        47.4 and 48.2 not given
ff_1v98_85C run at 1.62 V                       48.1 and 49.1 not given
=============================================== ============= ================
