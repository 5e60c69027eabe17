Gasket-Steer datasheet
======================

Gasket-Steer is an 8-bit, 200 MS/s differential current-steering DAC for the transmit
baseband of a SKY130 radio. It sinks 2.04 mA full scale (8 uA per LSB of each output, 16 uA
of the differential current) from two 50 ohm loads returned to avdd, and runs from one supply
of 1.62 to 1.98 V over -40 to 85 C. The input word is retimed by a CML register whose slave
stage decodes it: each thermometer line has a clocked CML gate with triode PMOS loads, and a
CML buffer whose avdd/4 outputs drive the steering switches of a segmented array directly. Every circuit is hand-written SPICE on the kit's nfet_01v8 and
pfet_01v8, with one MIM capacitor and res_high_po resistors in the bias block.

.. code-block:: text

    d7..d0 (CMOS) --> cml_register --q/qb x8, ck/ckb--> cml_decoder --sel_p/sel_n x12--> unit_array --> outp, outn
    clk (CMOS) ------^     ^                                 ^                          ^
                           +---- vtail, vload --------+------ bias ---- vcs, vcas +
    iref (40 uA) ----------------------------------------------^

Code n gives I(outp) = n x 8 uA and I(outn) = (255 - n) x 8 uA. The word is split into four
2-bit groups, and each group drives three segments of 4^g units (g = 0 to 3) through an OR, a
buffer and an AND line, so the array holds 255 units in twelve segments.

The eight master latches of cml_register take the word while clk is low. In cml_decoder each
line has its own clocked gate (cml_gate), a CML latch whose track side is the line's OR stack
(the buffer line ties both inputs to the upper bit, and the AND line is the OR of the
complements read with its outputs swapped). It is transparent while clk is high, so every line
is launched by the rising edge from inputs that settled half a period earlier, whichever bits
of its group moved. A CML buffer (cml_buffer) after each clocked gate drives the switch pair
and keeps the latch's clock-edge handovers off the sel nets. In the specification's terms the
register is cml_register (CMOS input stage, clock drivers and masters) with the clock pair and
hold half of each clocked gate, and the decoder is the OR stacks of the clocked gates and the
buffers.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - d7 .. d0
     - input, CMOS
     - Input word, d7 the most significant bit, changed at the falling edge of clk
   * - clk
     - input, CMOS
     - Sample clock. The word present at a rising edge reaches the output one clock later
   * - iref
     - input, current
     - Reference current, 40 uA flowing into the pin from avdd
   * - outp, outn
     - output, current
     - Differential output. Each is loaded with 50 ohm to avdd (and 1 pF in the benches)
   * - avdd
     - supply
     - 1.62 to 1.98 V
   * - avss
     - ground
     - Substrate and source return of every block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply avdd
     - 1.62 to 1.98 V (1.8 V typical)
   * - Temperature
     - -40 to 85 C
   * - Sample rate
     - 200 MS/s (400 MS/s is a stretch goal, see below)
   * - Reference current
     - 40 uA into iref
   * - Loads
     - 50 ohm from each output to avdd, 1 pF from each output to avss
   * - Input drive
     - CMOS levels through 100 ohm, 100 ps edges, data changed at the falling clock edge

The sign-off corners are tt_1v80_27C (typical process, 1.80 V, 27 C), ss_1v62_m40C (slow
process, 1.62 V, -40 C, high resistors and capacitors) and ff_1v98_85C (fast process,
1.98 V, 85 C, low resistors and capacitors).

Timing
------

The register samples d7 to d0 on the rising edge of clk, and the output starts to move to the
new code about 0.55 ns after that edge (the line delays of the settling bench at tt_1v80_27C
are 0.540 to 0.555 ns in the CI run on 603ddd9). It settles within the same period and is read
0.2 ns before the next rising edge. The benches change the data at the falling edge, so that
it is stable for half a period on each side of the sampling edge.

Results
-------

