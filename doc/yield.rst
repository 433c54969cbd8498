.. ---------------------------------------------------------------------------
.. yield.rst : image rejection and band over 300 mismatch samples
.. ---------------------------------------------------------------------------

==========================================
lowifpole yield over 300 mismatch samples
==========================================

1. Method
=========

The filter is trimmed at every sample from its own AC sweep at the reset code,
as in the sign-off, and then swept over positive and negative frequencies. The
samples draw the kit's mismatch of every transistor, resistor and capacitor of
the four blocks with fixed seeds 1 to 300, so the first 30 are those of the
sign-off's 30-sample rows. The sign-off configuration of the filter holds the
slow_cold figures of irr, bw and f0 over the same 300 samples as rows, while
tt and fast_hot are run only here.

2. Results
==========

.. begin generated figures

The run of 2026-12-23 simulated lowifpole_pole2 from its capacitance
extraction and lowifpole_bias, lowifpole_pole1, lowifpole_buffer from their
schematics, with estimated wire loads. It was made by ``make yield``, which
runs the following command from the project's root, with the trim at every
sample.

::

    signoff sim yield/lowifpole_yield.toml ac -j 6 --out build/yield

The table below gives, for each figure and corner, the number of samples, the
least value, the 1 % quantile, the mean, the sigma, the greatest value and the
number of samples outside the limit. rej5 at 30 dB is an aim and gates
nothing.

=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======
Figure     Corner     Limit        Samples  Least  1 %    Mean   Sigma  Greatest  Outside
=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======
irr (dB)   tt         at least 25  300      28.0   28.8   32.8   1.8    35.6      0
irr (dB)   slow_cold  at least 25  300      26.9   27.7   32.4   2.1    36.0      0
irr (dB)   fast_hot   at least 25  300      28.7   29.4   32.8   1.5    35.2      0
bw (MHz)   tt         0.9 to 1.1   300      0.958  0.967  0.999  0.013  1.037     0
bw (MHz)   slow_cold  0.9 to 1.1   300      0.919  0.932  0.974  0.017  1.029     0
bw (MHz)   fast_hot   0.9 to 1.1   300      0.986  0.989  1.016  0.011  1.043     0
f0 (MHz)   tt         1.8 to 2.2   300      1.975  1.977  2.004  0.013  2.037     0
f0 (MHz)   slow_cold  1.8 to 2.2   300      1.964  1.971  2.003  0.016  2.037     0
f0 (MHz)   fast_hot   1.8 to 2.2   300      1.976  1.979  2.003  0.011  2.020     0
rej5 (dB)  tt         at least 30  300      29.5   29.8   30.4   0.3    31.1      20
rej5 (dB)  slow_cold  at least 30  300      29.5   29.9   30.6   0.4    31.5      11
rej5 (dB)  fast_hot   at least 30  300      29.1   29.3   29.7   0.2    30.4      268
=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======

The operating point of tt sample 80 first settled outside the rails and was
run again from the end of a supply ramp, as the bench does for any such point.

Every sample gave every figure at every corner.

.. end generated figures
