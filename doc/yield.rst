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
the blocks with fixed seeds 1 to 300, so the first 30 are those of the
sign-off's 30-sample rows. The sign-off configuration of the filter holds the
slow_cold figures of irr, bw and f0 over the same 300 samples as rows, while
tt, fast_hot and the two ends of the trim range are run only here. The ends
of the trim range are slow_end (ss, wcs passives, 1.08 V, 85 C), where the
trim asks its highest codes, and fast_end (ff, bcs passives, 1.32 V, -40 C),
where it asks its lowest. At -40 C the irr spread is the widest of all, and
the aim of at least 25 dB of irr on every sample is held at every corner of
the table, met or not.

2. Results
==========

.. begin generated figures

The run of 2026-12-23 simulated lowifpole_pole2 from its capacitance
extraction and lowifpole_bias, lowifpole_inject, lowifpole_pole1,
lowifpole_detector, lowifpole_buffer from their schematics, with estimated
wire loads. It was made by ``make yield``, which runs the following command
from the project's root, with the trim at every sample.

::

    signoff sim yield/lowifpole_yield.toml ac -j 8 --out build/yield

The table below gives, for each figure and corner, the number of samples, the
least value, the 1 % quantile, the mean, the sigma, the greatest value and the
number of samples outside the limit. rej5 at 30 dB is an aim and gates
nothing.

=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======
Figure     Corner     Limit        Samples  Least  1 %    Mean   Sigma  Greatest  Outside
=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======
irr (dB)   tt         at least 25  300      28.0   28.7   32.6   1.7    35.3      0
irr (dB)   slow_cold  at least 25  300      26.9   27.6   32.2   2.0    35.6      0
irr (dB)   fast_hot   at least 25  300      28.7   29.4   32.7   1.4    34.9      0
irr (dB)   slow_end   at least 25  300      29.5   30.2   33.2   1.3    35.2      0
irr (dB)   fast_end   at least 25  300      25.8   26.5   31.8   2.3    36.0      0
bw (MHz)   tt         0.9 to 1.1   300      0.979  0.992  1.019  0.013  1.061     0
bw (MHz)   slow_cold  0.9 to 1.1   300      0.957  0.959  0.998  0.017  1.045     0
bw (MHz)   fast_hot   0.9 to 1.1   300      0.999  1.009  1.033  0.011  1.073     0
bw (MHz)   slow_end   0.9 to 1.1   300      0.988  0.990  1.008  0.009  1.035     0
bw (MHz)   fast_end   0.9 to 1.1   300      0.946  0.965  1.011  0.020  1.061     0
f0 (MHz)   tt         1.8 to 2.2   300      1.973  1.976  1.999  0.012  2.028     0
f0 (MHz)   slow_cold  1.8 to 2.2   300      1.967  1.973  2.002  0.015  2.039     0
f0 (MHz)   fast_hot   1.8 to 2.2   300      1.975  1.981  1.999  0.010  2.020     0
f0 (MHz)   slow_end   1.8 to 2.2   300      1.974  1.976  1.991  0.008  2.010     0
f0 (MHz)   fast_end   1.8 to 2.2   300      1.951  1.957  1.989  0.020  2.051     0
rej5 (dB)  tt         at least 30  300      29.5   29.7   30.2   0.3    30.9      44
rej5 (dB)  slow_cold  at least 30  300      29.5   29.7   30.4   0.3    31.3      24
rej5 (dB)  fast_hot   at least 30  300      29.0   29.2   29.6   0.2    30.2      290
rej5 (dB)  slow_end   at least 30  300      29.7   29.9   30.2   0.2    30.7      21
rej5 (dB)  fast_end   at least 30  300      29.7   29.9   30.7   0.4    31.8      8
=========  =========  ===========  =======  =====  =====  =====  =====  ========  =======

Every sample gave every figure at every corner.

.. end generated figures

3. Ends of the trim range
=========================

In the run above, fast_end (-40 C at the fast end) has the widest irr spread
of all corners, with a sigma of 2.3 dB and a worst sample of 25.8 dB, so the
aim of at least 25 dB on every sample is met there by 0.8 dB. Its f0 and bw
also spread the most there, where the trim asks codes 1 and 2. slow_end,
where the trim asks codes 28 to 31, has the narrowest spread of irr, bw and
f0.