Every figure below comes from one whole run of ``.ci/run`` (``signoff run`` on
signoff/gasket_steer.toml and signoff/unit_array.toml) on a clean clone of commit 603ddd9 with
an empty HOME on 2026-12-24, read from its build/signoff/gasket_steer/spec/values.csv and the
command logs beside it, unless a row names another run. A second whole run, on commit 95e38c6,
which changes the start-up bench's reference and documents, gave the same figures. The source
column says where the figure comes from:

- extracted layout: the drawn unit array's Magic extraction with wire capacitance, driven by
  the schematic register, decoder and bias (schematic transistors with junction areas and
  estimated wire loads);
- schematic: schematic transistors alone;
- model: the numpy model, fed by the model bench's own simulations at the same corner and
  mismatch sample, of the decoder, the extracted array and the bias (DC states, .ac, .noise)
  and of the whole clocked DAC (line delays and step shapes).

The sign-off report prints "met on the schematic" for every row whose bench holds any
schematic block, so its rows on the extracted array carry that label too.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 14 18 14

   * - Row
     - Limit
     - Result (worst)
     - Worst corner
     - Source
     - Range over corners
   * - function_typ: code errors, 62 codes at 200 MS/s
     - 0 at tt
     - 0
     - tt_1v80_27C
     - extracted layout
     - tt only
   * - function: code errors
     - 0
     - 0
     - every corner
     - extracted layout
     - 0
   * - full_scale, differential
     - 1.877 to 2.203 mA
     - 2.041 mA
     - ff_1v98_85C
     - extracted layout
     - 2.040 to 2.041 mA
   * - decoder_swing, 24 sel nets
     - 0.3 to 0.6 V
     - 0.487 V
     - ff_1v98_85C
     - schematic decoder, extracted array
     - 0.423 to 0.487 V
   * - power at 200 MS/s
     - 17 mW at tt
     - 15.38 mW
     - tt_1v80_27C
     - extracted layout
     - tt only
   * - settling_midscale, 127 to 128 and back
     - 2.5 ns
     - 1.12 ns
     - ss_1v62_m40C
     - extracted layout
     - 1.11 to 1.12 ns
   * - settling_full_scale, 0 to 255 and back
     - 2.5 ns
     - 1.50 ns
     - ff_1v98_85C
     - extracted layout
     - 1.46 to 1.50 ns
   * - settling_400, stretch, 400 MS/s
     - 1.25 ns at tt
     - 1.44 ns, missed
     - tt_1v80_27C
     - extracted layout
     - tt only
   * - replica_phase_margin
     - 45 deg
     - 84.7 deg
     - ff_1v98_85C
     - schematic
     - 84.7 to 86.4 deg
   * - startup, from 90% supply to 1% of final
     - 5 us
     - 2.10 us
     - ss_1v62_m40C
     - extracted layout
     - 0.92 to 2.10 us
   * - dnl, 5 samples at each corner
     - 0.5 LSB
     - 0.205 LSB
     - ss_1v62_m40C sample 2
     - model
     - 0.062 to 0.205 LSB
   * - inl, 5 samples at each corner
     - 0.75 LSB
     - 0.151 LSB
     - ss_1v62_m40C sample 1
     - model
     - 0.083 to 0.151 LSB
   * - sfdr_19mhz, 18.95 MHz, 5 samples at each corner
     - 48 dBc
     - 60.3 dBc
     - ss_1v62_m40C sample 4
     - model
     - 60.3 to 67.0 dBc
   * - sfdr_90mhz, stretch, 90.04 MHz, 5 samples at each corner
     - 42 dBc
     - 55.8 dBc
     - tt_1v80_27C sample 4
     - model
     - 55.8 to 63.8 dBc
   * - agreement, 64-code ramp
     - 0.3 LSB
     - 0.0152 LSB
     - ff_1v98_85C
     - model against extracted layout
     - 0.0086 to 0.0152 LSB
   * - full_scale of the array alone (signoff/unit_array.toml)
     - 1.877 to 2.203 mA
     - 2.039 mA
     - ss_1v62_m40C
     - extracted array, schematic bias
     - 2.039 to 2.041 mA

