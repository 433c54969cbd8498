.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met and how they were fixed
.. ---------------------------------------------------------------------------

=========================
lowifpole design notes
=========================

Each note gives a failure seen in simulation, the run that showed it, its
cause and its fix. Notes 1 to 8 give figures of the schematic unless they
name the extraction. Note 9 describes the Verilog-A model and says for each
figure whether it comes from the model or from the transistors, which are the
schematic with pole 2 from its extraction. Notes 10 and 11 cover the trim
register and the flow of the control block, note 12 the power-down mode,
note 13 the resizing of both poles for the mismatch tails, note 14 the
failures met once pole 2 was drawn again at its new sizes, note 15 the f0
calibrator, note 16 the injection, hold and detector cells and note 17 the
loop on the model.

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
now pole1 alone with a wide pole2 behind it, read 1.00 MHz. The fault was
then aimed at the rej5 row, which read 16.7 dB at tt under it. It later moved
to pole 1, and after the resizing of note 13 it is aimed at the bw row again
(note 14.3).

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
14.4 um (7 fingers), which raises every pole current by 11 % at a given code.
It was first cut to 14.7 um on the schematic and then to 14.4 um once pole 2
was extracted, because the extraction lowered f0 by about 1.5 %. With the
extracted pole 2, f0 at the reset code is now 2.154 MHz at tt, and the trim
asks for code 28.3 at the slow end and 0.9 at the fast end. A refusal lies
4.3 % of f0 away at the slow end and 5.6 % at the fast end
(``signoff run signoff/lowifpole.toml`` and the crossing run, 2026-12-22).
The trimmed filter is unchanged at every corner, because the trim returns it to
the same currents. An 18-unit fixed part was not taken, because its range of
49/18 = 2.72 would leave under 4 % for both ends together.

The trim now refuses a code past either end instead of clamping it, so the
bench fails and says what it asked for. Both ends are rows of the filter's own
configuration (trim_end_slow and trim_end_fast), with 30 mismatch samples.

6. Gmin stepping and r3_cmc vmax warnings in the common-mode loop benches
=========================================================================

The cmloop benches print "Starting dynamic gmin stepping" at many operating
points (66 in the whole-filter bench at fast_hot, 39 at tt), and at fast_hot
also r3_cmc warnings that V(i1,c) exceeds vmax and "singular matrix: check
node xbuffer.bias"
(``signoff sim signoff/lowifpole_pole2.toml cmloop --corner fast_hot --schematic``).

ngspice sets the circuit up again for every op and ac, so each operating point
starts from zero volts, and the OSDI PSP103 and r3_cmc models do not limit
Newton steps. From that start the trim DAC of the bias cell sends plain Newton
far off. The bias cell alone needs gmin stepping at 18 of 32 codes at tt, and
none with its bit branches removed. A node held only by rhigh devices, such as
the buffer's divider tap, then turns singular, because r3_cmc saturates near
37 mA at thousands of volts. vmax is the model default of 9.9e9 V at every
corner, so each warning marks a discarded iterate. Gmin stepping then
converges to the correct point, and the figures agree to six digits with a run
at reltol 1e-6, vntol 1e-9 and abstol 1e-15. With ideal resistors in place of
rhigh and rppd the singular and vmax messages go and the gmin stepping stays,
so the buffer is not the cause. The warnings are left in place, because the
operating point is unique and correct.

Nodesets from the code-16 operating point did not remove the stepping
reliably. A nodeset of 0.6 V on every node instead pushed 57 operating points
through ngspice's transient fallback, which reports no error. The cmloop
command bench now fails when any operating point comes from that fallback. The
plain pole 2 deck cannot read its own log and has no such guard. It still
fails on unequal + and - nodes and on a loop phase over 10 degrees.

7. Bandwidth on the extracted filter
====================================

Pole 2's wire-load estimates were replaced by its extraction, which adds
26.3 to 26.6 fF on each output node and 41.9 fF on each M_IN gate. With the
earlier pole 1 MIM the bandwidth after trim read 0.972, 1.023 and 1.050 MHz
at slow_cold, tt and fast_hot
(``signoff sim signoff/lowifpole.toml ac --corner tt,slow_cold,fast_hot --samples 0``).

The trim code moves f0 by about 2 % a step, so f0 after trim lands anywhere
within about 1 % of 2 MHz, and the bandwidth moves with it. Taken back to
f0 = 2 MHz the bandwidth spread was 0.975 to 1.040 MHz. Pole 1's node MIM was
cut from 47.05 um to 46.95 um, which lowers the bandwidth by about 1 %. The
bandwidth after trim now reads 0.966 to 1.034 MHz at the three corners, at both
ends of the trim range and at ff, 85 C and 1.08 V.

8. Bias resistor length in the drawn pole 2
===========================================

The kit's rppd PCell draws 20 legs for 19 bends. With legs of 51.75 um,
signoff's LVS read the schematic's 1055 um, but the kit's model, which the
extracted netlist simulates, counts each bend differently and gave a
resistor about 0.8 % short. The legs are drawn 52.06 um long, which the model
reads as 1055 um. LVS then reads 1063.6 um, 0.8 % long and inside its 1 %
tolerance. A leg of 52.2 um failed LVS.

9. Verilog-A model
==================

9.1 Construction
----------------

The model (``model/``) has one module per block and the subcircuit
``lowifpole_model`` in ``model/lowifpole_model.sp``, whose ports are exactly
those of ``lowifpole``. It is compiled by OpenVAF (``make model``) and needs
the model cards of one corner, ``model/lowifpole_params_<corner>.inc``, which
``make model-parameters`` writes with ``python3 -m lowifpole.characterise``.
The ``model`` bench characterises again at every corner of its own run, so no
committed card enters a figure of the sign-off.

Each of the four nodes of a pole obeys

    C dv/dt = i_in(v_g) - I_RE(v) - I_NEG(v_opp, v) - I_IM(v_cross, v)

where each current is the device's own curve measured in the cell,

    I = exp(P(x) + y (a0 + a1 x + a2 x^2) + y^2 (b0 + b1 x)) (1 - exp(-v_d/V_T)),

with P a polynomial of sixth order in the scaled gate voltage x and y the
drain voltage less the gate voltage (M_NEG, M_IM), or the source-drain voltage
less its operating value (M_IN). M_RE is the same form with y = 0. The
exponent keeps every even-order term, so a large wanted tone moves the node
common mode and detunes the pole as in the transistors. Outside the fit
window the exponent follows its tangent, which keeps start-up and overload
finite. Linearised, the differential conductance of a node pair is
G_RE - gm_NEG + gds and the common-mode conductance G_RE + gm_NEG + gds
(``tests/test_model.py`` holds both on the compiled model with gm_NEG above
and below G_RE).

The node, coupling and gate capacitances, the bias resistor, the excess phase
of M_IM (a transcapacitance from the c port into the node) and the gate-to-drain
transcapacitance of M_IN come from node admittances at f_p (1.646 and
2.354 MHz), so the same steps serve pole 1's schematic and pole 2's extraction.
The bias module holds the DAC law I_DAC = I_iref (dac_offset + dac_step code),
with t4..t0 read by a tanh threshold at vdd/2, the vbp and vbn_buf diodes and
the rest of the supply current, all drawn from vdd. The pole currents flow
from vdd through M_IN, so the supply current follows the trim code. The
buffer module holds the follower and the sink curves, the gate divider and the
gate network.

The characterisation reads the cells from ``$SIGNOFF_NETLIST`` and finds every
device by its nets, so the fingers of the extraction are summed. The I+ node
of each pole is characterised and stands for all four, so the small
differences between the extracted nodes' wiring are not in the model. The
node devices are swept over gate and drain with the nodes held, M_IN over vbp
and drain, and the bias diodes and the iref pin over their own voltage. The
characterisation fails when the
node current is not the sum of the devices found, when a fit misses its data
by more than 0.5 % near the operating line (2 % over the whole window), when
the fitted slopes differ from the admittances at f_p by more than 3 %, and on
an operating point from the transient fallback.

Mismatch enters as relative offsets of each node's M_IN, M_RE, M_NEG, M_IM and
C, set on the pole instance. Their sigmas in ``model/lowifpole_mismatch_tt.txt``
come from 20 fixed-seed samples of both pole cells at tt, and a draw is made by
``lowifpole.model.draw_mismatch`` from a seeded generator
(``python3 -m lowifpole.bench model --seed N``). Three such draws at tt gave an
irr of 29.8, 30.0 and 31.8 dB on the model. The model holds no mismatch of the
coupling dividers, the bias or the buffer.

9.2 Parameters
--------------

The table gives the lumped elements of the poles at tt, from
``model/lowifpole_params_tt.inc``.

=============== ======================================= ========= =========
Parameter       Meaning                                 Pole 1    Pole 2
=============== ======================================= ========= =========
c_node          node to vss                             3.382 pF  4.028 pF
c_pair          between the nodes of a channel          7.9 fF    12.0 fF
c_cross         c port to vss (M_IM gate)               34.5 fF   54.4 fF
c_excess        M_IM transcapacitance (excess phase)    12.1 fF   18.4 fF
c_input         coupling MIM                            2.004 pF  2.007 pF
c_gate          M_IN gate to vdd                        456 fF    657 fF
c_gate_drain    M_IN gate to node                       10.0 fF   19.5 fF
c_forward       M_IN gate-to-drain transcapacitance     121 fF    179 fF
c_plate         input pin to vss                        16.0 fF   15.7 fF
r_bias          rppd, vbp to gate                       604 kOhm  536 kOhm
load_centre     centre of the node device window        0.344 V   0.346 V
load_scale      half width of that window               0.119 V   0.119 V
=============== ======================================= ========= =========

The bias and buffer cards at tt give dac_offset 1.004 and dac_step 0.06256
(ideally 1 and 0.0625), with the DAC off its straight line by at most
0.002 LSB, and a follower body factor of 1.12.

9.3 Agreement with the transistors
----------------------------------

The table gives the ``model`` bench at each corner
(``signoff sim signoff/lowifpole.toml model --corner CORNER --samples 0``),
where the transistors and the model are each trimmed by their own sweep at
the reset code, and the model with both forced to the transistors' code
(``python3 -m lowifpole.bench model --corner CORNER --code N``).

============ ========== ============ ============ ============ ============
Corner       Codes      f0_error_pct f0 model     bw model     gain model
                        after trim   (MHz)        (MHz)        (dB)
============ ========== ============ ============ ============ ============
tt           12, 12     0.22         1.977        0.996        31.81
slow_cold    9, 9       0.35         1.990        0.969        32.19
fast_hot     14, 15     1.79         2.018        1.045        31.48
============ ========== ============ ============ ============ ============

At the transistors' own code the model's f0 lies 0.22 %, 0.35 % and 0.26 %
below theirs at tt, slow_cold and fast_hot. Against the transistors' ``ac``
bench at the same codes (``signoff sim signoff/lowifpole.toml ac --corner
CORNER --samples 0``) its bandwidth lies within 0.4 % and its gain 0.13 to
0.19 dB lower. At fast_hot the transistors ask for code 14.49
and the model for 14.59, so the two trims round to neighbouring codes, which
move f0 by about 2 %. A one-off deck, not kept, that put one model block at a
time into the transistor filter at tt moved f0 by 0.14 % with pole 2, 0.05 % with
pole 1 and 0.02 % with the buffer.

9.4 Intermodulation and in-band gain
------------------------------------

The ``im3`` bench drives the model with two positive-sequence tones of 20 mV
differential at 5 and 8 MHz for 30 us from the operating point, takes the
2 MHz product of V_I + j V_Q by a DFT over the last 10 us (ten common
periods) and refers it to the input through the model's H+ at 2 MHz. The
same bench runs on the transistors with ``--transistors`` (outside CI).

The table gives the figure of each run. The model runs are
``signoff sim signoff/lowifpole.toml im3 --corner CORNER --samples 0`` and
the transistor run is ``python3 -m lowifpole.bench im3 --transistors``.

============ =========== ==========
Run          Corner      im3 (dBc)
============ =========== ==========
model        tt          69.0
model        slow_cold   65.5
model        fast_hot    71.9
transistors  tt          70.0
============ =========== ==========

The gain at +2 MHz for one positive-sequence tone, by the same transient and
DFT, came from ``python3 -m lowifpole.bench in_band`` at tt and code 12. Both
gain about 1.8 dB from 1 mV to 3 mV and lose it again by 10 mV.

==================== ================ ===========
Drive                Transistors (dB) Model (dB)
==================== ================ ===========
AC sweep             31.94            31.81
1 mV differential    32.13            32.00
3 mV differential    33.93            33.82
10 mV differential   29.85            30.08
==================== ================ ===========

These runs were made on the poles before their resizing (note 13). On the
resized filter the model reads im3 of 75.4, 71.4 and 78.3 dBc at tt,
slow_cold and fast_hot (CI run of 2026-12-23), and the in-band run at code 13
gives 28.28 and 28.19 dB at 1 mV, 29.56 and 29.49 dB at 3 mV and 27.71 and
27.68 dB at 10 mV for the transistors and the model
(``python3 -m lowifpole.bench in_band --corner tt``, run of 2026-12-23). The
transistor two-tone run was not repeated.

9.5 Failures met while building the model
-----------------------------------------

A polynomial in log I over the whole 0.15 to 0.65 V range missed gm on the
operating line by 5 to 20 %, because the moderate-inversion bend does not fit
a low-order polynomial. The window is now centred on the node voltages at
codes 0 and 31 with 80 mV to spare, and y runs along the drain less the gate,
which brings the gm of the fits within 0.05 % (tt) to 0.12 % (slow_cold) of
the admittances at f_p. With a 120 mV margin the error at slow_cold was
0.47 %.

