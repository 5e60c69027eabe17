Tone record
===========

A coherent full-scale sine of 256 samples at 200 MS/s, with the codes of the static model's
tone_codes, runs through the whole DAC on transistors (the extracted array with the schematic
register, decoder and bias) and through the model at the same corner without mismatch. Both
outputs are the differential current Ip - In over exactly 256 periods at 32 points a period.
SFDR is the fundamental over the largest other bin from bin 1 to bin 128 (fs/2). The last column
says whether the two differ by more than 3 dB.

The record was written by ``make tone-record`` on 2026-12-23 at commit 18a95de, from these runs:

.. code-block:: sh

   signoff sim signoff/gasket_steer.toml tone --corner tt_1v80_27C --at cycles=25
   signoff sim signoff/gasket_steer.toml tone --corner tt_1v80_27C --at cycles=115
   signoff sim signoff/gasket_steer.toml tone --corner ss_1v62_m40C --at cycles=25
   signoff sim signoff/gasket_steer.toml tone --corner ss_1v62_m40C --at cycles=115
   signoff sim signoff/gasket_steer.toml model --corner tt_1v80_27C --samples 0
   signoff sim signoff/gasket_steer.toml model --corner ss_1v62_m40C --samples 0

============ ========== ===================== =============== ================ =========== =============== =========
Corner       Tone (MHz) Transistor SFDR (dBc) Transistor spur Model SFDR (dBc) Model spur  Difference (dB) Over 3 dB
============ ========== ===================== =============== ================ =========== =============== =========
tt_1v80_27C  19.53      51.4                  H3 (bin 75)     58.1             H3 (bin 75) -6.7            yes
tt_1v80_27C  89.84      51.5                  H3 (bin 89)     56.2             H3 (bin 89) -4.7            yes
ss_1v62_m40C 19.53      52.5                  H3 (bin 75)     59.5             H3 (bin 75) -7.0            yes
ss_1v62_m40C 89.84      52.6                  H3 (bin 89)     56.9             bin 15      -4.3            yes
============ ========== ===================== =============== ================ =========== =============== =========

A spur is named by the lowest harmonic, up to the ninth, that folds onto its bin.

.. Everything below this line is kept when the record is rewritten.

What the transistor spectra show
--------------------------------

Every transistor record is limited by its third harmonic, at -51.4 to -52.6 dBc over both
corners and both tones, with the next spur (H5, or H7 at 89.84 MHz) 1.2 to 2.9 dB below it. The
static part is not the cause. The settled samples alone (one a period, 0.2 ns before the rising
clock edge) give 61.5 to 61.6 dBc, which is the floor of the 8-bit codes of a 256-sample tone,
and their residual from a straight line is within 0.03 LSB. Samples taken after the falling
clock edge (points 20 to 28 of the 32) give the same figure, so the register's falling-edge kick
adds no spur above that floor. The distortion lies in the area of each period, that is in the
timing of the steps.

We fitted each period's mean, less its settled value, with one rise and one fall term a line (24
terms). At 19.53 MHz this leaves 0.7 uA rms of 174 uA and gives back the SFDR of the period
means (50.5 dBc at tt_1v80_27C) within 0.1 dB. Turned into delays, the six edges of one group
spread by 61 to 110 ps in the 16- and 64-unit groups over the four runs. In the 64-unit group at
tt_1v80_27C and 19.53 MHz, for example, the OR line (t1) rises 83 ps later than it falls, and
the AND line (t3) falls 81 ps later than it rises. With one delay for the three lines of each
group the same fit gives 62.0 dBc. So the harmonic comes from the spread of line timing within a
group.

The settling bench sees much less of that spread. Its line delays, taken at the sel crossings on
the 0 to 255 and 255 to 0 steps, spread by 16.7 ps at tt_1v80_27C (``signoff sim
signoff/gasket_steer.toml settling --corner tt_1v80_27C``). On those steps both inputs of every
OR and AND gate switch together. In the tone most changes of t1 and t3 come from the group steps
0 to 1, 1 to 0, 2 to 3 and 3 to 2, where only the lower bit switches, and the gate then trips at
another point of its input swing. A fit with one term for each group step shows it. In the
16-unit group at tt_1v80_27C and 19.53 MHz, t1 rising alone (0 to 1) acts 40 ps later than t1
rising together with t2 and t3 (0 to 3).

The model first gave each line one rise and one fall delay, measured on full-scale steps, and
its spectra were left with the spurs of the codes themselves, 6.4 to 10.2 dB below the
transistors' third harmonic. The model bench now steps every group through 0 1 0 2 0 3 2 3 1 3 0
and gives t1 and t3 a delay for each kind of group step (lower bit alone, upper bit alone, or
both), which is the table above. Its third harmonic is now the largest spur at three of the four
points, as on transistors, and the gap has shrunk to 4.3 to 7.0 dB, still over 3 dB.

What is left comes from the clocked register, which the model bench does not hold. The bench
reads its delays through transparent latches, so that the DC states, the .ac, the .noise and
the transient of a sample share one deck and one mismatch draw, and the register's clocked
edges are slower to leave the crossing level than those of a transparent latch. A scratch copy
of the model bench, whose fixture sources carried the 25-cycle tone for 256 samples instead of
the step pattern, gave a third harmonic of -64.5 dBc at tt_1v80_27C, 13 dB below the -51.4 dBc
of the whole DAC with its register. Carrying the register into the model would need the whole
DAC in the bench's deck, where the cross-coupled latches and gates make every operating point
bistable, and it was not done. The model's SFDR figures are therefore optimistic by about 4 to
7 dB against these transistor tones. Note that this evidence comes from the output alone, as the
tone bench saves only outp and outn, and that the transistor runs were made on an earlier commit
with the same cells and benches.

At 89.84 MHz the per-line fit leaves 1.6 to 1.7 uA rms and gives about 2 dB more SFDR than the
period means (52.0 against 49.9 dBc at tt_1v80_27C). Terms in the size of the step (its
magnitude, and the step times its magnitude) halve that residual, so large steps are also a
little slower. This second part is worth about 2 dB.

The held-line dip at a group step 1 to 2 or 2 to 1 is too small to show. A fit term for it comes
out between -23 and 64 LSB ps a step, against about 5,000 LSB ps for an 80 ps shift of a 64-unit
line, and it leaves the residual unchanged.