"Extracted layout" means the extracted array with the schematic register, decoder and bias. The
agreement row compares the model's settled output, from its own DC states, with the settled
samples of the whole DAC at each corner without mismatch. The start-up bench feeds iref
through a PMOS mirror from avdd, whose output is 1 to 2% off 40 uA, and it compares the output
with its own reference: a 50 ns run on a steady supply from an initial point held at code 255.

Rows of the project's own
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Row
     - Limit
     - Result (worst)
     - Worst corner
     - Source
   * - cascode_headroom, xk - (Vds,cs + Vdsat,cas)
     - above 0 V
     - 0.195 V
     - ss_1v62_m40C
     - extracted layout
   * - startup_final_value
     - 0.99 to 1.01
     - 1.000
     - every corner
     - extracted layout
   * - unit_matching, sigma/mean of one unit, 30 samples
     - 1.3% at ss
     - 1.072%
     - ss_1v62_m40C
     - schematic
   * - load_triode_margin, replica load
     - above 0 V
     - 0.123 V
     - ss_1v62_m40C
     - schematic
   * - stage_swing, settled swing of the masters, clocked gates and buffers, each kind
     - 0.3 to 0.6 V
     - 0.395 V least, 0.518 V largest
     - ss_1v62_m40C, ff_1v98_85C
     - schematic stages, extracted array
   * - stage_triode_margin, least |Vgs| - |Vth| - |Vds| of a conducting load, each kind
     - above 0 V
     - 0.123 V
     - ss_1v62_m40C
     - schematic stages, extracted array
   * - stage_triode_margin_cold, the same at ff_1v98_85C run at -40 C
     - above 0 V
     - 0.016 V
     - ff_1v98_85C at -40 C
     - schematic stages, extracted array
   * - kick, move of Ip - In after the falling clock edge at held codes 0, 128 and 255
     - 1 uA
     - 0.72 uA
     - ss_1v62_m40C
     - extracted layout
   * - line_skew, full-scale steps
     - 40 ps
     - 15.6 ps
     - ss_1v62_m40C
     - extracted layout
   * - group_step_skew, every line, direction and kind of group step
     - 40 ps
     - 25.2 ps
     - ss_1v62_m40C
     - extracted layout
   * - gain_drift over 305 ns of activity
     - 0.1 LSB
     - 0.057 LSB
     - ss_1v62_m40C
     - extracted layout
   * - held_line_tt, held_line_ss, held_line_ff
     - 0.307, 0.267, 0.338 V
     - 0.447, 0.415, 0.478 V
     - one corner each
     - extracted layout
   * - dnl_systematic, DC states without mismatch
     - 0.05 LSB at ss
     - 0.0002 LSB
     - ss_1v62_m40C
     - model

line_skew is read on the full-scale steps, where both bits of every group move together.
group_step_skew is read on the steps bench, where every group steps through 0 1 0 2 0 3 2 3 1
3 0 on the whole clocked DAC, so a line also turns on a step of its lower bit alone and of its
upper bit alone. Its range over the corners is 19.6 to 25.2 ps. The model bench reads the same
delays on the whole clocked DAC at every mismatch sample, where they spread by 26.8 to 60.1 ps
over the fifteen samples (its line_skew_ps). dnl_systematic catches a gate that steers only
part of its segment, on a short bench.

The stage rows read the dac bench's settled states: the swing of every master, clocked gate
and buffer output pair, and the triode margin of each load that carries current. Their
ranges over the corners are 0.395 to 0.518 V and 0.123 to 0.191 V. The kick row's 1 uA is
half an LSB of a 10-bit DAC of the same full scale; its figure at each corner is in Settling.

Linearity
---------

The DNL and INL are untrimmed and use the endpoints over all 256 codes. The segment currents
come from 13 DC states of the decoder, the extracted array and the bias at each corner and
fixed-seed mismatch sample, so a gate that steers only part of its segment shows as well.
Five samples are run at each corner.