The node current disagreed with the sum of the devices by up to 16 nA, which is
ngspice's default reltol of 1e-3 on the branch currents. The characterisation
runs at reltol 1e-4. At 1e-6 the sweep of pole 1 stopped with a timestep too
small at tt, and at 1e-5 the sweeps of the extracted pole 2 fell back to
transient operating points at fast_hot and slow_cold.

At fast_hot the node devices sit at 0.24 to 0.33 V, and the window reached
drain voltages below 0.1 V, where the devices leave saturation and the fit
missed by 11 %. Points below 0.12 V are left out and the drain band is
+/-120 mV, which gives 0.08 % near the operating line.

The follower's current against its gate-source voltage moves steeply with the
source through the body effect, and missed by 4.7 %. The control is now
v_gate - k v_source, with k (1.12 at tt) chosen by the fit.

The first check of the node conductance read 1.2 % (pole 1) and 2.4 % (pole 2)
below the admittance at f_p. The admittance holds M_IN's gm through the
gate-to-node capacitance, which the model has and the check had left out.
With it the two agree within 0.25 %.

The planted fault was first a narrow M_NEG in pole 1 (1.24 um in place of
1.42 um). The model's bandwidth after trim read 0.982 MHz at tt, since the
band of two staggered poles hardly follows pole 1's Q, so the fault then
swapped two digits of pole 1's node MIM, which the model read as 1.177 to
1.217 MHz. On the resized pole 1 it mistypes one digit instead
(``tests/faults/pole1_mim_digit_mistyped.patch``, note 14.3).

9.6 Loading the model
---------------------

``[spice] osdi`` in ``signoff/lowifpole.toml`` is not set. Every command bench
writes its own ``.spiceinit`` in its run folder, so a global entry would not
reach it, and the ``model`` and ``im3`` benches compile the model into their
own folders and load it from there. No plain deck uses the model.

10. Trim register
=================

The trim register ``lowifpole_trim`` holds the five-bit code on the filter's
pins t4..t0 and is written through a three-wire serial port. Bits are shifted
in on sdi, MSB first, at each rising edge of sclk. A rising edge of sen
latches the frame into t only when exactly five rising sclk edges came since
the previous rising sen edge or reset. Every rising sen edge ends a frame, so
a frame of the wrong length leaves the code as it was and does not spoil the
next one. rst_n clears the register asynchronously to code 16, and a bare sen
pulse after reset keeps that code.

The count restarts at every sen edge rather than only at a latch. Counted
from the last latch, one frame of the wrong length would leave more than five
clocks before every later sen edge, so the register would take no code until
the next reset.

The ports are listed in the table below.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
rst_n   in         Asynchronous reset to code 16, active low
sclk    in         Serial clock, sdi sampled on its rising edge
sdi     in         Serial data, five bits, MSB first
sen     in         Idles low, its rising edge latches a valid frame
t[4:0]  out        Trim code to t4..t0 (t[4] is the MSB)
======  =========  ===================================================

The register is built for the port timing below, at a supply of 1.2 V.

=====================================  ========
Parameter                              Value
=====================================  ========
sclk period                            100 ns
sdi setup before a rising sclk edge    50 ns
sen rise after the last rising sclk    >= 50 ns
sen high                               >= 100 ns
=====================================  ========

10.1 Testbench
--------------

The ``logic`` bench (``python3 -m lowifpole.logic``) runs the register in
Icarus inside ngspice through d_cosim, beside the Verilog-A model of the whole
filter at tt. The model takes its committed tt cards and is compiled by
OpenVAF into the run folder. ``--filter transistors`` puts the transistor
filter in its place. The filter's inputs idle at 0.6 V behind 5 kOhm, with
1 pF on each output. The port is driven by PWL sources with 5 ns edges through
1 kOhm into 0.1 pF and adc_bridge inputs. The register's outputs reach t4..t0
through a dac_bridge with 5 ns edges and 1 kOhm. The same stimulus is replayed
in plain Icarus, and both must read the same code at every check.

The checks are listed in the table below. Each code is read on the filter's
pins at the end of its slot.

=====================  ================================================  ========
Check                  Stimulus                                          Expected
=====================  ================================================  ========
reset                  rst_n low for 800 ns after power-up               16
bare_sen               sen pulse with no clock                           16
four / six clocks      frames of 4 and 6 clocks after reset              16
split_frame            3 clocks, sen, sen, 2 clocks, sen                 16
code_00 to code_31     every code in turn, MSB first                     the code
four / six at 31       frames of 4 and 6 clocks at code 31               31
code_16_msb_first      code 16 sent after code 31                        16
=====================  ================================================  ========

At codes 0 to 31 the pole current is checked as well. It must lie within 2 %
of the DAC law (16 + code)/32 relative to code 16, 6 us after each code change
(20 us after the first). The part of the supply current that no code moves
(reference, buffer chain and followers) is taken from the straight line
through codes 0 and 31. It is about 45 uA of the 129 uA drawn at code 16.

The reset test is now that of the control block, three runs of two
testbenches in Icarus (note 15.4). Each counts output bits that are x or z
after reset (reset_unknowns) and wrong values (reset_errors), and exits
non-zero on either. The ``logic`` bench runs all three, sums their counts and
adds the wrong values to its own failures. The figures in the table below
were read with the trim register's own reset test.

The results are given below. The model column comes from the ``logic`` bench
in the CI run of 2026-12-23, with the final model cards. The transistor column
comes from an earlier ``python3 -m lowifpole.logic --filter transistors``
with the header and netlist of a ``signoff sim`` run (pole 2 extracted, the
other blocks schematic). An earlier fit of the model read 0.72 % for the
worst current error.

============================================  ===========  ===========
Figure                                        Model        Transistors
============================================  ===========  ===========
failures                                      0 of 113     0 of 113
reset_unknowns                                0            0
supply current at code 16                     128.96 uA    128.99 uA
worst pole current error against the law      0.75 %       0.70 %
simulated time                                261 us       261 us
run time                                      3.3 s        43 s
============================================  ===========  ===========

The planted fault ``tests/faults/trim_lsb_first.patch`` shifts the frame in
LSB first. The bench reads 57 failures under it on either filter, among them
code 16 read back as 1.

10.2 A second sen edge reopened a failed frame
----------------------------------------------

The first register latched code 7 after a frame of three clocks, two sen
pulses, two more clocks and a third sen pulse. Only two clocks came after the
previous sen edge, so nothing should have latched. The ``logic`` bench read
``failures = 1`` on that register (check split_frame), and the plain Icarus
replay read code 7 as well.

Each sen edge toggled frame_end, and the first clock after it copied frame_end
into frame_seen and restarted the count. Two sen edges with no clock between
them toggled frame_end back to frame_seen, which reopened the old frame with
its count of three. A sen edge now sets frame_end to the inverse of
frame_seen, so the frame stays closed until the next clock. The ports and the
timing are unchanged.

10.3 PWL times rounded in the bench
-----------------------------------

The first ``logic`` run read 40 failures. Codes 11 to 15 read back as 10 and
codes 22 to 27 as 21, while the plain Icarus replay read every code right.

The bench wrote the PWL times with four significant digits. Past 10 us the two
corners of a 5 ns edge then fell on the same time or out of order, ngspice
printed 647 warnings of non-increasing PWL time points, and sclk reached
Icarus with edges lost or moved. The times are now written in ns with three
decimals. The bench fails on that warning and on d_cosim's warnings about
time.

10.4 Threshold band of the input bridges
----------------------------------------

In a short deck with the register alone, run outside the project, adc_bridge
inputs with in_low 0.3 V and in_high 0.9 V passed each sclk edge through x for
one 10 ns unit. Icarus took 0 to x and x to 1 as two rising edges, so the
count went up twice a clock. The bench sets both thresholds to vdd/2.

10.5 Reset from time zero
-------------------------

In the same deck, with rst_n low from time zero, the trim pins stayed at 0 V
for the whole run instead of code 16. The register resets on a falling edge
of rst_n in simulation, and an input that is low from time zero has none.
In the bench rst_n starts high and falls 100 ns into the run. The reset test
drives rst_n from x to low, which is a falling edge.

11. Control block through the OpenROAD flow
===========================================

The control block ``lowifpole_ctrl`` (note 15) is taken through the kit's
stock OpenROAD-flow-scripts with PLATFORM ihp-sg13g2 by ``flow/run.sh``, which
``make flow`` and the ``flow`` bench run. Every output is written under
``build/flow``. Before the calibrator was added the flow took the trim
register alone, with the same settings on a 140 um die.

The block is timed for a clk_ref period of 62.5 ns (16 MHz) and an sclk
period of 100 ns (10 MHz). sen is constrained as a third clock of 100 ns
whose rising edge lies midway between sclk edges, which gives each crossing
between sclk and sen half a period. sdi has an input delay of half an sclk
period and decision one of half a clk_ref period. t has an output delay of
zero against sen and against clk_ref and a load of 1 pF, and the squares,
rst, clk_cmp and cal_done a delay of zero against clk_ref and a load of
0.2 pF. The timing exceptions are listed below.

==========================================  ==================================
Exception                                   Reason
==========================================  ==================================
false path from rst_n, cal_en and pd        They reset the logic at once. The
                                            calibrator's release is timed from
                                            its synchroniser on.
false path between sclk or sen and clk_ref  The two marks of note 15.3 are
                                            static when the other side reads
                                            them.
==========================================  ==================================

The trim register has no reset synchroniser, so rst_n must be released while
sclk and sen are idle, and its recovery and removal are not timed.

The flow repairs both corners of the table at once (CORNERS = slow fast) under
a derate of 0.95 early and 1.05 late, with a hold margin of 0.1 ns. After
routing, ``flow/slack.tcl`` times the design again with one corner's Liberty
alone, the same derate and the parasitics extracted from the routed layout.

===========  ===================================
Corner       Liberty
===========  ===================================
slow         sg13g2_stdcell_slow_1p08V_125C.lib
fast         sg13g2_stdcell_fast_1p32V_m40C.lib
===========  ===================================

The floorplan and the settings that differ from the platform's are given
below. On the core of 100 um that the power ring needs, the calibrator filled
60 % of the core and the placer could not keep its target density of 0.5, so
the die grew to 160 um. The clock tree's leaf clusters are held to the
Liberty fanout limit of 8.

==============================  ===============================================
Setting                         Value
==============================  ===============================================
Die                             160 x 160 um
Core                            120 x 120 um, 20 um inside the die
Place density                   0.5
Tracks, Metal1 to Metal5        0.48 um in x, 0.42 um in y
Global route layer adjustment   0.3
CTS_CLUSTER_SIZE                8
CTS_BUF_DISTANCE                100 um
Fill cells                      sg13g2_fill_1 and sg13g2_fill_2, no decap
==============================  ===============================================

The ``flow`` bench (``signoff sim signoff/lowifpole.toml flow --corner tt``)
gave the figures below in 80 s on two cores. The routed block holds 60
flip-flops and one latch in 5675 um2 of cells (41 % of the core). Violations
are summed from the detailed router's DRC report, the antenna check, the
placement checks, the slew, capacitance and fanout limits, the flow's own
setup and hold counts and the kit's DRC deck on the final GDS. The trim
register alone had read 48.603 and 49.419 ns of setup slack and 0.303 and
0.127 ns of hold slack.

===========================  =========  ===========
Figure                       Limit      Value
===========================  =========  ===========
violations                   max 0      0
setup slack, slow (ns)       min 0      30.165
hold slack, slow (ns)        min 0      0.288
setup slack, fast (ns)       min 0      30.799
hold slack, fast (ns)        min 0      0.122
===========================  =========  ===========

The worst setup path at both corners runs from the calibrator's state into
the latch of its clock gate, which must settle before clk_ref falls, so it
has half a clk_ref period. OpenSTA infers a clock-gating check on the gate's
AND, with 30.5 ns of setup slack at the slow corner. No LVS of the block was
run, because the flow's own ``make lvs`` fails as installed.

11.1 Density errors in the kit's DRC deck
-----------------------------------------

The kit's minimal deck on the first ``6_final.gds`` (the flow's ``make drc``)
reported 15 errors. Every one was a global density or coverage rule (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) marked on the whole die.
These rules hold for a whole chip after its fill, and a 140 um block cannot
meet them alone. ``flow/run.sh`` now runs the deck with its own switch
``densityRules=false``, which left no error.

12. Power-down
==============

The pin ``pd`` (high = off) is added to the top level ``lowifpole``, to
``lowifpole_bias``, to ``lowifpole_buffer`` and to the model
``lowifpole_model``. Every figure below comes from the schematic of pole 1,
the bias block and the buffer with pole 2 from its extraction, unless it says
that it comes from the model. No mismatch sample, crossing or whole sign-off
was run for these notes. These figures were taken on the poles at
their earlier sizes, before note 13, except where a sentence names the CI
run of the resized filter.

12.1 Construction
-----------------

In the bias block a PMOS switch between the iref pin and the top of the
reference diode stack opens the reference path. Its drop therefore costs only
the compliance of the reference and leaves every mirror at the reference VGS.
With ref_mid held at vss every mirror is off, and the cascode line ref_top
drains through its own diode. A PMOS pulls vbp to vdd, so the rppd bias
resistors hold every M_IN gate at vdd. In the buffer a PMOS at the top of the
rhigh divider opens, and the follower gates fall to vss through the divider's
lower resistor and the gate resistors.

The following table lists the added devices.

