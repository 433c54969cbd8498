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
.. end generated figures
