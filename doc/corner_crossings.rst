Corner crossings
================

Besides the three sign-off corners, each block's shortest bench was run once at the crossings
that the supply and temperature ranges allow, and the bias loop once with its passives at the
opposite extreme to its transistors. The runs were made outside CI with ``signoff sim
signoff/gasket_steer.toml BENCH --corner CORNER --at PARAMETER=VALUE``. The dac bench covers
the register, the decoder and the array, steps and settling cover the whole signal path, and
replica_loop covers the bias block and ota5.

The 10-bit DAC
--------------

These runs were made on the 10-bit cells of commit 8b7c16a, on the schematic with the
array's estimated wire loads. settling10 covers the rotator, the register, the decoder, the
array and the bias on the whole signal path, and replica_loop10 covers bias10 and ota5. Each
crossing was one ``signoff sim signoff/gasket_steer10.toml settling10 replica_loop10 --corner
CORNER --at PARAMETER=VALUE -j 1`` run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settling10 (midscale / full scale, line skew, hazard_v, kick)
     - replica_loop10 (phase margin, load triode margin)
   * - ss, 1.98 V, -40 C (``--corner ss_1v62_m40C --at vdd=1.98``)
     - 2.27 / 3.00 ns, 15.4 ps, 0.492 V, 0.88 uA
     - 81.8 deg, 0.050 V
   * - ss, 1.62 V, 85 C (``--corner ss_1v62_m40C --at temp=85``)
     - 2.58 / 4.03 ns, 14.4 ps, 0.410 V, 1.19 uA
     - 90.1 deg, 0.277 V
   * - ff, 1.62 V, 85 C (``--corner ff_1v98_85C --at vdd=1.62``)
     - 2.49 / 3.89 ns, 16.9 ps, 0.402 V, 1.34 uA
     - 88.4 deg, 0.269 V
   * - ff, 1.98 V, -40 C (``--corner ff_1v98_85C --at temp=-40``)
     - not measured: the operating point did not finish (dynamic gmin stepping failed, and true gmin stepping had not ended when the bench's 60 minutes ran out, on a machine shared with a CI run)
     - 81.0 deg, 0.022 V

At the two hot, low-supply crossings the 10-bit DAC misses three of its rows. The kick is
1.19 and 1.34 uA against 1 uA, at held code 0 (1.19 uA when slow) and code 1023 (1.34 uA when
fast), where the 8-bit DAC's kick at the same crossings stays at 0.53 to 0.63 uA against its
own band. Full-scale settling, already missed at the corners, is 4.03 and 3.89 ns, and
midscale settling is 2.58 ns when slow and hot, against 2.5 ns. The specification's ranges
allow these points, which lie outside the three sign-off corners, so no row judges them, and
they are recorded here as open. The line skew stays within 17 ps and the held lines within
0.40 to 0.49 V at the three crossings that ran, and the replica loop keeps 81 deg or more at
all four, with its load's triode margin down to 50 mV when slow and cold at high supply and
22 mV when fast and cold. The settling run at ff, 1.98 V, -40 C was not repeated. At that
crossing the 8-bit benches once found gmin stepping landing on balanced gates (design notes,
"Balanced gates at the initial point"), which the first-code .ic lines mended; whether the
10-bit run needs more of the same is not known.

Every stage at avdd/4
---------------------

These runs were made on the cells of the commit that carries this section, in which every
CML stage swings avdd/4 with its loads in triode, the clocked gate's hold half copies its
track half and the buffers have a tail line of their own, with the drawn array's
extraction in the benches. Each crossing was one ``signoff sim signoff/gasket_steer.toml dac
settling steps replica_loop --corner CORNER --at PARAMETER=VALUE`` run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dac (code errors, full scale, sel swing, least stage triode margin, gain drift)
     - settling (midscale / full scale, line skew, hazard_v, kick)
     - steps (group_step_skew)
     - replica_loop
   * - ss, 1.98 V, -40 C (``--corner ss_1v62_m40C --at vdd=1.98``)
     - 0, 2.041 mA, 0.500 V, 0.050 V, 0.058 LSB
     - 1.25 / 1.40 ns, 13.4 ps, 0.491 V, 0.84 uA
     - 22.9 ps
     - 81.7 deg, triode margin 0.050 V, OTA input 0.47 V
   * - ss, 1.62 V, 85 C (``--corner ss_1v62_m40C --at temp=85``)
     - 0, 2.039 mA, 0.418 V, 0.278 V, 0.071 LSB
     - 1.21 / 1.59 ns, 14.9 ps, 0.409 V, 0.63 uA
     - 35.9 ps
     - 90.0 deg, triode margin 0.277 V, OTA input 0.26 V
   * - ff, 1.62 V, 85 C (``--corner ff_1v98_85C --at vdd=1.62``)
     - 0, 2.040 mA, 0.409 V, 0.268 V, 0.069 LSB
     - 1.13 / 1.51 ns, 17.1 ps, 0.401 V, 0.53 uA
     - 26.4 ps
     - 88.3 deg, triode margin 0.269 V, OTA input 0.29 V
   * - ff, 1.98 V, -40 C (``--corner ff_1v98_85C --at temp=-40``)
     - 0, 2.042 mA, 0.496 V, 0.016 V, 0.056 LSB
     - 1.20 / 1.37 ns, 11.3 ps, 0.486 V, 0.98 uA
     - 19.7 ps
     - 80.9 deg, triode margin 0.022 V, OTA input 0.51 V

Every row holds at every crossing, and the clocked gate keeps its state at ss, 1.62 V, 85 C
(no code error, held lines at 0.409 V). The stage swings stay between 0.385 and 0.514 V. The
400 MS/s stretch figure misses 1.25 ns at every crossing (1.34 to 1.56 ns), as it does at
tt_1v80_27C. The power at ss, 1.98 V, -40 C is 17.45 mW; the power row is judged at
tt_1v80_27C only.

Three margins are thin. The cascode margin is 60 mV when slow and hot at low supply. When fast
and cold at high supply the loads' triode margin is 16 mV (the clocked gate's) to 22 mV (the
replica's), and the kick is 0.98 uA against the 1 uA of the kick row. With the first gate
loads of this version (W 3.65 um) the gate's margin there was -0.013 V (design notes, "Clocked
gate load out of triode when fast and cold"). The loads were mended, and the row
stage_triode_margin_cold now holds that crossing in CI. The kick is held at the three
sign-off corners only.

Clocked decoder
---------------

These runs were made on the decoder that decodes in the register's slave stage (clocked
cml_gate and cml_buffer for every line), with the cells of commit 207fc43 and the drawn
array's extraction in the benches. The
dac run at ff, 1.98 V, -40 C was made with the latch outputs held at the first code for the
initial point (benches/first_code.spice, see the design notes); the other dac runs were made
just before that file was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dac
     - settling (midscale / full scale, line skew, hazard_v)
     - steps (group_step_skew)
     - replica_loop
   * - ss, 1.98 V, -40 C (``--corner ss_1v62_m40C --at vdd=1.98``)
     - 0 code errors, 2.041 mA, swing 0.503 to 0.504 V, cascode margin 0.494 V, gain drift
       0.045 LSB
     - 1.15 / 1.15 ns, 12.4 ps, 0.489 V
     - 18.1 ps
     - 79.0 deg, triode margin 0.049 V, OTA input 0.47 V
   * - ss, 1.62 V, 85 C (``--corner ss_1v62_m40C --at temp=85``)
     - 0 code errors, 2.039 mA, swing 0.424 to 0.425 V, cascode margin 0.062 V, gain drift
       0.050 LSB
     - 1.03 / 1.29 ns, 12.2 ps, 0.410 V
     - 18.3 ps
     - 89.7 deg, triode margin 0.272 V, OTA input 0.26 V
   * - ff, 1.62 V, 85 C (``--corner ff_1v98_85C --at vdd=1.62``)
     - 0 code errors, 2.040 mA, swing 0.414 V, cascode margin 0.172 V, gain drift 0.033 LSB
     - 0.96 / 1.23 ns, 11.5 ps, 0.402 V
     - 16.0 ps
     - 87.8 deg, triode margin 0.266 V, OTA input 0.29 V
   * - ff, 1.98 V, -40 C (``--corner ff_1v98_85C --at temp=-40``)
     - 0 code errors, 2.042 mA, swing 0.498 to 0.500 V, cascode margin 0.611 V, gain drift
       0.042 LSB
     - 1.09 / 1.12 ns, 11.1 ps, 0.484 V
     - 18.1 ps
     - 79.4 deg, triode margin 0.021 V, OTA input 0.51 V
   * - ff transistors, high resistors and capacitors, 1.98 V, 85 C
     - not run
     - not run
     - not run
     - 85.2 deg, triode margin 0.189 V
   * - ss transistors, low resistors and capacitors, 1.62 V, -40 C
     - not run
     - not run
     - not run
     - 84.6 deg, triode margin 0.120 V