=========  ===========  ==============  ======================================
Block      Device       Size (W/L)      Function
=========  ===========  ==============  ======================================
bias       xref_switch  4u/0.5u, ng 2   series switch of the reference, gate pd
bias       xinverter_p  0.5u/1u         inverter of pd into pd_bar
bias       xinverter_n  0.3u/1u         inverter of pd into pd_bar
bias       xvbp_off     1u/0.5u         pulls vbp to vdd, gate pd_bar
bias       xref_off     0.3u/2u         pulls ref_mid to vss, gate pd
bias       xvbn_off     0.3u/2u         pulls vbn_buf to vss, gate pd
buffer     xswitch      4u/0.5u, ng 2   opens the gate divider, gate pd
=========  ===========  ==============  ======================================

The two pull-downs are narrow and long because with pd low their leakage is
taken from the reference and from the vbn_buf chain. At fast_hot that is
2.8 nA, 0.14 % of the reference. The well of the series switch is on vdd. With
the well on iref the drop was 8 mV at slow_cold and 34 mV at fast_hot, against
11 mV and 0.12 V on vdd (operating points of the bias block alone with the
bench's reference, one-off decks, not kept). The reference has plenty of
headroom at fast_hot, so the shared well was kept.

Every bench now feeds iref from a model of the system's reference, an ideal
2 uA into a 20u/5u PMOS diode mirrored 1:1 by an equal PMOS. pd turns its
ideal input off through a smooth threshold at vdd/2. Its two devices are left
out of the mismatch draw, because the accuracy of the reference belongs to
the system. Its input branch is drawn from the bench supply and counts in the
supply current and the power. pd is tied low through the register's 1 kOhm in
every bench, and directly in the characterisation, like its trim pins. The
committed model cards and mismatch sigmas were written again from the new
netlists (``make model-parameters``). In the model, pd turns the reference
current and with it every current of the bias module off, closes switches of
vbp to vdd and of vbn_buf to vss, and opens the top of the buffer's divider.

12.2 Figures
------------

The following table gives the ``pd`` bench at each corner
(``signoff sim signoff/lowifpole.toml pd --corner tt,slow_cold,fast_hot -j 2``).
The bench trims, runs a transient through a pd cycle under a +2 MHz
positive-sequence tone of 1 mV and starts the AC sweeps after the cycle from
the transient's final node voltages. The differences are those against the
same sweeps without a cycle.

=========  ====  ===================  ============  ========  ========  ==========
Corner     Code  Supply current (nA)  Wake-up (us)  d_f0 (%)  d_bw (%)  d_irr (dB)
=========  ====  ===================  ============  ========  ========  ==========
tt         13    9.2                  12.2          0.004     0.02      -0.003
slow_cold  9     5.4                  13.1          0.015     0.08      -0.008
fast_hot   15    215.0                8.0           0.001     0.007     -0.001
=========  ====  ===================  ============  ========  ========  ==========

These figures were taken on the poles before their resizing (note 13). The CI
run of 2026-12-23 on the resized filter with the redrawn pole 2 reads a supply
current of 8.7, 5.5 and 215.7 nA and a wake-up of 13.3, 16.5 and 10.0 us at
tt, slow_cold and fast_hot, with f0, bw and irr after a pd cycle within
0.004 %, 0.023 % and 0.003 dB of those without one.

The following table gives the new devices and the reference with pd low, from
the operating point of the bench's deck with pd low and the tone off (a
one-off deck, not kept).

====================================  =========  =====  =========
Quantity                              slow_cold  tt     fast_hot
====================================  =========  =====  =========
iref pin (V)                          0.709      0.559  0.469
drop of the series switch (mV)        11         39     119
VDSAT of the series switch (mV)       196        150    154
reference mirror, VDS - VDSAT (V)     0.253      0.499  0.689
reference mirror output (uA)          1.988      2.012  2.024
divider switch, drop (mV)             1.1        1.8    2.9
divider current (uA)                  0.62       1.00   1.68
====================================  =========  =====  =========

At slow_cold the reference mirror keeps 0.25 V over VDSAT with 1.08 V. The
series switch carries its 2 uA below VDSAT at every corner. The block's own
mirrors keep the margins they had, the least being 0.057 V over VDSAT on the
bit mirrors at fast_hot. The divider switch measures 1.7 to 1.8 kOhm, which
moves the output common mode by at most 2 mV.

The waveforms of the pd transient show ref_mid under 10 % of its level
within 0.14 us of the rise of pd, and vbp within 10 mV of vdd after 2.6 us at
slow_cold and 1.9 us at fast_hot. When pd rises the sinks turn off before the
follower gates fall, so the outputs first rise by about 0.12 V and then drift
down on leakage. When pd falls vbn_buf returns ahead of the follower gates,
so the outputs dip under 0.2 V for 0.8 us at tt and 2.4 us at slow_cold.
Pole 1's nodes swing to -58 mV at tt and fast_hot in that interval. After the
fall ref_mid is within 1 % in 0.7 to 0.8 us, vbp within 5 mV in 6.5 to 9.3 us
and pole 1's gates within 10 mV in 7.1 to 10.2 us, which sets the wake-up
time.

12.3 Supply current 50 us after pd rises
----------------------------------------

At slow_cold the bench reads 5.4 nA, while an operating point with pd high
reads 0.065 nA (the one-off deck of section 2 with pd high). In a transient
with the device currents saved, 5.1 nA of it flows through xvbp_off, and
less than 0.03 nA of that enters the DAC branches.

The rest recharges pole 2's 2 pF coupling capacitors. Their gate side is held
at vdd through rppd from vbp, and their other side is a pole 1 node, which
discharges slowly through M_RE in deep subthreshold (0.204 V 20 us after the
rise of pd and 0.177 V after 50 us at slow_cold). Its fall of 0.55 mV/us on
8 pF of coupling capacitance is 4.4 nA. The current falls from 19 nA at 20 us
to 5 nA at 50 us. It is displacement current rather than leakage, and the row
reads it as specified. At tt the bench reads 9.2 nA against 6.4 nA at DC.

12.4 Leakage at fast_hot
------------------------

The review of the plan estimated 30 to 60 nA of leakage apart from iref at
fast_hot. The bench reads 215 nA. An operating point with pd high (section 2)
splits it as follows.

=================================================  ============
Path                                               Current (nA)
=================================================  ============
four followers                                     98
DAC branches through xvbp_off                      59
vbn_buf chain (xbuffer_pdiode, xbuffer_psource)    29
M_IN of both poles                                 24
rest, the reference included                       5
=================================================  ============

The followers sit with the gate at vss, the output at 36 mV and 1.28 V
across them, and the NMOS off current at ff, 85 C is about 10 nA/um. The DAC
branches leak through their cascodes and mirrors with vbp at vdd. The row
holds at fast_hot with a margin of 4.6, so nothing was changed. A PMOS that
pulls pgate to vdd would remove most of the vbn_buf chain's 29 nA.

12.5 Reference current below the earlier stand-in
-------------------------------------------------

With the mirror reference the trim picked code 13 at tt and 15 at fast_hot,
against 12 and 14 before, and f0 at the reset code fell from 2.154 to
2.140 MHz at tt
(``signoff sim signoff/lowifpole.toml ac ac_reset tran cmloop noise --corner tt,slow_cold,fast_hot --samples 0 -j 2``,
on this tree and on the tree before the change).

The earlier reference was an ideal 2 uA with 20 MOhm to vdd, which delivered
2.034 uA at tt, 2.019 uA at slow_cold and 2.048 uA at fast_hot. The mirror
delivers 2.012, 1.988 and 2.024 uA, about 1 % less, which lowers every pole
current by the same amount. The pin alone changes almost nothing. A copy of
this tree whose benches kept the earlier reference read f0 at the reset code
of 2.1534, 2.3318 and 2.0589 MHz at tt, slow_cold and fast_hot, against
2.1539, 2.3321 and 2.0617 MHz before (``ac_reset``, same command). The
0.14 % at fast_hot comes from the leakage of xref_off and xvbn_off.

The table gives the rows that moved, from the same runs.

==================================  ==========  ==========
Figure                              before      now
==================================  ==========  ==========
f0 at code 16, tt (MHz)             2.154       2.140
code after trim, tt / fast_hot      12 / 14     13 / 15
power, tt (uW)                      142.5       146.5
start-up, slow_cold (us)            17.6        17.2
cm_loop_pole2, fast_hot             0.6176      0.6175
==================================  ==========  ==========

Of the 4.1 uW at tt, 2.4 uW is the reference's input branch and the rest the
higher code. At the slow end of the trim range (ss, wcs, 85 C, 1.08 V) the
trim now asks for code 28.8 against 28.3, and at the fast end (ff, bcs,
-40 C, 1.32 V) for 1.0 against 0.9
(``signoff sim signoff/lowifpole.toml ac --corner slow_cold --at temp=85 --samples 0 -j 2``
and ``--corner fast_hot --at temp=-40``). A refusal now lies 3.7 % of f0 away
at the slow end and 6.1 % at the fast end.

12.6 Model against the transistors at slow_cold
-----------------------------------------------

The ``model`` bench reads an f0 error of 2.18 % at slow_cold against 0.35 %
before (``signoff sim signoff/lowifpole.toml model --corner slow_cold -j 2``).
The transistors trimmed to code 9 and the model to code 10, neighbouring
codes that move f0 by about 2 %, as happened at fast_hot before. At tt and
fast_hot both picked the same code, and the error is 0.20 % and 0.24 %. The
row holds with its 3 %.

12.7 Off current of the model
-----------------------------

The model's unit test with pd high first bounded the supply current at
10 nA and read 12.5 nA (``python3 -m pytest -q tests/test_model.py``). The
fitted curves of M_IN and of the followers follow their tangents far below
their fit windows, so the model keeps a few nA a device where the transistors
leak 0.1 nA at tt. The test now bounds it at 50 nA, still far under the 1 uA
of an open divider. The power-down rows are judged on the transistors only.

12.8 Planted fault
------------------

``tests/faults/buffer_divider_on_in_pd.patch`` ties the gate of the buffer's
divider switch to vss, so the divider stays on in power-down. On a patched
copy the ``pd`` bench read 1020 nA at tt, against the 100 nA of
pd_current_tt (``signoff sim signoff/lowifpole.toml pd --corner tt -j 2``),
and the fault is aimed at that row.

13. Yield margin
================

Both complex poles were resized so that irr and bw after trim hold on 300
mismatch samples at tt, slow_cold and fast_hot. Each node device (M_RE,
M_NEG, M_IM) keeps the finger width of the 2 um design and gains fingers and
length. Pole 1 runs at L 4 um with three times the fingers, six times the
gate area, and pole 2 at L 3.5 um with twice the gate width, 3.5 times the
gate area. Pole 1's M_IN is 4 um long. The M_NEG to M_RE ratio restores Q to
2.31 and 3.34 at tt, and pole 1's node MIM centres bw. The topology, the
ports and the 1.25 um M_IM finger of both poles are unchanged.

Every figure in this section comes from the schematic, with pole 2's
estimated wire loads (section 13.4.1), unless it names the extraction,
because the sizes were set before pole 2 was drawn again. Section 14 gives
the figures of the whole filter with pole 2 from its new extraction.

13.1 Sizes
----------

The table gives the transistors of each node. gm/ID is read at tt after
trim (code 12) with ``python3 tools/operating_point.py --corner tt
--schematic``. The earlier size is W / L / ng in um.

====  ======  ======  ======  ==  ===========  ==========  =====  =============
Pole  Device  W (um)  L (um)  ng  finger (um)  area (um2)  gm/ID  earlier
====  ======  ======  ======  ==  ===========  ==========  =====  =============
1     M_IN    54.88   4       28  1.96         219.5       14.9   28 / 2 / 14
1     M_RE    5.31    4       3   1.77         21.24       15.4   1.77 / 2 / 1
1     M_NEG   4.26    4       3   1.42         17.04       15.5   1.42 / 2 / 1
1     M_IM    7.5     4       6   1.25         30.0        15.5   2.5 / 2 / 2
2     M_IN    35.805  2       21  1.705        71.61       15.1   42 / 2 / 21
2     M_RE    4.665   3.5     3   1.555        16.33       14.6   2.345 / 2 / 1
2     M_NEG   4.155   3.5     3   1.385        14.54       14.6   2.06 / 2 / 1
2     M_IM    7.5     3.5     6   1.25         26.25       14.7   3.75 / 2 / 3
====  ======  ======  ======  ==  ===========  ==========  =====  =============

The passive parts that changed are listed below. The coupling MIMs (36.5 um
square) and pole 2's rppd (1055 um) are unchanged.

==========================  ========================  ========================
Part                        Now                       Earlier
==========================  ========================  ========================
pole 1 node MIM             50.16 um square, 3.78 pF  46.95 um square, 3.31 pF
pole 1 rppd bias resistor   0.5 x 870 um, 450 kOhm    0.5 x 1190 um, 620 kOhm
pole 2 node MIM             49.61 um square, 3.70 pF  51.3 um square, 3.96 pF
==========================  ========================  ========================

The node gates add 0.40 pF (pole 1) and 0.35 pF (pole 2), which came out of
the node MIMs. Pole 1's node MIM and M_IN were then raised together, by
about 14 % and 24 %, which keeps f_p and runs pole 1's node devices at gm/ID
15.4 instead of 16.4 at tt for the irr tail. Pole 1's rppd was
shortened because M_IN's gate grew from 0.37 to 1.5 pF, and the gate's
high-pass corner is 100 kHz again. Pole 2's M_IN is narrower than before,
because its longer node devices reach the same gm with less current. The
supply power at tt is 136.1 uW.

13.2 Mismatch by device group
-----------------------------

