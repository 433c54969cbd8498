.. ---------------------------------------------------------------------------
.. crossings.rst : block and filter figures at the corner crossings
.. ---------------------------------------------------------------------------

============================
lowifpole corner crossings
============================

The blocks of lowifpole are simulated one at a time, each loaded as in the
filter, together with the whole filter's ``ac`` and ``cmloop`` benches. The
run covers tt, the two corners of the locked limits and the crossings of their
ranges: supply against temperature, temperature alone, passives against
transistors and the two ends of the trim range.

1. Benches
==========

Every block has its own testbench, a plain ngspice deck under ``benches/``.
The table below lists the benches of the crossing run.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30

   * - Bench
     - Drive and load
     - Figures
   * - ``bias``
     - ``lowifpole_bias`` from the 2 uA reference, codes 0 to 31. A kit
       ``sg13_lv_pmos`` of pole 2's M_IN size (w=42u l=2u ng=21) takes its
       gate from vbp, with its drain held at 0.34 V.
     - M_IN current at code 16 (uA), the 15 to 16 step and the smallest step,
       both in units of the mean step from code 0 to 31 (LSB)
   * - ``pole1``
     - ``lowifpole_pole1`` biased by the bias block at code 16, rotation
       closed as in the top level. Positive sequence, 1 V differential a
       channel, 5 kOhm a pin at 0.6 V. Pole 2, the buffer and the 1 pF ADC
       loads follow it.
     - f_p (MHz), Q, peak gain (dB), node level (V)
   * - ``pole2``
     - ``lowifpole_pole2`` as pole 1, its inputs at 0.34 V, with the buffer
       and the 1 pF loads behind it.
     - as ``pole1``
   * - ``buffer``
     - ``lowifpole_buffer`` driven at 0.34 V through 15 kOhm, as from a pole
       node, vbn_buf from the bias block, 1 pF on every output.
     - gain at 2 MHz (dB), high-pass and low-pass corners, output common mode
       (V), VDS over VDsat of the I+ follower and of its sink (V)
   * - ``ac``
     - whole filter, trimmed from one sweep at code 16, then swept in both
       sequences
     - f0, bw, irr, rej5 and gain after trim, f0 at code 16, the trim code
   * - ``cmloop``
     - whole filter, each pole's common-mode loop broken at cip and cin, codes
       0 to 31
     - worst loop gain of each pole

The pole benches take H+ = (V_I + j V_Q)/2 of the pole's differential nodes,
per volt of differential input. f_p is the frequency of the peak of \|H+\| and
Q is f_p over the -3 dB width of \|H+\|. A pole bench leaves its figures out,
and writes a line starting with ``failed:`` to its log, when a pair has
latched (its + and - nodes more than 10 mV apart), when the phase of H+ rises
through the band, or when the response peaks on negative frequencies. The
phase test is needed because a pole in the right half plane still shows an
ordinary magnitude.

One bench is run at one corner while designing with
``signoff sim crossings/lowifpole_crossings.toml pole1 --corner tt
--schematic``. The configuration is kept out of ``signoff/`` because CI runs
every configuration there whole, and ``make test`` does not run it.

The run is nominal. No mismatch sample was drawn, the transient and noise
benches were not run at the crossings, and pole 2 is simulated from its
schematic, not from its extraction.

2. Figures at the crossings
===========================

.. begin generated figures

The run of 2026-12-22 simulated the schematic (transistor netlists with
estimated wire loads, no layout). It was made by ``make crossings``, which
runs the following command from the project's root.

::

    signoff sim crossings/lowifpole_crossings.toml bias pole1 pole2 buffer ac cmloop --schematic -j 3 --out build/crossings

The corners are those of ``crossings/lowifpole_crossings.toml``, given in the
table below.