.. figure:: linearity.png

   DNL and INL of the sample with the largest DNL, from ``make plots`` (its run of
   ``signoff sim signoff/gasket_steer.toml model --corner CORNER`` is named in the title).

Spectra
-------

The SFDR rows come from the model. It builds the continuous differential output of a coherent
full-scale tone (97 and 461 cycles in 1024 samples, 18.95 and 90.04 MHz) at 32 points a period
from the segment currents, the output capacitance of each segment from .ac, a rise and a fall
delay for every line and kind of group step and the step shapes, both measured on the whole
clocked DAC, and the white noise estimate, and reads the largest spur from DC to fs/2. The
DC states and the clocked run are two decks. Within one mismatch sample the clocked run holds
the whole DAC's own draw, the one a transistor tone of the same seed holds, and the DC states
another draw (tone record, "What the transistor spectra show").

.. figure:: model_spectra.png

   Model spectra of the sample with the lowest SFDR at 18.95 MHz, from ``make plots``.

The model is checked against transistors outside CI by a tone record (doc/tone_record.rst,
``make tone-record``, written at commit 06f9e6c from runs on commit 231fd0a, whose cells,
benches and model are the same): a 256-sample coherent tone near 19 and 90 MHz on the whole
DAC, beside the model at the same corner and sample.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Tone record
     - Transistor SFDR
     - Model SFDR
     - Transistor minus model
   * - 19.53 MHz, tt_1v80_27C, ss_1v62_m40C, ff_1v98_85C
     - 61.9 to 62.1 dBc
     - 61.4 to 61.8 dBc
     - +0.1 to +0.7 dB
   * - 89.84 MHz, the same three corners
     - 59.3 to 59.4 dBc
     - 59.1 to 59.4 dBc
     - 0.0 to +0.3 dB
   * - 19.53 MHz, two mismatch samples at each of ss_1v62_m40C and ff_1v98_85C
     - 61.8 to 62.3 dBc
     - 61.3 to 62.1 dBc
     - -0.4 to +1.1 dB

Every transistor tone is set by a spur of the 8-bit codes, except one sample at ff_1v98_85C set
by H5 at -61.8 dBc, and the same codes on an ideal DAC give 61.6 and 58.6 dBc. The harmonics
show more than the SFDR figures do. At 19.53 MHz the transistors' H5 is -63.7 to -64.2 dBc where
the model gives -67.6 to -70.3 dBc, and at 89.84 MHz their H3 is -59.9 to -61.7 dBc where the
model gives -73.8 to -91.3 dBc. The sel crossings of the tone at tt_1v80_27C lie within 3.9 ps of
the model's delay table, so the model reads the line timing of the whole clocked DAC, and the
difference lies in the shape of each line's current step, which the model takes from the
full-scale steps. On a 1024-sample tone, where the code spurs lie lower, these harmonics would
set the transistor SFDR about 3 dB under the model's 66.8 dBc at 18.95 MHz and 2 to 4 dB under
its 63.5 to 63.8 dBc near 90 MHz, all without mismatch. That is an estimate from the 256-sample
records, since no 1024-sample transistor tone was run. The limits are 48 and 42 dBc.

.. figure:: tone_spectra.png

   Transistor and model spectra of the tone record's runs without mismatch, drawn by ``make plots``
   (doc/tone_record.rst).

Settling
--------

.. figure:: settling.png

   Differential output of the settling bench at tt_1v80_27C, codes 0 0 127 128 128 127 128 0
   255 255 0 255 0 at 200 MS/s, from ``signoff sim signoff/gasket_steer.toml settling --corner
   tt_1v80_27C`` on commit 603ddd9 (drawn by doc/plots.py, as in ``make plots``).

The settling bench runs the codes above at 200 MS/s and once more at 400 MS/s. The settled
level of each period is the output 0.2 ns before the next rising edge, and the settling time
runs from the rising clock edge's 50% point to the last exit from half an LSB around it.