``tools/tails.py`` (``make tails``) writes one copy of the leaf cells for
each group, with ``mm_ok=0`` on every kit instance outside the group, and
runs the ``ac`` bench after trim on it with the mismatch header of the
corner, seeds 1 to 40. Devices are classified by their nets, so the fingers
of an extraction join their device. A pole's groups are M_IN, M_RE, M_NEG,
M_IM, the node MIM and the coupling network (coupling MIM and rppd). The
bias block and the buffer form one more group, and "all" has mismatch on
every instance. The image column is the rms image ratio that a group adds to
the nominal one, sqrt(mean(r^2) - r0^2) with r = 10^(-irr/20), because image
powers add over independent groups while dB do not. The last line adds the
groups up against "all".

The table below is the design before resizing, with pole 2 from its
extraction, made by ``python3 tools/tails.py --corner slow_cold --samples
40`` after ``flock /tmp/lowifpole_pcells.lock make layout extract``.

===============  ====  ========  =====  =====  =====  =======  =====  =====
Group            inst  irr mean  sigma  worst  image  bw mean  sigma  f0 sd
                       (dB)      (dB)   (dB)   (%)    (MHz)    (kHz)  (kHz)
===============  ====  ========  =====  =====  =====  =======  =====  =====
nominal          0     34.05                          0.9657
pole1 M_IN       4     31.75     1.45   29.13  1.77   0.9663   3.1    1.8
pole1 M_RE       4     32.15     1.61   27.72  1.62   0.9637   15.9   4.1
pole1 M_NEG      4     32.21     1.58   27.79  1.59   0.9666   3.7    8.2
pole1 M_IM       4     29.51     2.64   25.33  3.05   0.9689   12.7   4.1
pole1 node MIM   4     34.05     0.02   34.02  0.04   0.9657   0.2    0.1
pole1 coupling   8     34.05     0.01   34.04  -0.04  0.9657   0.0    0.0
pole2 M_IN       84    33.93     0.13   33.58  0.34   0.9654   3.6    1.3
pole2 M_RE       4     33.95     0.16   33.66  0.30   0.9672   10.1   9.9
pole2 M_NEG      4     33.65     0.31   32.77  0.62   0.9658   4.0    3.5
pole2 M_IM       12    33.71     0.33   32.80  0.58   0.9621   13.8   6.5
pole2 node MIM   4     34.05     0.00   34.04  -0.01  0.9658   0.2    0.1
pole2 coupling   8     34.05     0.00   34.05  -0.01  0.9657   0.0    0.0
bias and buffer  43    34.05     0.02   33.99  0.04   0.9660   5.9    11.7
all              197   28.84     2.71   23.78  3.44   0.9685   28.5   15.0
groups, summed                                 4.31            28.2
===============  ====  ========  =====  =====  =====  =======  =====  =====

Pole 1 sets the irr tail. Its M_IM gives the largest share, then its M_IN,
M_RE and M_NEG alike. Pole 2's devices are shielded by pole 1, which already
rejects the negative-sequence input before it reaches pole 2. The bw tail
comes from M_RE and M_IM of both poles. The MIMs and the coupling networks
add almost nothing. The shares follow the DC current error that a device
puts on its node (its gm times its Vt spread) more closely than its own gm
error. Such an offset moves the nodes apart at DC, through an impedance near
1/gm_IM, and so shifts every gm of the pair. This is why M_IN, whose Vt
spread is 0.29 mV against about 2 mV for the node devices, still costs 1.8 %
of image.

The table below is the final design, made by ``python3 tools/tails.py
--corner slow_cold --samples 40 --schematic``.

===============  ====  ========  =====  =====  =====  =======  =====  =====
Group            inst  irr mean  sigma  worst  image  bw mean  sigma  f0 sd
                       (dB)      (dB)   (dB)   (%)    (MHz)    (kHz)  (kHz)
===============  ====  ========  =====  =====  =====  =======  =====  =====
nominal          0     35.49                          0.9851
pole1 M_IN       4     34.00     0.96   32.16  1.12   0.9854   2.1    0.9
pole1 M_RE       4     34.31     1.03   31.36  1.00   0.9845   3.9    1.8
pole1 M_NEG      4     34.32     1.02   31.39  0.99   0.9845   2.7    4.0
pole1 M_IM       4     32.49     1.82   29.49  1.82   0.9863   6.6    1.8
pole1 node MIM   4     35.48     0.01   35.45  0.06   0.9851   0.2    0.1
pole1 coupling   8     35.48     0.01   35.44  0.07   0.9851   0.0    0.0
pole2 M_IN       4     35.29     0.19   34.77  0.37   0.9844   4.9    1.6
pole2 M_RE       4     35.37     0.15   34.96  0.28   0.9854   4.1    7.3
pole2 M_NEG      4     35.24     0.27   34.53  0.41   0.9850   5.8    2.1
pole2 M_IM       4     34.99     0.35   34.39  0.59   0.9827   9.1    3.8
pole2 node MIM   4     35.49     0.00   35.48  0.01   0.9852   0.3    0.1
pole2 coupling   8     35.49     0.00   35.48  -0.02  0.9851   0.0    0.0
bias and buffer  43    35.45     0.06   35.31  0.16   0.9908   8.5    16.5
all              99    32.11     2.06   27.63  2.02   0.9905   15.4   16.2
groups, summed                                 2.70            17.3
===============  ====  ========  =====  =====  =====  =======  =====  =====

The image added by mismatch fell from 3.44 % to 2.02 % and the bw sigma from
28.5 to 15.4 kHz, although Q now stands near its plan, which makes G_DM about
25 % more sensitive in pole 2. The bias and buffer group moves bw through
f0, because the DAC's mismatch shifts where the trim code lands and bw
follows f0. With 40 samples a group's image figure is known to about 15 %,
and the sums read 25 to 35 % above "all" in both tables, so the image
column ranks the groups rather than adding up exactly. The bw variances add
up within 12 %.

13.3 Results
------------

13.3.1 Mismatch runs
~~~~~~~~~~~~~~~~~~~~

The table gives the 300-sample runs of the ``ac`` bench after trim, made by
``signoff sim signoff/lowifpole.toml ac --corner CORNER --schematic --samples
300 -j 2`` at each corner. The same runs give the trim end rows with 300
samples: f0 after trim lies between 1.974 and 2.007 MHz at the slow end
(codes 27 to 30) and between 1.949 and 2.047 MHz at the fast end.

===================================  ============  ==============  ==============  ==============
Figure, 300 samples                  Target        tt              slow_cold       fast_hot
===================================  ============  ==============  ==============  ==============
irr, worst (dB)                      at least 25   27.12           25.89           27.91
irr, 1 % quantile (dB)                             28.51           27.46           29.15
irr, mean of 300 (dB)                              32.60           32.18           32.61
irr, mean of samples 1 to 30 (dB)    aim 31        32.65           32.22           32.68
bw (MHz)                             0.9 to 1.1    0.964 to 1.064  0.929 to 1.048  0.993 to 1.064
f0 (MHz)                             1.8 to 2.2    1.969 to 2.032  1.967 to 2.039  1.976 to 2.023
rej5, worst (dB)                                   29.46           29.46           28.86
phase fall of H+, worst (deg)        at least 180  285.3           281.8           286.3
===================================  ============  ==============  ==============  ==============

Before resizing, 300 samples at slow_cold with pole 2 from its extraction
read irr from 21.68 dB (1 % quantile 23.05 dB, mean 29.11 dB) and bw from
0.877 to 1.045 MHz (``signoff sim signoff/lowifpole.toml ac --corner
slow_cold --samples 300 -j 2``).

13.3.2 Nominal rows
~~~~~~~~~~~~~~~~~~~

The table gives the nominal figures of the final design. The ``ac`` figures
come from the runs of section 13.3.1. The others come from ``signoff sim
signoff/lowifpole.toml cmloop tran noise ac_reset --corner
tt,slow_cold,fast_hot --schematic -j 2``, ``signoff sim
signoff/lowifpole.toml model --corner tt,slow_cold,fast_hot --schematic -j
2``, ``signoff sim signoff/lowifpole.toml im3 ...`` with the same options,
``signoff sim signoff/lowifpole_pole2.toml cmloop --schematic -j 2`` and
``signoff sim crossings/lowifpole_crossings.toml pole1 pole2 --corner
tt,slow_cold,fast_hot --schematic -j 2``.

======================================  ===============  ======  =========  ========
Figure                                  Limit or aim     tt      slow_cold  fast_hot
======================================  ===============  ======  =========  ========
trim code                                                12      8          15
f0 after trim (MHz)                     1.8 to 2.2       1.980   1.987      1.989
bw after trim (MHz)                     0.9 to 1.1       1.002   0.985      1.024
irr, nominal (dB)                                        35.36   35.49      34.82
rej5 (dB)                               aim 30           30.47   30.66      29.66
cm_loop_pole1, worst code               at most 0.7      0.542   0.527      0.549
cm_loop_pole2, worst code               at most 0.7      0.640   0.630      0.641
pole 2 alone, cm_loop, worst code       at most 0.7      0.640   0.630      0.641
startup (us)                            at most 50       12.3    16.9       8.5
power (uW)                              150 at tt        136.1   105.3      167.4
irn (uVrms)                             at most 250      34.4    28.5       39.9
function, transient irr (dB)            at least 21      35.4    35.6       34.8
function_tt, f0 at code 16 (MHz)        1.8 to 2.2       2.153
model_f0 (%)                            at most 3        1.96    0.60       0.26
model_bw_trimmed (MHz)                  0.9 to 1.1       1.023   0.985      1.021
im3, model (dBc)                        at least 45      75.6    71.2       78.2
pole 1 f_p at code 16 (MHz)                              1.775   1.960      1.674
pole 1 Q at code 16                     aim 2.33         2.31    2.26       2.29
pole 2 f_p at code 16 (MHz)                              2.566   2.812      2.445
pole 2 Q at code 16                     aim 3.33         3.34    3.43       3.12
======================================  ===============  ======  =========  ========

irn rose from 21 to 29 uVrms at slow_cold, because pole 1's larger M_IN gate
takes more of the input from the 2 pF coupling MIM and the gain fell from
32.4 to 28.2 dB. rej5 misses its 30 dB aim by 0.34 dB at fast_hot, where
pole 2's Q falls to 3.12. The pole nodes of the ``tran`` runs rise with the
supply ramp, overshoot to 0.37 to 0.49 V at its end and settle without
ringing, within 17 us of the supply reaching 99 % at slow_cold.

13.3.3 Operating points
~~~~~~~~~~~~~~~~~~~~~~~

The table gives the I+ node of each pole after trim, made by ``python3
tools/operating_point.py --corner CORNER --schematic``. Every node device
has the same VGS and VDS within a pole, and M_IN keeps 0.61 V over its VDSAT
at slow_cold and 1.08 V (0.58 V at code 16).

=========  =========  =======  =======  =====  =======  =========  ==========
Corner     Device     ID (uA)  gm (uS)  gm/ID  VDS (V)  VDSAT (V)  margin (V)
=========  =========  =======  =======  =====  =======  =========  ==========
slow_cold  1 M_IN     6.09     112.6    18.5   0.719    0.113      0.606
slow_cold  1 M_RE     1.99     39.3     19.7   0.361    0.111      0.249
slow_cold  1 M_NEG    1.51     30.3     20.1   0.361    0.110      0.250
slow_cold  1 M_IM     2.59     52.3     20.2   0.361    0.110      0.251
slow_cold  2 M_IN     7.72     145.1    18.8   0.708    0.112      0.596
slow_cold  2 M_RE     2.27     42.8     18.9   0.372    0.114      0.258
slow_cold  2 M_NEG    1.97     37.4     19.0   0.372    0.114      0.259
slow_cold  2 M_IM     3.48     66.5     19.1   0.372    0.113      0.259
fast_hot   1 M_IN     8.08     103.6    12.8   1.079    0.165      0.914
fast_hot   1 M_RE     2.52     31.9     12.7   0.241    0.171      0.070
fast_hot   1 M_NEG    2.01     25.5     12.7   0.241    0.170      0.071
fast_hot   1 M_IM     3.55     44.9     12.7   0.241    0.171      0.071
fast_hot   2 M_IN     10.47    135.5    12.9   1.063    0.164      0.899
fast_hot   2 M_RE     2.99     35.7     11.9   0.257    0.177      0.080
fast_hot   2 M_NEG    2.66     31.8     11.9   0.257    0.177      0.080
fast_hot   2 M_IM     4.81     57.4     11.9   0.257    0.177      0.080
=========  =========  =======  =======  =====  =======  =========  ==========

The ratio of pole 1's M_IN current (L 4 um) to pole 2's (L 2 um, as the
vbp diode) at code 16 moves from 0.778 at tt to 0.785 at slow_cold and 0.772
at fast_hot (``python3 tools/operating_point.py --corner CORNER --schematic
--code 16``), which is part of the spread of bw over the corners.

13.3.4 Excess phase of M_IM
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same tool drives M_IM's fingers alone at f_p, gate and drain at the node
level of its operating point, and takes the excess phase as -Im(y21)/Re(y21).
This is the phase that every simulation of the filter carries. The gm/ID
tables give the larger estimate f_p/f_T of the plan, read at the node VGS and
interpolated in log L between the 3 um and 5 um tables. The table gives both.

========================  =========  =====  ========
Estimate                  slow_cold  tt     fast_hot
========================  =========  =====  ========
pole 1 (L 4 um), deck     0.012      0.013  0.015
pole 1, f_p/f_T           0.023      0.029  0.035
pole 2 (L 3.5 um), deck   0.012      0.014  0.015
pole 2, f_p/f_T           0.024      0.029  0.035
========================  =========  =====  ========

The deck stays under 0.03 rad at every corner, and f_p/f_T at tt and
slow_cold. f_p/f_T reaches 0.035 at fast_hot, so by that estimate the
lengths sit at the bound that the design review put near 3.5 um. At tt the
phase takes 0.63 uS of pole 1's G_DM, which the M_NEG to M_RE ratio makes
up.