==============  =======  =======  ========  ===  ===  ===
Corner          Process  vdd (V)  temp (C)  res  cap  hbt
==============  =======  =======  ========  ===  ===  ===
tt              tt       1.20     27        typ  typ  typ
slow_cold       ss       1.08     -40       wcs  wcs  wcs
fast_hot        ff       1.32     85        bcs  bcs  bcs
fast_hot_1v08   ff       1.08     85        bcs  bcs  bcs
slow_cold_1v32  ss       1.32     -40       wcs  wcs  wcs
tt_cold         tt       1.20     -40       typ  typ  typ
tt_hot          tt       1.20     85        typ  typ  typ
slow_cold_bcs   ss       1.08     -40       bcs  bcs  typ
fast_hot_wcs    ff       1.32     85        wcs  wcs  typ
slow_hot_wcs    ss       1.08     85        wcs  wcs  typ
fast_cold_bcs   ff       1.32     -40       bcs  bcs  typ
==============  =======  =======  ========  ===  ===  ===

The table below gives every figure at every corner. The block figures are
taken at the reset code 16, and the filter figures after the trim at that
corner.

===================================  =====  =========  ========  =============  ==============  =======  ======  =============  ============  ============  =============
Figure                               tt     slow_cold  fast_hot  fast_hot_1v08  slow_cold_1v32  tt_cold  tt_hot  slow_cold_bcs  fast_hot_wcs  slow_hot_wcs  fast_cold_bcs
===================================  =====  =========  ========  =============  ==============  =======  ======  =============  ============  ============  =============
bias: M_IN current at code 16 (uA)   10.91  10.72      11.14     10.98          10.92           10.90    10.95   10.72          11.14         10.78         11.07
bias: step 15 to 16 (LSB)            1.000  1.000      1.000     1.000          1.000           1.000    1.000   1.000          1.000         1.000         0.999
bias: smallest step (LSB)            0.996  0.997      0.996     0.996          0.996           0.996    0.996   0.997          0.996         0.997         0.995
pole1: f_p (MHz)                     1.699  1.849      1.623     1.608          1.872           2.071    1.441   2.202          1.363         1.292         2.341
pole1: Q                             2.07   2.07       2.01      2.00           2.09            2.13     2.00    2.05           2.04          1.98          2.18
pole1: peak gain (dB)                18.4   18.3       18.4      18.3           18.4            18.2     18.5    17.8           18.9          18.6          18.2
pole1: node level (V)                0.344  0.411      0.280     0.278          0.412           0.368    0.321   0.411          0.280         0.364         0.327
pole2: f_p (MHz)                     2.463  2.632      2.391     2.368          2.666           2.999    2.091   3.187          1.976         1.849         3.450
pole2: Q                             2.71   2.74       2.57      2.53           2.79            2.81     2.59    2.66           2.68          2.59          2.86
pole2: peak gain (dB)                20.3   20.4       20.0      19.8           20.6            20.2     20.4    19.8           20.7          20.7          20.0
pole2: node level (V)                0.345  0.411      0.283     0.282          0.412           0.369    0.323   0.411          0.283         0.366         0.328
buffer: gain at 2 MHz (dB)           -1.71  -1.60      -1.83     -1.91          -1.52           -1.60    -1.81   -1.71          -1.70         -1.81         -1.61
buffer: high-pass corner (kHz)       97     61         163       162            61              84       111     123            81            81            123
buffer: low-pass corner (MHz)        28.1   31.1       26.1      25.3           32.8            33.3     24.6    31.2           25.9          23.2          35.6
buffer: output common mode (V)       0.614  0.450      0.775     0.593          0.631           0.583    0.643   0.450          0.775         0.511         0.715
buffer: sink VDS over VDsat (V)      0.467  0.332      0.601     0.419          0.513           0.464    0.469   0.332          0.601         0.338         0.596
buffer: follower VDS over VDsat (V)  0.459  0.530      0.395     0.337          0.589           0.515    0.408   0.531          0.394         0.423         0.501
filter: f0 at code 16 (MHz)          2.042  2.207      1.959     1.937          2.238           2.491    1.731   2.642          1.639         1.544         2.837
filter: trim code                    15     11         17        18             11              7        24      5              28            31            2
filter: f0 after trim (MHz)          2.002  1.982      1.996     2.010          2.010           2.021    1.986   2.019          1.988         1.956         1.967
filter: bw after trim (MHz)          1.024  0.972      1.056     1.062          0.986           1.020    1.025   1.018          1.023         0.986         1.023
filter: irr (dB)                     33.8   34.2       33.2      33.1           34.2            34.0     33.6    33.4           33.9          33.9          34.0
filter: rej5 (dB)                    28.5   29.2       27.8      27.5           28.9            28.5     28.4    27.9           28.8          29.2          28.9
filter: gain at 2 MHz (dB)           32.1   32.5       31.6      31.4           32.8            31.9     32.5    31.2           33.1          33.1          31.1
filter: CM loop pole 1, worst code   0.531  0.519      0.536     0.534          0.521           0.529    0.530   0.519          0.536         0.523         0.540
filter: CM loop pole 2, worst code   0.596  0.560      0.617     0.615          0.562           0.584    0.601   0.560          0.617         0.585         0.608
===================================  =====  =========  ========  =============  ==============  =======  ======  =============  ============  ============  =============