The midscale glitch area is read on the 127 to 128 and 128 to 127 steps, on vdiff = 50 ohm x
(Ip - In). The ideal step goes from the settled level before the launching edge to the
settled level after it, and stands at the first crossing of their midpoint after the edge.
vdiff minus that step is integrated from the launching edge to the next settled sample. The
net area is the signed integral and the absolute area the integral of its magnitude; each
is the larger of the two steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Net glitch area
     - Absolute glitch area
     - Kick
   * - tt_1v80_27C
     - 0.569 pV s
     - 0.889 pV s
     - 0.59 uA
   * - ss_1v62_m40C
     - 0.496 pV s
     - 1.019 pV s
     - 0.72 uA
   * - ff_1v98_85C
     - 0.643 pV s
     - 0.927 pV s
     - 0.68 uA

The kick is the largest move of Ip - In from the falling clock edge to the next rising edge,
over the periods that hold code 0, 128 or 255. The glitch areas are printed by the settling
bench and hold no row.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figures are estimates. The model bench runs .noise on the decoder, the extracted array and the
bias at code 128 with noiseless loads, and the model adds the white part as current noise with a
fixed seed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output current noise, white part (estimate)
     - SNR from DC to fs/2, full-scale sine (estimate)
   * - tt_1v80_27C
     - 18.8 to 18.9 pA/sqrt(Hz)
     - 77.5 to 77.6 dB
   * - ss_1v62_m40C
     - 17.5 to 17.7 pA/sqrt(Hz)
     - 78.0 to 78.1 dB
   * - ff_1v98_85C
     - 20.0 to 20.1 pA/sqrt(Hz)
     - 77.0 to 77.1 dB

The ranges are over the five mismatch samples of the CI run.

Area and power
--------------

The drawn unit array is 114.80 x 133.68 um, 15,346 um2 (the lvs figure unit_array.area_um2),
with 2,139 fF of extracted wiring. It holds the 255 units, a ring of dummies and the twelve
switch pairs, and it passes the kit's KLayout DRC deck, Magic's full rules and LVS. psdm and
nsdm enclose every tap and diffusion by at least 0.125 um (the kit's rules psd.5a and nsd.5a),
which that deck does not hold and layout/implant_enclosure.py checks in ``make gds``: it counted
0 pieces short of that in the whole ``.ci/run`` on a clean clone of commit 8eb360a. The layout
script prints a worst avss drop of 65.2 uV between unit sources at full scale. The register,
the decoder and the bias are not drawn, so the area of the whole IP is not known.

The supply power at tt_1v80_27C and 200 MS/s is 15.38 mW, measured over whole periods of the
dac bench with the loads and the reference returned to the one supply. The 2.04 mA of output
current through the loads is about 3.7 mW of it.

Layout
------

.. figure:: layout.png

   The unit array (``make doc/layout.png``): 16 x 16 units in common centroid inside a ring of
   dummies, the switch row along the output edge, and the avss mesh in met3 and met4.

Open items
----------

Every row of the specification is met except the 400 MS/s stretch row settling_400, which
gates nothing: the avdd/4 stages of commit 840d3ba (design notes, "Every stage at avdd/4")
slowed its full-scale step from 1.19 ns (commit adc20bd) to 1.44 ns, against 1.25 ns.
``signoff/pending`` lists that stretch row and the 10-bit version's open items: its
full-scale settling row, missed (3.00 to 3.10 ns against 2.5 ns, README, "The 10-bit
version"), and its model rows, drawn array and their faults, not built yet. This datasheet
covers the 8-bit DAC; the 10-bit version's datasheet comes with its model and drawn array. The model meets the transistor tones within 1.1 dB of SFDR at the three
corners and four mismatch samples, but it does not yet carry the transistors' H5 at 19.53 MHz
and H3 at 89.84 MHz, which come from the shape of each line's current step (Spectra). Within a
mismatch sample the model's segment currents are another draw than its timing.