13.4 Failures met on the way
----------------------------

The runs of this section put the named sizes into both pole cells and use
``signoff sim signoff/lowifpole.toml ac --corner tt,slow_cold,fast_hot
--schematic --samples 0 -j 2`` (the ac command), ``signoff sim
crossings/lowifpole_crossings.toml pole1 pole2 --corner
tt,slow_cold,fast_hot --schematic -j 2`` (the pole command) and the pole
command with ``--corner tt --at temp=-40,27,85`` (the temperature command).
bw is quoted scaled to f0 = 2 MHz, because bw follows the f0 at which the
trim lands (about 2 % a code).

13.4.1 Wire loads of pole 2 to ground alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pole 2's schematic had no wire loads, and its drawn cell still has the
earlier sizes. 26.5 fF on each node and 41.9 fF on each M_IN gate, all to
ground, put f0 at code 16 1.0 % above the extraction at tt and pole 1's Q
2.5 % below it (2.092 against 2.145, the ac and pole commands at the
earlier sizes, against the same without ``--schematic``). Of the 41.9 fF on
each gate, 5.6 fF reach the gate's own node, which feeds back to the gate,
and 1.0 to 1.5 fF of each node's 26.5 fF reach the other node of its pair
and the node of the other channel. With the estimate split by its far net
in the same way, f0 agrees within 0.3 % and both Qs within 0.6 % at the
three corners. The split estimate stood in pole 2's cell while it was sized
and was removed once the cell was drawn again and extracted.

13.4.2 Wide single fingers beside 1.25 um M_IM fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every node device at L 4 um and M_RE and M_NEG as single fingers of
5.23 and 4.34 um, pole 1's Q read 2.22 at tt and 2.04 at slow_cold (the pole
command). The narrow M_IM fingers and the wide M_RE and M_NEG have
different threshold shifts, so M_IM took 38 % of the node current at tt and
34 % at slow_cold (``python3 tools/operating_point.py --corner CORNER
--schematic``). The 2 um design had narrow fingers on every node device. The node devices now keep the 2 um design's finger
widths and take more fingers.

13.4.3 Two lengths in one node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M_RE and M_NEG at L 5 um beside M_IM at L 4 um in pole 1, the longer
devices took more current at the node's VGS, M_IM ran at gm/ID 15.1 against
13.6 for M_RE at tt, and pole 1's Q moved from 1.96 at slow_cold to 2.21 at
fast_hot (the pole command). All node devices of a pole now share one length.

13.4.4 Pole 2's single-finger M_RE and M_NEG
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pole 1's fingers kept and pole 2's M_RE and M_NEG as single fingers of
4.64 and 4.17 um, bw after trim, scaled to f0 = 2 MHz, read 0.939 MHz at
slow_cold and 1.040 MHz at fast_hot against 1.000 MHz at tt (the ac command).
At tt alone the stagger f_p2/f_p1 rose from 1.431 at -40 C to 1.446 at 85 C
(the temperature command), while both Qs fell with temperature. Three
fingers of 1.555 and 1.385 um, near pole 1's widths, hold the stagger at
1.444 to 1.447 over the same range. Scaled bw after trim now lies 2.0 %
under its tt value at slow_cold and 1.7 % over it at fast_hot.

13.4.5 A longer pole 1 against pole 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pole 1 at L 5 um (eight M_IM fingers) and pole 2 at L 3.5 um, the
temperature command showed the stagger within 0.2 %, yet bw after trim,
scaled, read 0.957 MHz at slow_cold and 1.038 MHz at fast_hot (the ac
command). The larger gate share of pole 1's node capacitance does not follow
the MIM corner (wcs and bcs move the MIM by 10 %), so the two poles' f_p
part. With cap_typ in place of cap_wcs and cap_bcs in the corner header, in
a run-folder copy of the ac bench, the same sizes read 0.988 and 1.007 MHz.
The lengths of the two poles now differ by only 0.5 um, and the cap corner
moves the final design's scaled bw by 1.3 % at either end.

13.4.6 Characterisation window of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench stopped at fast_hot: "pole1 M_NEG: fit misses the data by
0.22 % in the core and 2.22 % in the window (limits 0.5 % and 2.0 %)"
(``signoff sim signoff/lowifpole.toml model --corner fast_hot --schematic``).
The worst points lay at a drain of 0.13 V with the gate near 0.25 V, where
the 4 um devices are in triode (VDSAT 0.17 V). Raising pole 1's node by
16 mV did not help, because the window follows the node. The circuit never
works there, since every node device sees VDS equal to the node voltage
(0.24 V or more). The characterisation now leaves out drain voltages under
0.13 V instead of 0.12 V, and every model row is met at the three corners
(the model cards were written again with ``make model-parameters``).

13.4.7 Fingers of pole 1's M_IN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rounding pole 1's M_IN from 23 fingers of 2.43 um to 28 fingers of 2.0 um
at the same width raised its current through the PMOS narrow-width shift,
and bw after trim at tt fell by 3 % (the ac command). The width was then set
again, to 54.88 um in 1.96 um fingers, with the finger count fixed.

13.5 The model over mismatch
----------------------------

The model's mismatch sigmas were taken again from the new sizes (``make
model-parameters``, 20 seeds at tt). The node devices of pole 1 now read half
their earlier relative sigma (M_RE 0.68 %, M_NEG 0.90 % and M_IM 0.66 %
against 1.39, 1.84 and 1.34 %), pole 2's 60 to 76 % of theirs. The table
compares the model's image rejection over 30 draws with that of the
transistors over the 30 samples of the sign-off at tt. The model's figures
come from ``python3 -m lowifpole.bench spread --corner tt --draws 30`` (seeds 1 to
30 of its own generator), and the transistors' from seeds 1 to 30 of the
``make yield`` run of 2026-12-23, with pole 2 extracted, which are the samples
of the sign-off's irr row.

=====================  ============  ===========
irr at tt, 30 samples  Transistors   Model
=====================  ============  ===========
mean (dB)              32.45         33.46
sigma (dB)             2.11          1.56
worst (dB)             28.48         29.51
bw sigma (kHz)         12.8          9.4
=====================  ============  ===========

The model reads a spread about a quarter narrower than the transistors. Its
mismatch moves each node's conductances and capacitance, but not the DC
offset with which a device shifts its node and with it every gm of the pair
(section 13.2), and it leaves out the bias block, the buffer and the coupling
networks. A system bench that depends on the irr tail must therefore use the
transistors or widen the model's sigmas.

14. The whole filter on the redrawn pole 2
==========================================

Pole 2 was drawn again at the sizes of section 13.1 and extracted, its
estimated wire loads were removed, and the whole filter was run on that
extraction. bw after trim read 1.001, 0.983 and 1.019 MHz at tt, slow_cold
and fast_hot without any further change to pole 1's node MIM (``signoff sim
signoff/lowifpole.toml ac --corner tt,slow_cold,fast_hot --samples 0``).

14.1 Bench reference at nan in source stepping
----------------------------------------------

The plain deck of pole 2's common-mode loop stopped at slow_cold on the
schematic with "Transient op failed, timestep too small" and "trouble with
node refgate" (``signoff sim signoff/lowifpole_pole2.toml cmloop --corner
slow_cold --schematic``). Gmin stepping had failed at one code, and source
stepping ramps vdd from zero while the bench's ideal 2 uA input still pulls
on the reference's PMOS diode, which drove refgate to nan. The bench's
reference input now gives way below 50 mV, as the sink transistor of a real
reference does, in every deck that has it. The deck then read 0.630, the
figure of the extracted cell. In normal operation refgate sits 0.5 V or more
above vss, where the change is below 1e-9 of the current.

14.2 A stray operating point in one sample of 900
-------------------------------------------------

The first ``make yield`` run lost tt sample 80 with "the -3 dB band is not
closed inside the sweep". Its response was flat at -65 dB. The operating
point that ngspice reported as converged had vbp at -1.0 V and one of pole
2's M_IN gates at -2.3e12 V, where the r3_cmc model of the rppd bias
resistor saturates its current (note 6). A run of the same sample from the
end of a supply ramp found the ordinary point (f0 2.016 MHz, bw 1.013 MHz,
irr 31.6 dB after trim). Every ``ac`` sweep of the transistors now writes
its operating point, checks the bias, gate and node levels against the rails
and, where one lies outside, runs again with the end of a supply ramp as a
nodeset. A point still outside the rails fails the bench. The run notes
each such retry in its log.

14.3 Planted faults on the resized pole 1
-----------------------------------------

The three faults of pole 1 were written again for its new netlist. The
diode-wired M_NEG now leaves rej5 at 25.1 to 26.0 dB after trim, just above
its 25 dB limit, because the restored Q of pole 2 carries the band's skirt.
The bandwidth falls to 0.59 to 0.66 MHz, so that fault is now aimed at the bw
row (``signoff sim signoff/lowifpole.toml ac --samples 0`` on a patched copy,
three corners). The too-wide M_NEG was first drawn 7.2 um in place of
4.26 um, the same ratio to M_RE as before. It gave a phase fall of H+ of -45
to 19 degrees after trim, but its f0 at code 16 fell to 1.58 MHz at
fast_hot, and in the fault run of CI two of the 90 samples asked the trim for
a code past 31, so the row had no value to fail. Between 5.6 and 6.4 um the
trim ran out at fast_hot even without mismatch. At 9.0 um f0 at code 16 lies
between 1.97 and 2.52 MHz and the phase fall between 48 and 83 degrees over
30 samples at each corner (``signoff sim signoff/lowifpole.toml ac --samples
30`` on a patched copy), so the fault now draws 9.0 um. The node MIM fault of the model bench no longer moves bw past
1.1 MHz with two digits swapped (50.16 to 51.06 um gave 1.05 to 1.09 MHz),
so it now types one wrong digit (53.16 um), which adds 12 % as the earlier
swap did and reads 1.21 to 1.23 MHz.


15. f0 calibrator
=================

The control block ``lowifpole_ctrl`` (``rtl/lowifpole_ctrl.sv``) holds the
trim register ``lowifpole_trim`` and the SAR calibrator ``lowifpole_cal``
(``rtl/lowifpole_cal.sv``) side by side. During a search t shows the trial
code. At any other time it shows the code loaded last, from a serial frame or
from a calibration. The ports are listed in the table below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
rst_n       in         Asynchronous reset of the whole block, active low
sclk        in         Serial clock of the trim register
sdi         in         Serial data, five bits, MSB first
sen         in         Rising edge latches a valid frame
clk_ref     in         16 MHz reference of the calibrator
cal_en      in         High starts a search, low aborts one under way
pd          in         High aborts a search under way
decision    in         Comparator output, 1 for a lead (f0 above 2 MHz)
cal_done    out        High from the loaded result to the next search
sq_i, sq_q  out        2 MHz squares, sq_q a quarter period behind sq_i
sq_ib       out        Complement of sq_i
sq_qb       out        Complement of sq_q
rst         out        High holds the detector's integrator in reset
clk_cmp     out        Comparator clock, decides on its rising edge
t[4:0]      out        Trim code to t4..t0 (t[4] is the MSB)
==========  =========  =====================================================

The parameter CODE_OFFSET (a signed integer, 0 as shipped, section 17.2) is
added to the SAR result, and the sum is clamped to 0..31 before it is loaded.

15.1 Sequence
-------------

A search starts whenever cal_en is high and pd is low, that is when cal_en
rises or when pd falls while cal_en stays high. Its first square edge comes
on the third rising edge of clk_ref after that. The trial code starts at 16
and the bits are decided MSB first. A decision of 1 clears the bit under
trial. Every bit takes 2305 cycles, counted as in the table below.

============  =========  ===  =======  ============================================
Count         Phase      rst  clk_cmp  Note
============  =========  ===  =======  ============================================
0             settle     1    1        previous bit's decision applied (clk_cmp
                                       is low at count 0 of bit 4)
1 to 255      settle     1    0        new trial code on t
256 to 2303   integrate  0    0        2048 cycles, 256 periods of the squares
2304          compare    0    1        decision sampled at the end of the cycle
============  =========  ===  =======  ============================================

clk_cmp therefore rises exactly 2048 cycles after rst falls and stays high
for two cycles. rst stays low through the compare cycle, so that the
integrator is not sent into reset while the comparator samples it. The
decision is taken into a flop 62.5 ns after clk_cmp rises and used one cycle
later, which gives the comparator's output a full cycle to resolve. The trial
code of bits 3 to 0 therefore settles for 255 cycles. After bit 0 one further
cycle, with clk_cmp still high, loads the result and raises cal_done. A
search takes 5 x 2305 + 1 = 11526 cycles from its first square edge, and
cal_done rises 720.5 us after cal_en.

The squares come from a four-bit twisted ring that steps once a cycle from
the search's start to the loaded result. sq_i is its first bit and sq_q its
third, two cycles later, and the complements are flops of their own. A bit is
2305 cycles long, one more than a whole number of periods, so each window
starts 45 degrees later in the square's period than the one before. Every
window holds whole periods, so the chopped integral does not depend on that.
Outside a search (idle, after the result or aborted) sq_i and sq_q are low,
sq_ib and sq_qb high, rst high and clk_cmp low.

15.2 Abort and clock gate
-------------------------

rst_n, cal_en and pd combine into one reset of the search, which is asserted
at once and released through two flops on clk_ref. A low cal_en or a high pd
therefore stops a search even if clk_ref has already stopped. The state, the
counters, the squares, rst and clk_cmp return to their idle values, and t
returns to the code loaded last because no search is under way. The result
register, cal_done and the calibrator's mark are reset by rst_n alone, so an
aborted search leaves cal_done low (it was cleared when the search started)
and the next search starts at the MSB.

