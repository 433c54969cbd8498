.. ---------------------------------------------------------------------------
.. calibration.rst : whole calibration loop on transistors
.. ---------------------------------------------------------------------------

=============================================
lowifpole calibration loop on transistors
=============================================

1. Method
=========

The calibration loop is run here with every analog block as transistors, the
injection inverters, the input hold and the detector included, while the
control block ``lowifpole_ctrl`` runs in Icarus through d_cosim. The inputs
sit at the mixer's common mode of 0.6 V behind 5 kOhm a pin, with no signal.
cal_en rises 5 us after start-up, and the run ends after cal_done. The filter
is then swept at the code that the loop left. Each run takes several minutes
of CPU time, so the sign-off runs the loop on the model with 30 mismatch
samples at each corner, and this table is made outside CI. The two ends of
the trim range and one run with 50 kOhm sources at tt (review finding Y4) are
added to the three corners of the sign-off.

2. Results
==========

.. begin generated figures

The runs of 2026-12-23 were made by ``make calibrate``, which runs the
following commands from the project's root. Every block is transistors, pole 2
from its capacitance extraction and the other blocks from their schematics
with estimated wire loads, and the control block runs in Icarus beside them.
Each run is one calibration without mismatch, then an AC sweep at the code
that the loop left and the AC trim for comparison.

::

    signoff sim calibrate/lowifpole_calibrate.toml calibrate -j 5 --out build/calibrate
    signoff sim calibrate/lowifpole_calibrate.toml calibrate_50k --corner tt --out build/calibrate_50k

The corners are the following.

=============  =======  =======  ========  ===  ===  ===
Corner         Process  vdd (V)  Temp (C)  Res  Cap  HBT
=============  =======  =======  ========  ===  ===  ===
tt             tt       1.20     27        typ  typ  typ
slow_cold      ss       1.08     -40       wcs  wcs  wcs
fast_hot       ff       1.32     85        bcs  bcs  bcs
slow_hot_wcs   ss       1.08     85        wcs  wcs  typ
fast_cold_bcs  ff       1.32     -40       bcs  bcs  typ
=============  =======  =======  ========  ===  ===  ===

The table below gives the code that the loop left, the AC trim's code, f0, bw
and irr at the loop's code, the time from cal_en to cal_done, the CPU time of
the run and f0 against 1.94 to 2.06 MHz.

=============  =========  ==============  ========  ========  ========  =========  =======  ===
Run            Code left  AC trim's code  f0 (MHz)  bw (MHz)  irr (dB)  Time (ms)  CPU (s)  f0
=============  =========  ==============  ========  ========  ========  =========  =======  ===
tt             13         13              1.999     1.016     35.3      0.721      1261     met
slow_cold      9          9               2.007     1.000     35.4      0.721      1198     met
fast_hot       15         16              1.960     1.011     34.9      0.721      1264     met
slow_hot_wcs   29         29              1.984     0.999     35.3      0.721      1114     met
fast_cold_bcs  1          1               1.986     1.010     35.7      0.721      1280     met
tt, 50 kOhm    13         13              1.999     1.016     35.3      0.721      1250     met
=============  =========  ==============  ========  ========  ========  =========  =======  ===

Every run gave every figure.

.. end generated figures

3. Discussion
=============

The loop left the AC trim's code at every run but fast_hot, where it left one
code below, and f0 lands 2.0 % low there. The detector bench's code sweep
gives the same result (design notes, section 16.4), because at fast_hot the
node's phase at the trim's code still reads lag by a small margin. With
50 kOhm sources at tt the loop left the same code as with 5 kOhm, since the
hold gates short each input pair while cal_en is high. The six runs ran side
by side on the 8 cores, so their CPU times are those of a shared machine.
