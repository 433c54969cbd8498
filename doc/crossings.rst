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
       ``sg13_lv_pmos`` of pole 2's M_IN size (w=35.805u l=2u ng=21) takes its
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

The run is nominal. No mismatch sample was drawn, and the transient and noise
benches were not run at the crossings. Pole 2 is simulated from its
capacitance extraction, through its layout key in the configuration, and the
other blocks from their schematics.

2. Figures at the crossings
===========================

.. begin generated figures

The run of 2026-12-23 simulated lowifpole_pole2 from its capacitance
extraction and lowifpole_bias, lowifpole_pole1, lowifpole_buffer from their
schematics, with estimated wire loads. It was made by ``make crossings``,
which runs the following command from the project's root.

::

    signoff sim crossings/lowifpole_crossings.toml bias pole1 pole2 buffer ac cmloop -j 3 --out build/crossings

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
bias: M_IN current at code 16 (uA)   10.40  10.13      10.64     10.51          10.36           10.40    10.41   10.13          10.64         10.22         10.67
bias: step 15 to 16 (LSB)            1.000  1.000      0.999     0.999          1.000           0.999    1.000   1.000          0.999         1.000         0.999
bias: smallest step (LSB)            0.996  0.997      0.995     0.995          0.996           0.995    0.996   0.997          0.995         0.997         0.994
pole1: f_p (MHz)                     1.765  1.944      1.662     1.651          1.968           2.175    1.487   2.291          1.411         1.340         2.447
pole1: Q                             2.30   2.25       2.28      2.27           2.27            2.36     2.23    2.24           2.29          2.17          2.47
pole1: peak gain (dB)                14.7   14.5       14.6      14.5           14.5            14.3     14.9    13.7           15.4          15.1          14.1
pole1: node level (V)                0.307  0.374      0.242     0.242          0.375           0.335    0.280   0.374          0.242         0.319         0.298
pole2: f_p (MHz)                     2.535  2.770      2.410     2.391          2.810           3.120    2.137   3.306          2.021         1.912         3.541
pole2: Q                             3.36   3.45       3.13      3.09           3.50            3.55     3.15    3.37           3.25          3.14          3.64
pole2: peak gain (dB)                21.3   21.3       20.9      20.8           21.5            21.3     21.2    20.7           21.6          21.4          21.1
pole2: node level (V)                0.321  0.387      0.258     0.257          0.388           0.347    0.296   0.387          0.258         0.336         0.309
buffer: gain at 2 MHz (dB)           -1.71  -1.60      -1.83     -1.91          -1.52           -1.60    -1.81   -1.71          -1.71         -1.81         -1.61
buffer: high-pass corner (kHz)       97     61         163       162            61              84       111     123            81            81            123
buffer: low-pass corner (MHz)        27.9   30.8       25.8      25.1           32.6            33.1     24.4    30.9           25.7          23.1          35.5
buffer: output common mode (V)       0.613  0.450      0.773     0.591          0.631           0.582    0.642   0.449          0.774         0.510         0.714
buffer: sink VDS over VDsat (V)      0.467  0.333      0.600     0.418          0.513           0.464    0.469   0.332          0.601         0.337         0.595
buffer: follower VDS over VDsat (V)  0.460  0.531      0.396     0.338          0.589           0.515    0.409   0.532          0.395         0.424         0.502
filter: f0 at code 16 (MHz)          2.137  2.356      2.009     1.992          2.389           2.639    1.795   2.788          1.702         1.616         2.976
filter: trim code                    13     9          16        16             8               5        22      3              25            29            1
filter: f0 after trim (MHz)          2.009  2.017      2.009     1.992          1.994           2.025    1.996   2.004          1.979         1.994         1.996
filter: bw after trim (MHz)          1.001  0.983      1.019     1.007          0.976           0.998    0.998   1.002          0.982         0.984         0.996
filter: irr (dB)                     35.4   35.5       34.9      34.9           35.7            35.6     35.2    34.9           35.6          35.4          35.8
filter: rej5 (dB)                    30.3   30.5       29.6      29.8           30.8            30.4     30.2    29.9           30.8          30.5          30.7
filter: gain at 2 MHz (dB)           28.2   28.4       27.7      27.5           28.6            27.9     28.6    26.9           29.3          29.3          27.3
filter: CM loop pole 1, worst code   0.542  0.527      0.549     0.548          0.528           0.540    0.541   0.527          0.549         0.533         0.553
filter: CM loop pole 2, worst code   0.640  0.630      0.641     0.640          0.633           0.640    0.637   0.630          0.641         0.631         0.652
===================================  =====  =========  ========  =============  ==============  =======  ======  =============  ============  ============  =============

Every bench printed every figure at every corner.

.. end generated figures

3. Behaviour of the blocks
==========================

The notes below read the run of 2026-12-23 in section 2, made on the resized
poles with pole 2 from the extraction of its redrawn cell. ``make crossings``
rewrites only section 2, so they must be checked against a new run.

3.1 Bias DAC
------------

The DAC is monotonic at every crossing. The smallest step is 0.994 LSB (at
fast_cold_bcs) and the 15 to 16 step lies between 0.999 and 1.000 LSB. The
current of pole 2's M_IN at code 16 lies between 10.13 uA (slow_cold) and
10.67 uA (fast_cold_bcs). These steps carry no mismatch, which the bench does
not draw.

3.2 Poles
---------

Neither pole latched, grew or moved to negative frequencies at any crossing.
Both poles now sit near their planned Q.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16

   * - Pole
     - planned f_p, Q
     - f_p, Q at tt, code 16
     - Q over the crossings
   * - 1
     - 1.646 MHz, 2.33
     - 1.765 MHz, 2.30
     - 2.17 (slow_hot_wcs) to 2.47 (fast_cold_bcs)
   * - 2
     - 2.354 MHz, 3.33
     - 2.535 MHz, 3.36
     - 3.09 (fast_hot_1v08) to 3.64 (fast_cold_bcs)

The ratio of the two f_p stays between 1.43 and 1.45, so the trim moves both
poles together. The nodes sit between 0.242 V (fast_hot, fast_hot_1v08 and
fast_hot_wcs) and 0.388 V (slow_cold_1v32). The common-mode loops read 0.527
to 0.553 for pole 1 and 0.630 to 0.652 for pole 2, highest at fast_cold_bcs,
under the limit of 0.7 everywhere.

3.3 Buffer
----------

The followers work at every crossing. The gain at 2 MHz is -1.52 to -1.91 dB
and the low-pass corner 23.1 MHz (slow_hot_wcs) or more. The high-pass corner
spreads from 61 kHz (slow_cold, slow_cold_1v32) to 163 kHz (fast_hot) with the
rhigh gate resistors, around 97 kHz at tt. The output common mode runs from
0.449 V (slow_cold_bcs) to 0.774 V (fast_hot_wcs). The sink keeps at least
0.332 V over VDsat (slow_cold_bcs) and the follower at least 0.338 V
(fast_hot_1v08), so neither runs out of headroom.

3.4 Whole filter and trim
-------------------------

After trim, f0 lies between 1.979 and 2.025 MHz, bw between 0.976 and
1.019 MHz and rej5 between 29.6 and 30.8 dB at every crossing. f0 at code 16
spans 1.616 MHz (slow_hot_wcs) to 2.976 MHz (fast_cold_bcs), and the trim
picks codes 29 and 1 there. The trim refuses a code past either end of its
range, and it did not have to at any crossing. Both ends of the trim range
are rows of the filter's own configuration, with 30 mismatch samples each.