The calibrator's flops run on a gated clk_ref. The gate is a latch,
transparent while clk_ref is low, ahead of an AND, and the flow maps them to
sg13g2_dllrq_1 and sg13g2_and2_1. The kit's own clock-gate cells are on the
platform's list of cells not to use. The gate is open from the release of
the search's reset until the result is loaded, and the two flops of the
synchroniser are the only ones on the free clk_ref. Icarus sees a behavioural
latch and a continuous AND. The gated flops wake in the same time step as the
edge of clk_ref and read the values from before it, because every flop is
written with non-blocking assignments.

15.3 Crossing between the serial port and the calibrator
--------------------------------------------------------

Two one-bit marks decide which code is the later. The trim register gained
an output frame_full, the condition under which a sen edge latches a frame,
which its own latch uses as well. The serial frame is unchanged. The marks
are listed in the table below.

============  =======  ==================================  ==========================
Mark          Clock    Loaded                              With
============  =======  ==================================  ==========================
serial_mark   sen      on a sen edge that latches a frame  cal_mark
cal_mark      clk_ref  when a result is loaded             the inverse of serial_mark
============  =======  ==================================  ==========================

Equal marks show the serial code, unequal ones the calibrated code. Each mark
is read only on its own side's load and changes only on the other side's, so
the crossing holds as long as a serial write does not fall within a few
nanoseconds of the cycle that loads a result. The system must not write a
frame during a search. One that does is still shown if the search is aborted,
and replaced if the search ends. The flow times no path between the two
clocks (note 11).

15.4 Testbenches
----------------

Three reset tests, from two testbenches, hold every output of the block (t,
cal_done, the squares, rst and clk_cmp) to its reset value. The first
(``benches/lowifpole_ctrl_reset_tb.sv``) asserts rst_n with every other
input still x, then toggles the serial port, clk_ref, cal_en and decision
during reset, and resets within a frame, within a search and after a whole
calibration. The second (``benches/lowifpole_ctrl_stopped_reset_tb.sv``)
sets every input to a known level in its declaration, keeps clk_ref stopped
throughout and runs twice. With its parameter HELD_FROM_ZERO at 0 it pulses
rst_n low from 5 ns for 200 ns. At 1 it declares rst_n low and releases it at
205 ns, so that no input has an edge at time zero. Each run then writes a
frame. It expects code 16 in reset, after the release and halfway through
the frame, and the written code after sen. All three tests read
``reset_unknowns = 0`` and ``reset_errors = 0``.

The self-checking testbench (``benches/lowifpole_ctrl_tb.sv``) runs three
copies of the block with CODE_OFFSET 0, +4 and -4 on the same inputs, each
with a detector that answers 1 when its trial code lies above a threshold.
The answer comes 5 ns after clk_cmp rises and reads x while clk_cmp is low. A
monitor holds every output of every copy to the cycle of the search from its
first square edge on (squares and their phase, rst, clk_cmp, trial code and
cal_done). The cases are listed in the table below.

========================================  ==========================================
Case                                      Expected
========================================  ==========================================
reset, then idle with clk_ref running     code 16, outputs static
one search, timed from its edges          256 settle and 2048 integration cycles a
                                          bit, 5 windows, sq_q 2 of 8 cycles behind
                                          sq_i, cal_done 720.5 us after cal_en
thresholds -1 to 32                       the threshold clamped to 0..31, plus the
                                          offset and clamped again, and static
                                          outputs after cal_done
serial write after cal_done, bad frames   the written code, bad frames change nothing
second calibration after a write          the calibrated code
pd mid-search, then pd low                old code and cal_done low at once, then a
                                          new search from the MSB
cal_en low mid-search                     the last calibration kept
cal_en low with clk_ref stopped           old code and static outputs at once
serial write during a search              replaced at the end, kept if aborted
pd pulse while idle                       code and cal_done kept
========================================  ==========================================

``python3 -m pytest tests/test_ctrl.py`` runs it in plain Icarus and fails on
any failure, a missing count or an Icarus message. It read ``990 passed, 0
failed`` in 24 s.

The planted fault ``tests/faults/cal_decision_inverted.patch`` inverts the
decision where the calibrator samples it. Every search then runs to an end of
the range. Thresholds -1 to 15 land on code 31 and thresholds 16 to 32 on
code 0 (before the offset), and the testbench reads 372 failures. The unit
test applies the fault to a copy and requires more than half of the 34
searches to land wrong. Under the trim register's fault
``tests/faults/trim_lsb_first.patch`` the same testbench reads code 28 after a
write of 7.

15.5 Reset with clk_ref stopped
-------------------------------

With every input at a known level from time zero and clk_ref stopped, an
rst_n pulse left t, the squares, rst and clk_cmp x in Icarus 13, and a whole
frame written after it still left t at xxxxx. The second reset testbench of
note 15.4 read ``reset_unknowns = 33`` (11 bits at each of its three looks),
while the first read 0.

arm_n was a net. With cal_en low before time zero, Icarus settled it at 0
before the synchroniser's flops waited on it, and an rst_n pulse with cal_en
low makes no edge on it. The synchroniser, run_n and every flop that run_n
resets kept x, and t followed the x state through the code multiplexer. A
flop's asynchronous clear in silicon acts on its level, so the gate netlist
resets. The first reset testbench missed the fault because it asserts rst_n
while cal_en and pd are still x, which is an edge on arm_n, and the logic
testbench runs clk_ref through its reset.

arm_n is now an always_comb variable. always_comb runs once at time zero
after every always procedure has started, so arm_n falls from x while the
flops wait on it, and they take their reset values whatever the inputs held
before. Both reset testbenches then read 0 unknown bits and 0 errors, the
control block's testbench ``990 passed, 0 failed``, and the planted
decision fault 372 failures as before. The ``logic`` bench read 0 failures of
130 checks (``signoff sim signoff/lowifpole.toml logic --corner tt``, run of
2026-12-24). Yosys maps the new description to the same two reset flops on
arm_n, but ABC's mapping of the rest moved. The flow routed with no
violation and slacks of 30.234 / 0.288 ns (setup / hold) at the slow corner
and 30.829 / 0.122 ns at the fast one, against 29.901 / 0.291 and
30.687 / 0.123 ns before (``signoff sim signoff/lowifpole.toml flow``, runs of
2026-12-24).

15.6 Reset held from time zero
------------------------------

With every input set in its declaration and rst_n declared low, as a
testbench's power-on reset, and no clock running, t and cal_done read x in
Icarus 13 205 ns into the reset. They stayed x after rst_n rose, and a whole
frame writing 5 still left t at xxxxx. The second reset testbench of note
15.4, with HELD_FROM_ZERO at 1, read ``reset_unknowns = 24`` (6 bits at each
of its four looks) on that RTL, while the other two tests read 0
(``reset_test`` of ``lowifpole/logic.py``, run of 2026-12-24).

The flops cleared by rst_n alone (shift, count, frame_seen, t and frame_end
in the trim register, serial_mark, and cal_code, cal_mark and cal_done in
the calibrator) reset only on an edge of rst_n in the RTL. With rst_n low
before any of them waited on it, ``negedge rst_n`` never came, and neither
sclk, sen nor clk_ref gave another edge. With frame_seen and frame_end x no
frame could latch a code, and with the marks x the code multiplexer showed x
whatever was written. It is the mechanism of note 15.5 on the other reset
net. The squares, rst and clk_cmp were already known, because arm_n falls
from x at time zero. Silicon and the gate netlist reset on the level. The
two earlier reset tests missed it because each gives rst_n an edge.

rst_n now enters the control block through reset_n, an always_comb variable
that falls from x at time zero while every flop waits on it, as arm_n does.
All three reset tests then read 0 unknown bits and 0 errors, the
control block's testbench ``990 passed, 0 failed``, and the planted decision
fault 372 failures as before (the sources of ``tests/test_ctrl.py`` in plain
Icarus, runs of 2026-12-24). The ``logic`` bench read 0 failures of 130
checks with logic_reset 0 (``signoff sim signoff/lowifpole.toml logic
--corner tt``, run of 2026-12-24). The flow routed with no violation and
slacks of 29.945 / 0.293 ns (setup / hold) at the slow corner and
30.709 / 0.124 ns at the fast one, against 30.234 / 0.288 and
30.829 / 0.122 ns from the RTL before it (``signoff sim
signoff/lowifpole.toml flow`` and ``python3 -m lowifpole.flow``, runs of
2026-12-24). In both netlists Yosys wires 23 reset pins straight to the
rst_n port, with no cell for reset_n, and keeps 60 flops. ABC's mapping of
the logic around them moved (284 cell instances in all, against 306), and the
slacks with it.

16. The f0 calibration blocks
=============================

The injection drivers, the input hold and the phase detector were added in
transistors beside the filter. The detector bench decides the right way at
the trim's code minus 2 and plus 2 at the three corners (``signoff sim
signoff/lowifpole.toml detector --corner tt``), and the filter's own figures
move by about 0.1 % in f0 at the reset code.

The injection gives 0.42, 0.38 and 0.45 mV of differential fundamental at
pole 1's gates at tt, slow_cold and fast_hot (``benches/inject.sp``), against
about 0.7 mV in the plan. Two minimum cap_cmim in series come to about 1.1 fF,
and the gate now carries about 3.6 pF since M_IN grew to 54.88 um by 4 um for
the yield margin. The detector still reads 78 to 206 mV on its plates at the
trim's code minus or plus 2, so the minimum MIMs were kept.

16.1 A floating node between the injection MIMs
-----------------------------------------------

With pole 1's two injection MIMs in series and nothing else on the node
between them, ngspice reported "singular matrix: check node
xdut.xpole1.mid_qp", and the operating point it then found put f0 at the
reset code 1 % high and bw 2.7 % high at tt. The same node would float in
processing. A minimum NMOS, off, now ties each such node to its driven side,
and f0 returns to within 0.01 % of the filter without the MIMs.

16.2 Operating points on ngspice's transient fallback
-----------------------------------------------------

A change as small as the comparator tail's length (0.3 to 0.5 um) sent the
operating point of every AC sweep of the whole filter through ngspice's
transient fallback, which reports no error. Pole 1's gates were then still
settling on their 1.6 us network, and f0 at the reset code read 1.6 % high
at tt and 1.4 % low at slow_cold. The idle detector leaves a few nodes held
only by leakage. The fixture and the common-mode loop deck now put 1 TOhm
from every node to ground, which moves f0 of the filter without the
calibration blocks by under 0.01 %, and every AC sweep of the transistors treats a fallback like a point
outside the rails: it runs again from the end of a supply ramp and fails if
the fallback stays. With the input pairs held the operating point fails
however it is seeded, so the detector bench starts from a supply ramp and
raises cal_en at 40 us, and the hold deck raises it at 0.5 us.

16.3 Leakage of the idle detector
---------------------------------

The first cut drew 20.5 nA at fast_hot with en low against the 10 nA row.
This kit's NMOS leaks least at minimum length (1.9 nA/um at 1.32 V and
85 C, against 13 nA/um at 0.5 um), while the PMOS leaks less as it grows
longer (0.3 nA/um at 0.5 um). The enable switch of the bias branch and the
NMOS of the logic gates are therefore 0.13 um long and the logic PMOS
0.5 um. A later cut pulled the tails to vdd while idle, which turned the
sense pair fully on from pole 2's 0.3 V and drew 20 uA from the filter's
supply. The tails are now left to leakage, and only the plates are tied to
vss.

16.4 Flip code against the trim's code
--------------------------------------

One window at each code around the trim's code (``python3 -m
lowifpole.detector --codes 10..16 --corner tt``, and 6..12 at slow_cold,
13..19 at fast_hot) gives the lowest code that reads lead as 14, 10 and 16
at tt, slow_cold and fast_hot, against trim codes of 13, 9 and 16. The SAR
therefore lands on 13, 9 and 15, one code low at fast_hot, where the
integrator read only 2.4 mV at the trim's code. The sense pair has least
headroom at fast_hot (VDS/VDSAT 1.26), where the plates sit at 0.40 V.

16.5 The slow_cold bw tail with the calibration blocks in place
---------------------------------------------------------------

The first sign-off run with the calibration blocks in place (``signoff run
signoff/lowifpole.toml`` of 2026-12-23 on the working tree, pole 2 extracted)
failed bw_yield. Sample 224 of 300 at slow_cold read 0.897 MHz after trim
against 0.9 MHz, with the next lowest at 0.916 MHz and a mean of 0.967 MHz
(sigma 0.018 MHz). The nominal bw at slow_cold had moved from 0.983 to
0.978 MHz, mostly through the detector's gate load on pole 2's I nodes and
its dummy on the Q nodes. The new devices also take their own mismatch draws,
so every sample after the first new instance is a new draw, and the 300
samples are not those of the earlier run, whose lowest read 0.919 MHz.

The band was centred again rather than the samples chosen. Pole 1's node
MIM went from 50.16 to 50.45 um (1.2 % more area), which opens the stagger
and lifts bw after trim to 1.000, 1.016 and 1.031 MHz at slow_cold, tt and
fast_hot (``signoff sim signoff/lowifpole.toml ac --samples 0``). The highest
of 300 samples at fast_hot had read 1.043 MHz before, so about 1.06 MHz is
expected there against 1.1 MHz. The model cards and sigmas were written again
from the present netlists (``make model-parameters``).

16.6 Transistor calibration runs past the runner's guard
--------------------------------------------------------