The passive crossings are copies of the replica_loop decks of ``--corner ff_1v98_85C`` and
``--corner ss_1v62_m40C``, run with ngspice alone, in which the kit's resistor and capacitor
parameter files of the opposite extreme replace the corner's own.

Every row holds at every crossing. The held lines now reach 0.410 V at ss, 1.62 V, 85 C and
0.402 V at ff, 1.62 V, 85 C, against the 0.347 V and 0.340 V that steer 99.9% of a 64-unit
segment there, so the held-line case that stood open on the previous decoder is met. The
stretch figure at 400 MS/s is met at every crossing but ss, 1.62 V, 85 C (1.27 ns against
1.25 ns), and that row is judged at tt_1v80_27C only. The two thin margins are where they
were. The cascode margin is 62 mV when slow and hot at low supply, and the load's triode
margin is 21 mV when fast and cold at high supply. Both stay positive.

Previous decoder
----------------

The tables below come from the decoder of eight slave latches and twelve unclocked gates, up
to commit 8b3aa4f. The first comes from the first circuit on the schematic, where every row
held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dac
     - settling (midscale / full scale)
     - replica_loop
   * - ss, 1.98 V, -40 C
     - 0 code errors, 2.045 mA, swing 0.501 to 0.509 V, 14.8 mW, cascode margin 0.472 V
     - 1.43 / 1.54 ns
     - 81.4 deg, triode margin 0.048 V, OTA input 0.47 V
   * - ss, 1.62 V, 85 C
     - 0 code errors, 2.039 mA, swing 0.407 to 0.422 V, cascode margin 0.052 V
     - 1.62 / 1.83 ns
     - 89.8 deg, triode margin 0.272 V, OTA input 0.26 V
   * - ff, 1.62 V, 85 C
     - 0 code errors, 2.042 mA, swing 0.401 to 0.414 V, cascode margin 0.154 V
     - 1.57 / 1.79 ns
     - 88.2 deg, triode margin 0.266 V, OTA input 0.29 V
   * - ff, 1.98 V, -40 C
     - 0 code errors, 2.045 mA, swing 0.496 to 0.501 V, cascode margin 0.584 V
     - 1.40 / 1.50 ns
     - 80.5 deg, triode margin 0.021 V, OTA input 0.51 V
   * - ff transistors, high resistors and capacitors, 1.98 V, 85 C
     - not run
     - not run
     - 85.7 deg, triode margin 0.190 V
   * - ss transistors, low resistors and capacitors, 1.62 V, -40 C
     - not run
     - not run
     - 84.8 deg, triode margin 0.121 V

