.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met and how they were fixed
.. ---------------------------------------------------------------------------

=========================
lowifpole design notes
=========================

Each note gives a failure seen in simulation, the run that showed it, its
cause and its fix. Every figure here comes from the schematic.

1. Bandwidth of 1.23 MHz in the whole filter
============================================

The first cut of the two poles met f_p and Q in the pole's own testbench at
every corner, yet the ``ac`` bench of the whole filter at tt read a bandwidth
of 1.23 MHz after trim (``signoff sim signoff/lowifpole.toml ac --corner tt``).

The pole testbench drove each pole from ideal sources and left its nodes
unloaded. In the filter, pole1's nodes drive pole2's 2 pF coupling capacitor in
series with M_IN's gate and its rppd bias resistor. At 2 MHz this adds about
0.55 pF and 0.9 uS to every pole1 node, which lowers pole1's f_p by about 12 %
and opens the stagger.

Pole1's node MIM was cut from 3.8 pF to 3.3 pF to return the loaded node to
about 4 pF. The bandwidth then read 0.95 MHz at tt.

2. Bandwidth of 0.85 MHz at slow_cold
=====================================

After the first fix the bandwidth after trim was 0.95 MHz at tt, 0.85 MHz at
slow_cold and 1.00 MHz at fast_hot (``signoff sim ... ac``, nominal runs at the
three corners).

Pole1's M_IM had 1.25 um fingers and pole2's 0.89 um fingers. The narrow-width
threshold shift that holds each pole's Q over temperature also moves gm_IM
against the bias current, and by a different amount in each pole. The two
poles therefore wanted different trim currents (3.47 uA and 3.61 uA at
slow_cold in the pole cell's own testbench, run while sizing, outside the
project), and with the one shared DAC their stagger
closed when cold and opened when hot.

Pole2's M_IM now uses the same 1.25 um finger (three fingers, 3.75 um), with its
node MIM raised to 3.95 pF to keep f_p. Both M_NEG widths were then narrowed
by about 4 % (1.42 um and 2.06 um), and the stagger was set with the two node
MIMs, which it follows steeply (3 % on each moves the bandwidth by 13 %).
The bandwidth after trim is 1.01 MHz at tt, 0.99 MHz at slow_cold and 1.05 MHz
at fast_hot.

3. Common-mode loop bench stopped at fast_hot
=============================================

The first whole ``signoff run`` lost both cm_loop rows at fast_hot. ngspice
had printed "singular matrix: check node xbuffer.bias" while it stepped gmin
through the operating point after a change of trim code, then converged. The
bench runner treated that warning as a failed run.

The runner now fails on error lines, lack of convergence, a timestep too small
or a missing raw file. A converged but wrong operating point is caught by the
bench itself, which requires the + and - nodes of each channel to agree within
10 mV at every code.

4. The bandwidth row missed a diode-wired M_NEG
===============================================

The planted fault that wires pole2's M_NEG as a second diode was first aimed at
the bw row. That fault run passed: the trim moved to code 25 and the band,
now pole1 alone with a wide pole2 behind it, read 1.00 MHz. The fault is now
aimed at the rej5 row, which reads 16.7 dB at tt under it.

5. Trim range ran out at the slow, hot end
==========================================

At ss with res and cap wcs, 85 C and 1.08 V, f0 at the reset code was
1.544 MHz and the trim asked for code 32.3, so it clamped to 31 and left f0
below target with nothing in hand for mismatch or the drawn cell's wiring. At
ff with res and cap bcs, -40 C and 1.32 V it asked for code 2.6
(``signoff sim signoff/lowifpole.toml ac --corner slow_cold --at temp=85``,
and ``--corner fast_hot --at temp=-40``, schematic, no mismatch).

The DAC spans 47/16 = 2.94 in current, and the two ends need 2.62, so the range
was wide enough but placed too low. tt trimmed to code 15, close to the middle
of the codes, while a binary DAC reaches equal ratios on either side of its
geometric centre near code 11. The vbp diode was cut from 16 um (8 fingers) to
14.7 um (7 fingers), which raises every pole current by 8.8 % at a given code.
f0 at the reset code is now 2.159 MHz at tt, and the trim asks for 28.2 at the
slow end and 0.8 at the fast end, about 5 % of f0 from either end of the range.
The trimmed filter is unchanged at every corner, because the trim returns it to
the same currents. An 18-unit fixed part was not taken, because its range of
49/18 = 2.72 would leave under 4 % for both ends together.

The trim now refuses a code past either end instead of clamping it, so the
bench fails and says what it asked for. Both ends are rows of the filter's own
configuration (trim_end_slow and trim_end_fast), with 30 mismatch samples.