The first ``make calibrate`` ran five transistor calibrations side by side
beside a sign-off run, and each ngspice run stopped at the runner's guard of
30 minutes with no figure. A whole calibration on transistors is about
150,000 time points, near 20 minutes on an unloaded core. The calibrate
bench now gives a transistor run a guard of four hours, and the make target's
bench a limit of 240 minutes. The runs that the calibration document records
were made after this change.

17. The calibration loop on the model
=====================================

17.1 Construction
-----------------

The model of the loop adds three parts to the model of the filter. Pole 1's
module takes the four injection pins, each reaching its gate through
c_inject = 1.07 fF (two 1.14 um cap_cmim in series at the kit's typical
density), and pole 2's instance has none. ``model/lowifpole_inject.va`` holds
the input hold, a conductance hold/r_on between the pins of each pair with
hold = (1 + tanh((V(cal_en) - vdd/2)/20 mV))/2 and r_on = 90 ohm from the
inject deck at tt, and the four inverters, each the inverse of its square
through 5 kOhm. ``model/lowifpole_detector.va`` integrates

    c_int dv/dt = -sign(chop) i_pair - (g_reset reset + g_leak) v - i_limit(v)

with i_pair = i_tail tanh(gm (V(sense_p, sense_n) + v_offset)/i_tail) and
sign(chop) = tanh(V(chop, chop_b)/50 mV). Its decision is a tanh of the
integral, high for a lead, and the calibrator reads it through a bridge only
while clk_cmp is high. gm is 2.84 uS, the effective value that the detector
deck gives at tt (23.15 mV on 10 pF after 127.9 us for a 1 mV tone), and
i_supply 2.76 uA is the detector_current row at tt. One card serves every
corner. The model's injection reads 0.434 mV of differential fundamental at
the gates against 0.419 mV on transistors at tt (the model at tt and
``signoff sim signoff/lowifpole.toml inject --corner tt``, runs of 2026-12-23
before pole 1's node MIM was recentred, which does not touch the gates).

17.2 Calibrate bench and the code offset
----------------------------------------

The ``calibrate`` bench takes the committed model cards of its corner, draws
the model's mismatch from the sample's seed and runs the whole search with
the control block in Icarus, then sweeps the model at the code that the loop
left and runs the AC trim on the same draw. Characterising inside each sample
would fit every node to one node's mismatched devices and then add the
model's own draw on top, so the cards come from ``make model-parameters``.
A sample takes about 30 to 50 s of CPU.

Icarus runs at 1 ns units in this co-simulation. At 10 ns units sq_q lagged
sq_i by 123.1 ns instead of 125 ns (1.4 degrees), which moved the loop's
result by about a fifth of a code. The serial checks against the plain Icarus
replay pass at 1 ns.

The search ends on the highest code whose decision still reads lag, so it
lands on the AC trim's code or one below it, and f0 lies 0 to 1 step under
2 MHz. Over 30 draws at each corner the CI run of 2026-12-23 left f0 between
1.955 and 2.005 MHz. An offset of +1 would lift every result by 2 to 2.6 %
and put the highest slow_cold draws near 2.06 MHz, so CODE_OFFSET is 0. The
transistor detector bench agrees at tt and slow_cold (first lead at the trim's
code plus 1) and reads one code low at fast_hot (section 16.4). Centring the
result would take a bias of half a code, about 3.6 degrees of phase, which an
integer offset cannot give.

17.3 Logic bench cases
----------------------

The logic bench drives ``lowifpole_ctrl`` in Icarus beside the model and
keeps the 113 serial checks. It adds pd raised and cal_en dropped in the
middle of a search (the code loaded before stays on the pins and cal_done
stays low), a whole calibration, a serial write after cal_done, a second
calibration, and calibrations of a model whose node capacitance is scaled so
that f0 moves by +18.7 % and -17.3 %. In the CI run of 2026-12-23 the loop
left codes 13, 6 and 23 where the AC trim of the same model picked 13, 6 and
23, within the bench's tolerance of one code, with 0 failures of 126 checks.

18. The model in wide mode
==========================

18.1 Construction
-----------------

Each node of the pole model carries its split MIM as two branches to vss,
C_fix in series with R_x, and C_sw in series with the mode switch. The switch
is a conductance narrow/r_on plus a leakage of 1 pS, with the open drain's
capacitance c_open from the plate to vss, and narrow = (1 - tanh((V(wide) -
vdd/2)/20 mV))/2. The branches are elements, because their loss (omega
C_fix)^2 R_x grows four times from the narrow to the wide f_p, which no DC
curve and no admittance read at one frequency can give. The rest of the node
(gates, pole 2's input network, wiring) stays in c_node. The pole module's
port `wide` is the top level's wide_en, and the inject module makes wide_en =
wide and not cal_en through 10 kOhm into 20 fF, as the NOR in the inject cell
does, so a calibration always sees the poles narrow.

The characterisation finds the two MIMs of the I+ node by their nets (the MIM
whose plate reaches vss through an rppd is C_fix, the one whose plate reaches
vss through NMOS fingers is C_sw) and simulates those devices alone at the
corner at f_p. C_fix and R_x are the series elements of the fixed branch's
impedance, C_sw and R_on those of the switched branch with the gate at vdd,
and c_open follows from the admittance left with the gate at 0. The node's
measured admittance less both branches gives c_node and the conductance that
the fitted curves must match.

The table gives the values at the three corners (``make model-parameters``,
pole 1 from its schematic, pole 2 from the extraction of its redrawn cell).
The extraction's wiring on the fixed and switched plates (a few fF a net) is
not in the branches.

==========  ============  ==========  ==========  =========
Pole        Element       tt          slow_cold   fast_hot
==========  ============  ==========  ==========  =========
1           C_fix         1.389 pF    1.527 pF    1.251 pF
1           R_x           2.331 kOhm  2.538 kOhm  2.124 kOhm
1           C_sw          2.423 pF    2.664 pF    2.182 pF
1           R_on          41.4 Ohm    49.0 Ohm    41.7 Ohm
1           c_open        10.5 fF     10.5 fF     10.8 fF
1           c_node        0.207 pF    0.206 pF    0.211 pF
2           C_fix         1.574 pF    1.730 pF    1.417 pF
2           R_x           468 Ohm     509 Ohm     427 Ohm
2           C_sw          2.122 pF    2.333 pF    1.911 pF
2           R_on          41.4 Ohm    49.0 Ohm    41.7 Ohm
2           c_open        11.3 fF     11.4 fF     11.4 fF
2           c_node        0.180 pF    0.179 pF    0.183 pF
==========  ============  ==========  ==========  =========

18.2 Node admittance in both modes
----------------------------------

The characterisation also drives the transistors' I+ node with every other
pin held, once in narrow mode at f_p and once in wide mode at 2 f_p, and
prints the change of its conductance and of its capacitance beside the
change that the model's branches give. The rest of the model's node has no
loss that changes with frequency, so the branches carry the whole change in
the model. The table gives the figures of ``make model-parameters``.

==========  ===========================  =========  =========  =========
Pole        Change, wide at 2 f_p less   tt         slow_cold  fast_hot
            narrow at f_p
==========  ===========================  =========  =========  =========
1           G, transistors (uS)          1.415      1.848      1.269
1           G, branches (uS)             1.410      1.847      1.041
1           C, transistors (pF)          -2.399     -2.642     -2.156
1           C, branches (pF)             -2.417     -2.661     -2.174
2           G, transistors (uS)          0.733      0.951      0.764
2           G, branches (uS)             0.720      0.941      0.530
2           C, transistors (pF)          -2.098     -2.309     -1.887
2           C, branches (pF)             -2.111     -2.323     -1.900
==========  ===========================  =========  =========  =========

The conductance agrees within 0.013 uS at tt and slow_cold. At fast_hot the
transistors' node loses 0.23 uS more in wide mode than the branches give, in
both poles, which is a loss of the node devices themselves that grows with
frequency and is not in the model. It is 2 to 3 % of G_DM, and the whole
filter shows it as a wide bw 0.9 % above the transistors' (section 18.3). The
capacitance change agrees within 0.8 %. The 13 to 19 fF that the model
removes beyond the transistors is the extraction's wiring on the plates.

18.3 Wide mode against the transistors
--------------------------------------

The model is characterised at the corner and trimmed by its own sweep in
narrow mode, and then swept in wide mode at that code, beside the
transistors at their own narrow trim's code (``lowifpole.model.wide_figures``,
run at each corner with pole 2 from its extraction). Both took the same code
at every corner.

=========  ====  ================  ==================  ===========  ===========
Corner     Code  wide f0, model    wide f0,            wide bw,     wide bw,
                 (MHz)             transistors (MHz)   model (MHz)  transistors
=========  ====  ================  ==================  ===========  ===========
tt         13    3.982             3.942               1.983        1.969
slow_cold  9     4.063             4.027               1.975        1.970
fast_hot   16    3.895             3.855               1.981        1.964
=========  ====  ================  ==================  ===========  ===========

The model's wide f0 lies 0.9 to 1.0 % above the transistors', against a
limit of 3 %, and its wide bw within 1.8 to 2.2 MHz. On the first-cut sizes
(pole 2 schematic) the model read 0.3 to 1.1 % below the transistors.

18.4 Mismatch as threshold offsets
----------------------------------

The model's spread over mismatch was a quarter narrow (section 13.5),
because its draw scaled each device's curve by a relative error taken from
the spread of the node's conductances. That error moves a device's DC current
by under 1 %, while the transistors' threshold mismatch moves it by about
gm/ID times 0.7 to 1.0 mV, 1 to 1.5 %, and section 13.2 showed that the irr
tail follows that DC error. Each node device of the model now takes a
threshold offset, which shifts its fitted curve along the gate voltage, so
the current and gm move together as the transistors' do. Its sigma is the
rms of the device's DC current error over its gm in 20 fixed-seed samples of
the pole cells at tt, with the nodes held at the nominal operating point.

The offsets alone move gm by 8 to 12 % a mV along the fitted curves, which
already exceeds the measured spread of the node conductances, so the relative
groups keep only what the offsets leave unexplained, sqrt(max(0, sigma^2 -
(k sigma_vt)^2)). They come to 0 for M_RE, M_NEG and M_IM of both poles and
0.02 % for pole 1's input gain. With both kept in full, the model read a
sigma 20 % above the transistors' at tt. The table gives the sigmas
(``make model-parameters``).

======  ========  ========  ========  ========
Pole    M_IN      M_RE      M_NEG     M_IM
======  ========  ========  ========  ========
1       0.128 mV  0.702 mV  0.916 mV  0.794 mV
2       0.286 mV  1.041 mV  1.072 mV  0.765 mV
======  ========  ========  ========  ========

The table compares irr after trim over 30 samples. The model's figures come
from ``python3 -m lowifpole.bench spread --corner CORNER --draws 30`` (seeds 1
to 30 of its own generator), and the transistors' from the ``ac`` bench after
trim with the kit's mismatch at seeds 1 to 30, run through
``lowifpole.bench.bench_ac`` under ``lowifpole.runner.corner_header(CORNER,
seed)``. Both have pole 2 from its extraction.

=================  ===========  =====  ===========  =====
Figure             tt                  slow_cold
-----------------  ------------------  ------------------
                   Transistors  Model  Transistors  Model
=================  ===========  =====  ===========  =====
irr mean (dB)      32.16        32.65  31.62        32.14
irr sigma (dB)     1.83         1.76   2.13         2.02
irr worst (dB)     27.98        28.19  26.90        27.13
bw sigma (kHz)     15.8         11.4   17.6         16.6
=================  ===========  =====  ===========  =====

The model's irr sigma lies 4 % (tt) and 5 % (slow_cold) under the
transistors' and its mean 0.5 dB above. Before the change the model read a
sigma of 1.56 dB against 2.11 dB (section 13.5).

18.5 Capacitances that follow the code
--------------------------------------

With every capacitance read at the reset code, the model at forced codes 0
and 31 missed the transistors by 1.26 dB (H+ at 2 MHz, code 0) and 0.53 dB
(code 31) at tt, with f0 1.5 % low at code 0 and 0.7 % high at code 31,
although the DC node levels agreed within 0.1 mV. The gate capacitances of the
node devices and of M_IN follow their current, so from code 0 to code 31 c_node
grows by 14 %, c_pair by 34 %, c_cross by 24 %, c_excess by 37 % and M_IN's
gate capacitance by 18 % in pole 1. The characterisation now reads the node
admittances at codes 0, 16 and 31 and fits each of these capacitances as a
straight line in its controlling gate voltage (the node level for the node
devices, the source-gate voltage for M_IN). The model holds each as a charge,
with the slope held at the edges of the fit window so that no capacitance
turns negative at start-up or in power-down.

The table gives the largest gap of the model against the transistors at each
forced code, over the sweep from 0.05 to 10 MHz of \|H+\| and from -10 to
-0.05 MHz of \|H-\| (the response to the negative sequence), and the gap of the
gain at +2 MHz. It comes from ``python3 -m lowifpole.model agreement --corner
CORNER``, with pole 2 from its extraction.

=========  ====  ================  ================  ==============
Corner     Code  \|H+\| gap (dB)   \|H-\| gap (dB)   gain gap (dB)
=========  ====  ================  ================  ==============
tt         0     -0.23             -0.23             -0.14
tt         16    -0.21             -0.21             -0.00
tt         31    -0.23             -0.23             -0.04
slow_cold  0     -0.20             -0.20             -0.12
slow_cold  16    -0.17             -0.17             -0.00
slow_cold  31    -0.20             -0.20             -0.04
fast_hot   0     -0.27             -0.25             -0.23
fast_hot   16    -0.23             -0.24             -0.11
fast_hot   31    -0.27             -0.25             -0.15
=========  ====  ================  ================  ==============

Every gap lies within 0.3 dB, and every gain gap within 0.25 dB. The largest
gaps sit at 0.05 MHz, the low end of the sweep, where the input coupling's
high-pass corner sets the response, except at fast_hot codes 0 and 31 (1.7 and
3.34 MHz). The characterisation's window already spans the node levels of
codes 0 and 31 with 80 mV to spare, so it was not widened.

18.6 Calibrate bench in wide mode
---------------------------------

The ``calibrate`` bench drives `wide` through its own pad (1 kOhm, 0.1 pF,
as pd). It is high from the start, so it is high when cal_en rises at 5 us,
falls 0.30 ms after cal_en and rises again 0.45 ms after it, inside the
third and fourth of the five trials, and stays high to the end. The bench
fails unless `wide` was high at the rise of cal_en and low somewhere after
it. It prints the highest level of wide_en from 1 us after cal_en to the end
(cal_wide_en_max_v), and after cal_done it sweeps the model in wide mode at
the code that the loop left (cal_f0_wide_mhz, cal_bw_wide_mhz). The table
gives ``signoff sim signoff/lowifpole.toml calibrate --corner
tt,slow_cold,fast_hot --samples 10 -j 1``, with pole 2 from its extraction,
10 samples and the nominal run at each corner.

=====================  ==============  ==============  ==============
Figure                 tt              slow_cold       fast_hot
=====================  ==============  ==============  ==============
cal_code               12 to 13        8 to 9          15 to 16
AC trim code           13              9               16
cal_f0 (MHz)           1.949 to 1.990  1.944 to 1.988  1.951 to 1.984
cal_f0_wide (MHz)      3.892 to 3.972  3.948 to 4.034  3.814 to 3.875
cal_bw_wide (MHz)      1.913 to 1.958  1.872 to 1.944  1.923 to 1.967
wide_en in the search  below 1e-215 V  below 1e-215 V  below 1e-215 V
CPU a sample (s)       36.8 to 43.1    38.1 to 48.4    41.4 to 50.9
=====================  ==============  ==============  ==============

Every search left the AC trim's code or one below it, as with `wide` low,
and took 0.7206 ms. A sample took 36.8 to 50.9 s of CPU, against 48.5 s for
seed 1 at tt on the bench before the change. cal_f0 reaches down to 1.944 MHz
at slow_cold, 4 kHz above the row's 1.94 MHz, because the loop's code lies one
step (about 2.3 %) under the AC trim's on most samples.

With the calibrator's first slot at 320 cycles, the bench was run again with
30 samples at each corner (``signoff sim signoff/lowifpole.toml calibrate
--samples 30 -j 6``, pole 2 from its extraction). The table gives the
ranges over the 30 samples. Every search took 0.7246 ms, and the nominal
run left one code under the AC trim at each corner.

=====================  ================  ================  ================
Figure                 tt                slow_cold         fast_hot
=====================  ================  ================  ================
cal_f0 (MHz)           1.9477 to 1.9902  1.9434 to 1.9896  1.9466 to 1.9858
cal_f0_wide (MHz)      3.8886 to 3.9720  3.9467 to 4.0371  3.8035 to 3.8786
=====================  ================  ================  ================

cal_f0 meets its row by 3.4 kHz, on sample 18 at slow_cold. A code offset
of +1 would centre the model loop (about 1.988 to 2.036 MHz), but the loop
on transistors left the AC trim's own code at tt and slow_cold (calibration
document, run on the filter before the 2M PHY mode), where +1 would put f0
near 2.05 MHz. The offset therefore stays
0, and the thin margin of the model loop is recorded here.

