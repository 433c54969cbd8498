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

.. end generated figures