Two margins are thin. The cascode margin falls to 52 mV when slow and hot at low supply, where
the switch threshold is lowest relative to the cascode's needs, and the load's triode margin
falls to 21 mV when fast and cold at high supply, where vload is high. Both stay positive. The
cascode margin is held by the cascode_headroom row and the triode margin by the
load_triode_margin row, both at the three sign-off corners only.

Settling on the extracted array, previous decoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the gate repairs and with the drawn array's Magic extraction in the bench, the settling
bench was run once at each supply and temperature crossing, outside CI, with ``signoff sim
signoff/gasket_steer.toml settling --corner CORNER --at PARAMETER=VALUE`` on the commit that
also carries this section.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Midscale (ns)
     - Full scale (ns)
     - Line skew (ps)
     - hazard_v (V)
   * - ss, 1.98 V, -40 C (``--corner ss_1v62_m40C --at vdd=1.98``)
     - 1.54
     - 1.68
     - 15.4
     - 0.357
   * - ss, 1.62 V, 85 C (``--corner ss_1v62_m40C --at temp=85``)
     - 1.23
     - 1.82
     - 5.1
     - 0.270
   * - ff, 1.62 V, 85 C (``--corner ff_1v98_85C --at vdd=1.62``)
     - 1.18
     - 1.78
     - 19.1
     - 0.272
   * - ff, 1.98 V, -40 C (``--corner ff_1v98_85C --at temp=-40``)
     - 1.50
     - 1.68
     - 25.5
     - 0.376

Both settling figures and the line skew hold at every crossing. The held-line margin does
not hold at the two hot, low-supply crossings. There a 64-unit switch pair needs 0.347 V
(ss) and 0.340 V (ff) of sel difference to steer 99.9% of its segment, from the same DC sweep
as the held_line rows, and the held lines reach only 0.270 and 0.272 V, which still steers
more than 99%. The low supply gives the smallest swing and the heat the softest switches. Three
attempts at a fix are recorded in doc/attempts (held_line_crossings-1 to -3), and none was
adopted, and the case stood in ``signoff/pending`` with its best figure until the clocked
decoder met it (see above). The full-steering voltage was not swept at the two cold, high-supply
crossings, where hazard_v is highest.