19. The 2M PHY mode in the pole cells
=====================================

The pin ``wide`` halves the capacitance of every pole node, so f_p and sigma
double and Q stays. Each node MIM is split into C_fix, whose bottom plate
reaches vss through an rppd R_x, and C_sw, whose bottom plate reaches vss
through an NMOS switch. The switch gate is ``narrow``, an inverter of the
pole's ``wide`` port, which the inject cell drives with wide and not cal_en,
so a calibration always runs in narrow mode. The two MIMs of a node keep the
area of the single MIM they replace, so narrow mode is unchanged.

19.1 Sizes
----------

C_sw carries half of the node's whole narrow-mode capacitance, plus the
fraction that its floating bottom plate leaves on the node in wide mode. It
was set from the measured f_p ratio of each pole on the whole filter. The
table gives the sizes.

====  ========================  ========================  =======================================
Pole  C_fix                     C_sw                      R_x (rppd) at tt, slow_cold, fast_hot
====  ========================  ========================  =======================================
1     30.38 um square, 1.39 pF  40.14 um square, 2.42 pF  w 1 um, l 8.8 um: 2.33, 2.54, 2.12 kOhm
2     32.34 um square, 1.57 pF  37.56 um square, 2.12 pF  w 2 um, l 3.35 um: 468, 509, 427 ohm
====  ========================  ========================  =======================================

The switch is a 16 um, 0.13 um NMOS of eight fingers, the smallest width with
R_on at half the 100 ohm bound: 41.6, 49.6 and 41.8 ohm at tt, slow_cold and
fast_hot (a scratch deck of the switch alone with its gate at vdd, not
kept). Open, its drain
adds about 3 fF to the switched plate. Pole 1, which is not drawn, carries
estimated wire loads of 22 fF on each switched plate, 13 fF on each fixed
plate and 15 fF on the gate line.

19.2 R_x from the conductance difference
----------------------------------------

R_x was sized from each pole's conductance difference between the modes,
measured on the whole filter after trim with pole 2 extracted and R_x
shorted. Wide mode loses 1.58, 1.61 and 1.32 uS from pole 1's G_DM at tt,
slow_cold and fast_hot (Q 2.36 narrow against 2.79 wide at tt), and 0.88,
0.80 and 0.75 uS from pole 2's. Three times G_x equal to the tt difference
would give 2.55 kOhm and 525 ohm. Because R_x and C_fix both rise at
slow_cold, G_x was set a little lower, 0.48 uS in pole 1 and 0.26 uS in pole
2 at tt, to centre the corners. M_NEG was widened by 45 nm in pole 1 and
15 nm in pole 2, and M_RE narrowed by 30 and 15 nm, to make up R_x's loss in
narrow mode.

The table gives f_p and Q of each pole in both modes after trim, read from
the whole filter at each corner with pole 2 extracted by a scratch script of
the sizing work, which is not kept (n is narrow, w is wide).

=============  ======================  ==============  =============  ======================  ==============  =============
Corner (code)  Pole 1 f_p n / w (MHz)  Pole 1 Q n / w  Pole 1 ratios  Pole 2 f_p n / w (MHz)  Pole 2 Q n / w  Pole 2 ratios
=============  ======================  ==============  =============  ======================  ==============  =============
tt (13)        1.640 / 3.27            2.255 / 2.279   1.994 / 1.010  2.380 / 4.76            3.324 / 3.354   2.000 / 1.009
slow_cold (9)  1.645 / 3.34            2.164 / 2.112   2.030 / 0.976  2.365 / 4.80            3.364 / 3.304   2.030 / 0.982
fast_hot (16)  1.645 / 3.21            2.274 / 2.330   1.951 / 1.025  2.405 / 4.73            3.131 / 3.171   1.967 / 1.013
=============  ======================  ==============  =============  ======================  ==============  =============

The ratios are f_p wide over narrow and Q wide over narrow. Every Q ratio
lies within 3 %. The block benches (``pole1`` and ``pole2`` of
``crossings/lowifpole_crossings.toml``) print f_p and Q of their pole in both
modes at the reset code. There the Q ratio at slow_cold reads 0.953 (pole 1)
and 0.968 (pole 2), because at code 16 slow_cold's f_p lies about 15 % above
its trimmed value and R_x's loss grows as f_p squared. The filter is used
after trim, where the ratios above hold.

19.3 Operating point and mode change
------------------------------------

The open switch's drain sits at 0.00 V in DC at slow_cold and fast_hot. In a
start-up with wide high the floating plate follows the node up to at most
0.47 V and never falls below -0.012 V, so no junction forward-biases. The
node devices keep their operating point in both modes (VDS over VDSAT 3.2 to
3.3 at slow_cold and 1.42 to 1.46 at fast_hot). A change from wide to narrow
with a charged plate dips pole 1's node by 86 mV, which recovers within 1 us.

19.4 Failures met
-----------------

- The first cut's C_sw in pole 2 was about 90 fF small, so f_p rose by only
  1.945 times with the expected wiring. It was enlarged from 36.9 to
  37.56 um.
- Pole 1's Q in wide mode rose by 2.5 to 4.7 % once pole 2 was simulated
  from its new extraction, whose gate-to-node capacitance of M_IN (4.7 fF)
  loads pole 1 through the coupling MIM. R_x was raised and M_NEG widened by
  15 nm. On a run with pole 2 from its schematic, pole 1's wide Q reads
  about 3 % low at tt for this reason.
- The block benches lost their narrow-mode figures when the second sweep
  replaced ngspice's plot. The figures are now copied to vectors declared
  before the first sweep.
- The interface change broke the device groups of the tails tool, whose
  test failed. The split MIMs now count as node MIMs, and R_x, the switches
  and the inverter form a group of their own.

20. The 2M PHY mode in the benches and the calibrator
=====================================================

20.1 Benches and rows
---------------------

The ``wide`` bench trims once in narrow mode, as ``ac`` does, and then sweeps
wide mode at that code with both sequences from 0.05 to 12 MHz in 5 kHz
steps. It reads f0, bw, the image rejection at 4 MHz, the rejection at
+10 MHz relative to +4 MHz and the phase fall of H+ from 2 to 6 MHz. One
more wide sweep at code 16 gives the code that a trim in wide mode would
pick, and the figures at that code are printed beside the rows. The noise
and common-mode loop benches take ``--wide`` (``noise_wide`` integrates from
3 to 5 MHz). The ``mode`` bench trims in narrow mode and runs a +2 MHz and a
+4 MHz positive-sequence tone together, with wide rising at 10 us and
falling at 50 us. The envelope of the new mode's tone is read over a 0.5 us
window, which holds whole cycles of both tones, so half a window of each
reading is the window's own lag.

The phase-fall guard follows the mode because a good wide filter falls only
40 to 80 degrees from 1 to 3 MHz, against about 270 from 2 to 6 MHz. The
measurement tests hold a good wide response of two stable poles, which must
pass, and one with a pole in the right half plane, which must fail.

In the CI run of 2026-12-23 on a clean clone (``signoff run
signoff/lowifpole.toml``), a mode change settles in 0.45 to 1.01 us at the
three corners, well under the 7 to 10 us that the review estimated. After the
bench's narrow spell the switched plates sit near vss, where the closed switch
held them, so neither change of the bench moves a bias point. The first fall
of wide after a power-up in wide mode is slower and no bench runs it: the open
plates then sit at their nodes' level (section 19.3), and the closing switch
pulls them to vss, which steps every pole node and pole 2's AC-coupled M_IN
gates. In the bench's waveforms, read while the bench was written (pole 2
extracted), the nodes sit at the same DC level in both modes (0.3008 V at tt,
0.3618 V at slow_cold and 0.2424 V at fast_hot), and under 1 mV tones the open
switched plates swing between -34 and +18 mV. A large in-band signal will
swing the floating plate of pole 2 further below vss, toward the switch's
drain junction. No bench covers that case yet.

20.2 Calibration in narrow mode
-------------------------------

The first bit of a search now settles for 320 clk_ref cycles (20 us), so a
change of wide at cal_en has settled before the first window. The later
bits keep 256 cycles, and a search takes 0.7246 ms. The control block's
testbench gained a check that the first slot lasts at least 20 us (990
checks). The logic bench drives wide through 1 kOhm like pd and adds two
cases, wide high when cal_en rises and wide toggled in mid-search, each held
to exactly the code of the plain calibration against the same model. It
first checks that the model follows wide (wide f0 1.8 to 2.2 times narrow
f0), so the cases cannot pass against a model that ignores the pin.

20.3 Planted fault
------------------

``tests/faults/pole1_switch_on_wide.patch`` gates one switch of pole 1 from
wide in place of narrow. In wide mode that node keeps its switched MIM, so
the I and Q halves of pole 1 differ. The row wide_bw_own, a nominal row of
the ``wide`` bench, catches it (2.88, 2.93 and 2.83 MHz at tt, slow_cold
and fast_hot on a patched copy with pole 2 extracted). The 30-sample rows
would catch it as well (wide f0 3.35 to 3.48 MHz, wide irr 18.4 to
19.0 dB), at a much longer run.

The chopper fault of the detector is now aimed at the row
detector_block_decisions, which reads the decisions of the detector alone
for a lead and a lag window (0 wrong at every corner unpatched, 1 wrong at
every corner with the fault, CI run of 2026-12-23). The whole-filter row
detector_decisions is unchanged. The fault run takes about a minute there,
against more than ten minutes on the whole-filter bench, to keep CI short.

20.4 Failures met
-----------------

- With the first settled sizes and pole 2 from its schematic, wide_bw_own
  read 2.207 MHz at fast_hot, over 2.2 MHz. The sizes set on the extracted
  pole 2 read 2.04 MHz there.
- The logic bench's moved models scaled only the node capacitances. With the
  split branches in the cards, the loop then landed two codes under the AC
  trim of the moved model (21 against 23). The moved cards now scale each
  node's whole admittance, its capacitance slope included, and R_x and R_on
  the other way, and the loop lands 6 against 6 and 23 against 23.
- A unit test of the logic deck still expected the top level's pins without
  wide, and failed from the interface change until it was written again.
- The model's wide sweep reads the ``ac`` bench's sweep length. Removing
  that constant from the bench broke the calibrate bench, and it was put
  back.
