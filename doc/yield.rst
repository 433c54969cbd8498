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

=========  =========  ===========  =======  =====  ===  ====  =====  ========  =======
Figure     Corner     Limit        Samples  Least  1 %  Mean  Sigma  Greatest  Outside
=========  =========  ===========  =======  =====  ===  ====  =====  ========  =======
irr (dB)   tt         at least 25  0        -      -    -     -      -         -
irr (dB)   slow_cold  at least 25  0        -      -    -     -      -         -
irr (dB)   fast_hot   at least 25  0        -      -    -     -      -         -
bw (MHz)   tt         0.9 to 1.1   0        -      -    -     -      -         -
bw (MHz)   slow_cold  0.9 to 1.1   0        -      -    -     -      -         -
bw (MHz)   fast_hot   0.9 to 1.1   0        -      -    -     -      -         -
f0 (MHz)   tt         1.8 to 2.2   0        -      -    -     -      -         -
f0 (MHz)   slow_cold  1.8 to 2.2   0        -      -    -     -      -         -
f0 (MHz)   fast_hot   1.8 to 2.2   0        -      -    -     -      -         -
rej5 (dB)  tt         at least 30  0        -      -    -     -      -         -
rej5 (dB)  slow_cold  at least 30  0        -      -    -     -      -         -
rej5 (dB)  fast_hot   at least 30  0        -      -    -     -      -         -
=========  =========  ===========  =======  =====  ===  ====  =====  ========  =======

These figures lack samples, because the bench failed on them (the run log
gives each error):

- ``irr`` at tt: 0 of 300 samples
- ``irr`` at slow_cold: 0 of 300 samples
- ``irr`` at fast_hot: 0 of 300 samples
- ``bw`` at tt: 0 of 300 samples
- ``bw`` at slow_cold: 0 of 300 samples
- ``bw`` at fast_hot: 0 of 300 samples
- ``f0`` at tt: 0 of 300 samples
- ``f0`` at slow_cold: 0 of 300 samples
- ``f0`` at fast_hot: 0 of 300 samples
- ``rej5`` at tt: 0 of 300 samples
- ``rej5`` at slow_cold: 0 of 300 samples
- ``rej5`` at fast_hot: 0 of 300 samples

.. end generated figures
