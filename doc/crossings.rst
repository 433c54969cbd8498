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

The run is nominal. No mismatch sample was drawn, and the transient and noise
benches were not run at the crossings. Pole 2 is simulated from its
capacitance extraction, through its layout key in the configuration, and the
other blocks from their schematics.

2. Figures at the crossings
===========================

.. begin generated figures

The run of 2026-12-22 simulated lowifpole_pole2 from its capacitance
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
bias: M_IN current at code 16 (uA)   12.15  11.93      12.41     12.23          12.15           12.14    12.19   11.93          12.41         12.00         12.34
bias: step 15 to 16 (LSB)            1.000  1.000      1.000     1.000          1.000           1.000    1.000   1.000          1.000         1.000         0.999
bias: smallest step (LSB)            0.996  0.997      0.996     0.996          0.996           0.996    0.996   0.997          0.996         0.997         0.995
pole1: f_p (MHz)                     1.807  1.967      1.727     1.710          1.992           2.204    1.533   2.340          1.451         1.375         2.491
pole1: Q                             2.14   2.14       2.09      2.08           2.16            2.20     2.08    2.12           2.12          2.06          2.25
pole1: peak gain (dB)                18.6   18.4       18.6      18.5           18.6            18.4     18.8    18.0           19.1          18.8          18.3
pole1: node level (V)                0.351  0.417      0.289     0.288          0.419           0.374    0.330   0.417          0.289         0.373         0.333
pole2: f_p (MHz)                     2.618  2.800      2.539     2.515          2.835           3.187    2.222   3.385          2.101         1.966         3.664
pole2: Q                             2.67   2.70       2.53      2.50           2.75            2.76     2.55    2.63           2.63          2.56          2.81
pole2: peak gain (dB)                20.1   20.2       19.7      19.6           20.4            20.0     20.2    19.5           20.5          20.5          19.7
pole2: node level (V)                0.353  0.418      0.292     0.291          0.419           0.375    0.333   0.418          0.292         0.375         0.335
buffer: gain at 2 MHz (dB)           -1.71  -1.60      -1.83     -1.91          -1.52           -1.60    -1.81   -1.71          -1.70         -1.81         -1.61
buffer: high-pass corner (kHz)       97     61         163       162            61              84       111     123            81            81            123
buffer: low-pass corner (MHz)        28.1   31.1       26.1      25.3           32.8            33.3     24.6    31.2           25.9          23.2          35.6
buffer: output common mode (V)       0.614  0.450      0.775     0.593          0.631           0.583    0.643   0.450          0.775         0.511         0.715
buffer: sink VDS over VDsat (V)      0.467  0.332      0.601     0.419          0.513           0.464    0.469   0.332          0.601         0.338         0.596
buffer: follower VDS over VDsat (V)  0.459  0.530      0.395     0.337          0.589           0.515    0.408   0.531          0.394         0.423         0.501
filter: f0 at code 16 (MHz)          2.154  2.332      2.062     2.040          2.363           2.629    1.824   2.786          1.729         1.629         2.990
filter: trim code                    12     9          14        15             9               5        21      3              24            28            1
filter: f0 after trim (MHz)          1.982  1.997      1.982     2.001          2.023           2.016    1.994   2.000          1.978         1.980         2.004
filter: bw after trim (MHz)          0.994  0.966      1.024     1.034          0.978           1.000    1.008   0.993          0.997         0.980         1.020
filter: irr (dB)                     33.8   34.1       33.1      33.0           34.1            33.9     33.5    33.4           33.8          33.8          33.8
filter: rej5 (dB)                    28.5   28.8       27.7      27.4           28.6            28.3     28.1    27.9           28.6          28.6          28.2
filter: gain at 2 MHz (dB)           31.9   32.4       31.5      31.4           32.7            31.8     32.4    31.1           33.0          33.1          31.0
filter: CM loop pole 1, worst code   0.532  0.520      0.536     0.535          0.522           0.530    0.531   0.520          0.536         0.524         0.540
filter: CM loop pole 2, worst code   0.598  0.563      0.618     0.616          0.565           0.586    0.603   0.563          0.618         0.587         0.609
===================================  =====  =========  ========  =============  ==============  =======  ======  =============  ============  ============  =============

Every bench printed every figure at every corner.

.. end generated figures

3. Behaviour of the blocks
==========================

The notes below read the run of 2026-12-22 in section 2. ``make crossings``
rewrites only section 2, so they must be checked against a new run.

3.1 Bias DAC
------------

The DAC is monotonic at every crossing. The smallest step is 0.995 LSB (at
fast_cold_bcs) and the 15 to 16 step lies between 0.999 and 1.000 LSB. The
current of pole 2's M_IN at code 16 lies between 11.93 uA (slow_cold) and
12.41 uA (fast_hot). These steps carry no mismatch, which the bench does not
draw.

3.2 Poles
---------

Neither pole latched, grew or moved to negative frequencies at any crossing.
Both poles sit under their planned Q at every corner, pole 2 by more.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16

   * - Pole
     - planned f_p, Q
     - f_p, Q at tt, code 16
     - Q over the crossings
   * - 1
     - 1.646 MHz, 2.33
     - 1.807 MHz, 2.14
     - 2.06 (slow_hot_wcs) to 2.25 (fast_cold_bcs)
   * - 2
     - 2.354 MHz, 3.33
     - 2.618 MHz, 2.67
     - 2.50 (fast_hot_1v08) to 2.81 (fast_cold_bcs)

The stagger was set in the whole filter, where the bandwidth after trim lies
between 0.966 and 1.034 MHz at every crossing and rej5 between 27.4 and
28.8 dB, 2.3 to 3.7 dB under an exact Butterworth pair (31.1 dB) and inside
its row. The ratio of the two f_p stays between 1.42
and 1.47, so the trim moves both poles together. The nodes sit between
0.288 V (fast_hot_1v08) and 0.419 V (slow_cold_1v32), which leaves M_IN at
least 0.66 V (slow_cold). The common-mode loops read 0.520 to 0.540 for pole 1
and 0.563 to 0.618 for pole 2, highest at fast_hot and fast_hot_wcs, under the
limit of 0.7 everywhere.

3.3 Buffer
----------

The followers work at every crossing. The gain at 2 MHz is -1.52 to -1.91 dB
and the low-pass corner 23.2 MHz (slow_hot_wcs) or more. The high-pass corner
spreads from 61 kHz (slow_cold, slow_cold_1v32) to 163 kHz (fast_hot) with the
rhigh gate resistors, around 97 kHz at tt. The output common mode runs from
0.450 V (slow_cold) to 0.775 V (fast_hot). The sink keeps at least 0.332 V over
VDsat (slow_cold) and the follower at least 0.337 V (fast_hot_1v08), so
neither runs out of headroom.

3.4 Whole filter and trim
-------------------------

After trim, f0 lies between 1.978 and 2.023 MHz, bw between 0.966 and
1.034 MHz and rej5 between 27.4 and 28.8 dB at every crossing. f0 at code 16
spans 1.629 MHz (slow_hot_wcs) to 2.990 MHz (fast_cold_bcs), and the trim
picks codes 28 and 1 there. The trim refuses a code past either end of its
range, and it did not have to at any crossing. Both ends of the trim range
are rows of the filter's own configuration, with 30 mismatch samples each.