Every bench printed every figure at every corner.

.. end generated figures

3. Behaviour of the blocks
==========================

The notes below read the run of 2026-12-22. ``make crossings`` rewrites only
section 2, so they must be checked against a new run.

3.1 Bias DAC
------------

The DAC is monotonic at every crossing. The smallest step is 0.995 LSB (at
fast_cold_bcs) and the 15 to 16 step lies between 0.999 and 1.000 LSB. The
current of pole 2's M_IN at code 16 lies between 10.72 uA (slow_cold) and
11.14 uA (fast_hot), against 10.5 uA in the plan. These steps carry no
mismatch, which the bench does not draw.

3.2 Poles
---------

Neither pole latched, grew or moved to negative frequencies at any crossing.
Both poles miss their planned Q at every corner, pole 2 by more.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16

   * - Pole
     - planned f_p, Q
     - f_p, Q at tt
     - Q over the crossings
     - f_p at code 16 over the crossings
   * - 1
     - 1.646 MHz, 2.33
     - 1.699 MHz, 2.07
     - 1.98 (slow_hot_wcs) to 2.18 (fast_cold_bcs)
     - 1.292 to 2.341 MHz
   * - 2
     - 2.354 MHz, 3.33
     - 2.463 MHz, 2.71
     - 2.53 (fast_hot_1v08) to 2.86 (fast_cold_bcs)
     - 1.849 to 3.450 MHz

The pole 1 bench reads the same response as pole 1's nodes inside the whole
filter at tt (1.699 MHz and Q 2.07 in both), so the shortfall belongs to the
cells and not to the bench. The filter still meets its bandwidth at every
crossing (0.972 to 1.062 MHz after trim). The ratio of the two f_p stays
between 1.42 and 1.47 (planned 1.43), so the trim moves both poles together.
The nodes sit between 0.278 V (fast_hot_1v08) and 0.412 V (slow_cold_1v32),
which leaves M_IN at least 0.67 V (slow_cold). The common-mode loops read 0.519
to 0.540 for pole 1 and 0.560 to 0.617 for pole 2, highest at fast_hot and
fast_hot_wcs, under the limit of 0.7 everywhere.

3.3 Buffer
----------

The followers work at every crossing. The gain at 2 MHz is -1.52 to -1.91 dB
and the low-pass corner 23.2 MHz (slow_hot_wcs) or more. The high-pass corner
spreads from 61 kHz (slow_cold, slow_cold_1v32) to 163 kHz (fast_hot,
fast_hot_1v08) with the rhigh gate resistors, around 97 kHz at tt. The output
common mode runs from 0.450 V (slow_cold) to 0.775 V (fast_hot). The sink
keeps at least 0.332 V over VDsat (slow_cold) and the follower at least
0.337 V (fast_hot_1v08), so neither runs out of headroom.

3.4 Whole filter and trim
-------------------------

After trim, f0 lies between 1.956 and 2.021 MHz, bw between 0.972 and
1.062 MHz and rej5 between 27.5 and 29.2 dB at every crossing, inside the
limits of the locked rows. f0 at code 16 spans 1.544 MHz (slow_hot_wcs) to
2.837 MHz (fast_cold_bcs). At slow_hot_wcs the trim asked for code 32 and
took 31, because the trim clamps its code to 0..31 without a message, so the
bench did not fail there. f0 came to 1.956 MHz, 2.2 % low. At fast_cold_bcs
the trim picked code 2, two codes from the end of the range.
