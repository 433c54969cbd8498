.. ---------------------------------------------------------------------------
.. datasheet.rst : lowifpole complex channel filter datasheet
.. ---------------------------------------------------------------------------

==============================================================
lowifpole: 2 MHz low-IF complex channel filter, IHP SG13G2
==============================================================

1. Description
==============

lowifpole is the channel filter of a Bluetooth Low Energy receiver with a
2 MHz intermediate frequency. It takes the mixer's I and Q outputs and passes
positive frequencies from 1.5 to 2.5 MHz while it rejects the image at
-2 MHz and the adjacent channels. The response is that of a second-order
Butterworth bandpass shifted to +2 MHz, made from two staggered complex
poles (1.65 MHz with Q 2.3 and 2.35 MHz with Q 3.3).

Each pole is a current-recycling gm-C cell. A PMOS transconductor feeds each
of its four nodes, and the node current returns to ground through three NMOS
loads. The diode M_RE sets the node's conductance and common mode, the
cross-coupled M_NEG cancels part of that conductance for the differential
signal only, and M_IM, driven from the other channel, rotates the pole to
+f_p. The common-mode loop gain therefore stays near 0.5 whatever the Q. A
5-bit current DAC sets every pole current and trims f0 over process,
temperature and capacitance. Source followers drive the ADC. An on-chip loop
sets that code from a 16 MHz reference clock in 0.7246 ms (section 7).

For the 2M PHY the pin wide halves the capacitance of every pole node, so
the same response moves to 4 MHz with a 2 MHz bandwidth, at the same
currents and the same trim code (section 4.6).

The filter draws 140 uW at 1.2 V and 27 C after trim and 10 nA in power-down
(section 4). The drawn pole 2 occupies 0.035 mm².

.. code-block:: text

    inI+-  --[ hold ]--[ pole 1    ]--[ pole 2    ]--[ buffer ]--  outI+-
    inQ+-  --[      ]--[ 1.65 MHz  ]--[ 2.35 MHz  ]--[ 4 SF   ]--  outQ+-
                          ^ inj        ^ vbp  |         ^ vbn_buf
      wide --[ and not cal_en ]--> wide_en: both poles' switched MIMs
             [ injection inverters ]          +--> [ detector ] --> decision
                  ^ sq_i, sq_q                     ^ sq_q, rst, clk_cmp
    iref  ----->  [ bias: reference mirror, 5-bit trim DAC ]  <--  t4..t0
    sclk, sdi, sen, rst_n, clk_ref, cal_en  -->  [ lowifpole_ctrl: trim
                  register and calibrator ]  -->  t4..t0, squares, rst, clk_cmp

2. Pins
=======

The analog block ``lowifpole`` (``ip/lowifpole.sp``) and its model
``lowifpole_model`` (``model/lowifpole_model.sp``) have the same pins in the
same order.

==========  =========  ==================================================
Pin         Direction  Function
==========  =========  ==================================================
inip, inin  Input      I channel, differential, from the mixer
inqp, inqn  Input      Q channel, differential, lagging I for +f
outip       Output     I channel output, positive
outin       Output     I channel output, negative
outqp       Output     Q channel output, positive
outqn       Output     Q channel output, negative
iref        Input      reference current, 2 uA into the pin
t4 .. t0    Input      trim code, t4 is the MSB, CMOS levels of vdd
pd          Input      power-down when high, CMOS levels of vdd
wide        Input      2M PHY mode when high, CMOS levels of vdd
cal_en      Input      calibration when high: holds the inputs, detector on
sq_i, sq_q  Input      2 MHz squares of the calibrator, sq_q a quarter later
sq_ib       Input      complement of sq_i
sq_qb       Input      complement of sq_q
rst         Input      integrator reset of the detector when high
clk_cmp     Input      detector's comparator decides on its rising edge
decision    Output     high when f0 lies above 2 MHz, CMOS levels of vdd
vdd         Supply     1.08 to 1.32 V
vss         Supply     ground
==========  =========  ==================================================

The control block ``lowifpole_ctrl`` (``rtl/lowifpole_ctrl.sv``), which holds
the trim register and the calibrator, drives t4..t0 and the calibration pins.

==========  =========  ==================================================
Pin         Direction  Function
==========  =========  ==================================================
rst_n       Input      asynchronous reset, active low, code 16
sclk        Input      serial clock, sdi sampled on its rising edge
sdi         Input      serial data, five bits, MSB first
sen         Input      idles low, its rising edge ends a frame
clk_ref     Input      16 MHz reference clock, needed while cal_en is high
cal_en      Input      a rising edge starts a calibration
pd          Input      the filter's power-down, aborts a calibration
decision    Input      from the filter's decision pin
cal_done    Output     high once a calibration has loaded its code; falls
                       at the next search's start (section 7.1)
sq_i, sq_q  Output     2 MHz squares, to the filter
sq_ib       Output     complement of sq_i
sq_qb       Output     complement of sq_q
rst         Output     to the filter's rst
clk_cmp     Output     to the filter's clk_cmp
t[4:0]      Output     trim code to the filter's t4..t0
==========  =========  ==================================================

3. Operating conditions
=======================

Every figure in this datasheet holds under these conditions.

==========================  ==================  ===============================
Parameter                   Value               Note
==========================  ==================  ===============================
Supply vdd                  1.08 to 1.32 V      1.2 V typical
Temperature                 -40 to 85 C         27 C typical
Reference current iref      2 uA                a mirror, off while pd is high
Input common mode           0.6 V               inputs are AC-coupled inside
Source resistance           5 kOhm a pin        mixer output
Load                        1 pF a pin          ADC input
Reference clock clk_ref     16 MHz              during calibration only
==========================  ==================  ===============================

The corners are tt (typical models, 1.2 V, 27 C), slow_cold (ss, wcs
passives, 1.08 V, -40 C) and fast_hot (ff, bcs passives, 1.32 V, 85 C).

A deck that simulates ``lowifpole`` sets ``.option rshunt=1e12``, 1 TOhm from
every node to ground, as the project's own decks do. While the calibration
blocks idle, a few nodes are held only by leakage, such as the node between
pole 1's two injection MIMs. Without the option, ngspice's operating point
fails its gmin and source stepping at some corners and mismatch samples and
ends, with no error, on its transient fallback, where the M_IN gates of both
poles have not settled. Every AC and noise figure is then taken about that
state, and the trim can pick another code and read the bandwidth over its
limit. The AC, noise and trim figures of this datasheet come from decks with
the option. The model ``lowifpole_model`` converges without it.

4. Electrical characteristics
=============================

.. begin generated run

Figures and curves: the CI run of 2026-12-24 from 05:04 UTC on a clean clone (signoff run signoff/lowifpole.toml within make test).

.. end generated run

Pole 2 is simulated from the capacitance extraction of its layout, and pole
1, the bias block and the buffer from their schematics with estimated wire
loads (source S+X). Each figure is after trim at its corner unless the
parameter says otherwise. The following table gives the minimum and maximum
over the three corners and the typical value at tt.

.. begin generated characteristics

====================================  =====  =====  =====  =====  ======
Parameter                             Min    Typ    Max    Unit   Source
====================================  =====  =====  =====  =====  ======
Centre frequency at code 16           1.996  2.123  2.339  MHz    S+X
Trim code picked                      9      13     16            S+X
Centre frequency after trim           1.996  1.996  2.004  MHz    S+X
Bandwidth (-3 dB) after trim          1.002  1.018  1.031  MHz    S+X
Gain at +2 MHz                        27.6   28.0   28.2   dB     S+X
Rejection at +5 MHz                   29.7   30.3   30.4   dB     S+X
Image rejection at 2 MHz, nominal     34.9   35.3   35.3   dB     S+X
Phase fall of H+ from 1 to 3 MHz      286    290    291    deg    S+X
Input-referred noise, 1.5 to 2.5 MHz  28.4   34.3   39.9   uVrms  S+X
Supply power, idle                    108.4  140.0  171.2  uW     S+X
Start-up from a 10 us supply ramp     8.5    12.1   16.5   us     S+X
Image rejection in transient          34.8   35.4   35.5   dB     S+X
Common-mode loop gain, pole 1         0.525  0.540  0.547         S+X
Common-mode loop gain, pole 2         0.630  0.640  0.641         S+X
Supply current with pd high           6.1    13.9   287.0  nA     S+X
Wake-up after pd falls                10.2   13.4   16.5   us     S+X
====================================  =====  =====  =====  =====  ======

.. end generated characteristics

Mismatch is run with 30 fixed-seed samples at each corner, each trimmed on
its own. The following table gives the statistics over the samples.

.. begin generated mismatch

======================================  =====  =========  ========  ====
Parameter                               tt     slow_cold  fast_hot  Unit
======================================  =====  =========  ========  ====
Image rejection at 2 MHz, worst sample  28.0   26.9       28.7      dB
Image rejection at 2 MHz, mean          32.2   31.6       32.3      dB
Phase fall of H+, worst sample          287    282        288       deg
Centre frequency after trim, lowest     1.973  1.974      1.981     MHz
Centre frequency after trim, highest    2.023  2.036      2.018     MHz
======================================  =====  =========  ========  ====

.. end generated mismatch

At slow_cold, where the spread is widest, the sign-off also runs 300
fixed-seed samples, the first 30 of them those above. The following table
gives the statistics over those samples. The same 300 samples at tt and
fast_hot are run outside CI and given in the yield report of the filter
(lowifpole yield over 300 mismatch samples, section 2).

.. begin generated yield

==============================================  ==============  ====
Parameter                                       Value           Unit
==============================================  ==============  ====
Image rejection at 2 MHz, worst sample          26.9            dB
Image rejection at 2 MHz, 1 % quantile          27.6            dB
Image rejection at 2 MHz, mean                  32.2            dB
Bandwidth after trim, lowest to highest         0.957 to 1.045  MHz
Centre frequency after trim, lowest to highest  1.967 to 2.039  MHz
==============================================  ==============  ====

.. end generated yield

4.1 Frequency response
----------------------

The gain from the differential input to the differential output is shown on
signed frequency, in narrow mode (solid) and in wide mode (dashed), both at
the code of the narrow trim. Positive frequencies are measured with the positive
sequence (Q lagging I) and negative frequencies with the negative sequence.

.. image:: datasheet_response.png
   :alt: |H| from -10 to +10 MHz at three corners

4.2 Image rejection over mismatch
---------------------------------

The image rejection at 2 MHz of every mismatch sample is the smaller of the
two outputs' ratios, so it includes the mirror term of the mismatch. The
dashed line is the limit of 21 dB.

.. image:: datasheet_irr.png
   :alt: histogram of image rejection over 30 samples

4.3 Start-up
------------

The supply ramps from 0 to vdd in 10 us with the trim pins following it. The
AC-coupled gates of M_IN settle through their 620 kOhm bias resistors, which
sets the start-up time.

.. image:: datasheet_startup.png
   :alt: start-up transient at three corners

4.4 Noise
---------

The input-referred noise density is the I output's noise from ``.noise``
divided by the positive-sequence gain. The source resistors are included.
The shaded band is the integration range.

.. image:: datasheet_noise.png
   :alt: input-referred noise density at three corners

4.5 Power-down
--------------

With pd high the bias block opens its reference input with a series switch,
pulls the mirror gates and vbn_buf to vss and vbp to vdd, so every mirror and
every M_IN is off. The buffer opens its gate divider, and the follower gates
fall to vss. The filter then draws only leakage, which is largest at
fast_hot. The reference on iref is expected to be off as well, and the
supply current is measured with the bench's reference mirror included. The
trim register keeps its code. After pd falls, the M_IN gates and the follower
gates settle through their bias resistors, which sets the wake-up time.
The characteristics table gives the supply current 50 us after pd rises and
the time until a +2 MHz tone's envelope at the outputs is within 5 % of its
final value.

The outputs are not driven in power-down. The followers and their sinks are
off, so each output keeps the charge of the ADC's load, and leakage moves it
slowly (toward vss at fast_hot). After pd falls, the sinks return before the
follower gates have recharged through their bias resistors, and the outputs
dip under 0.2 V for a few microseconds. The ADC should ignore its input until
the wake-up time has passed. The following table gives, from the pd bench's
transient of the run named in section 4, the outputs' level over the
microsecond before pd falls and the span after the fall in which any output
lies under 0.2 V.

.. begin generated pd outputs

=========  ====================  ==========================  ====
Corner     Outputs with pd high  Under 0.2 V after pd falls  Unit
=========  ====================  ==========================  ====
tt         0.646 to 0.660 V      0.61 to 1.37                us
slow_cold  0.543 to 0.557 V      0.63 to 3.13                us
fast_hot   0.036 to 0.036 V      0.00 to 0.55                us
=========  ====================  ==========================  ====

.. end generated pd outputs

4.6 2M PHY mode
---------------

With wide high, an NMOS switch opens the bottom plate of the switched MIM at
every pole node, which halves the node's capacitance. f_p and the bandwidth
of each pole double and Q stays, because a resistor in series with the fixed
MIM adds a loss that grows as the square of frequency and makes up for the
larger excess phase of M_IM in wide mode. The currents, the power and the
trim code are those of narrow mode, and the trim and the calibration both
run in narrow mode. The following table gives the two modes.

======  ====  =====  =====  ======  ===============
Mode    wide  f0     bw     Image   Rejection point
======  ====  =====  =====  ======  ===============
1M PHY  low   2 MHz  1 MHz  -2 MHz  +5 MHz
2M PHY  high  4 MHz  2 MHz  -4 MHz  +10 MHz
======  ====  =====  =====  ======  ===============

The response curves of section 4.1 show both modes. After a spell in narrow
mode, a change of wide settles a tone at the new mode's centre within about a
microsecond, as the last two rows of the following table give. The first
fall of wide after a power-up in wide mode settles more slowly. While wide is
high, the open bottom plate of each switched MIM follows its node, so after a
power-up in wide mode it sits at the node's level, and the fall of wide pulls
it to vss. That steps every pole node and pole 2's AC-coupled M_IN gates. A
narrow spell leaves the plates near vss, and a later fall moves them little.
While cal_en is high the poles stay narrow whatever wide says.
The following table gives the wide-mode figures at the narrow trim's code,
from the run named in section 4, with the minimum and maximum over the
three corners and the typical value at tt.

.. begin generated wide

======================================  =====  =====  =====  =====  ======
Parameter                               Min    Typ    Max    Unit   Source
======================================  =====  =====  =====  =====  ======
Centre frequency                        3.855  3.942  4.027  MHz    S+X
Bandwidth (-3 dB)                       1.964  1.969  1.969  MHz    S+X
Gain at +4 MHz                          27.1   27.6   27.7   dB     S+X
Rejection at +10 MHz                    29.7   30.3   30.3   dB     S+X
Image rejection at 4 MHz, nominal       34.5   35.0   35.0   dB     S+X
Phase fall of H+ from 2 to 6 MHz        282    289    292    deg    S+X
Wide mode's own trim code               9      14     18            S+X
Centre frequency at its own code        3.996  4.024  4.027  MHz    S+X
Bandwidth at its own code               1.969  2.014  2.042  MHz    S+X
Input-referred noise, 3 to 5 MHz        39.5   47.4   54.9   uVrms  S+X
Common-mode loop gain, pole 1           0.525  0.540  0.547         S+X
Common-mode loop gain, pole 2           0.630  0.640  0.641         S+X
Settling after wide rises, +4 MHz tone  0.5    0.5    0.5    us     S+X
Settling after wide falls, +2 MHz tone  0.4    0.5    1.0    us     S+X
======================================  =====  =====  =====  =====  ======

.. end generated wide

Over 30 mismatch samples at each corner, wide mode keeps f0 within 3.6 to
4.4 MHz, bw within 1.8 to 2.2 MHz, at least 21 dB of image rejection at 4 MHz
and at least 25 dB of rejection at +10 MHz (the project's own rows in the
README).

5. Trim
=======

5.1 Procedure
-------------

Every pole current follows the DAC, I_DAC = I_ref (16 + code)/16, so the
code moves all gm values together and f0 with them while the node
capacitance stays. f0 follows the pole current as I^0.63 (beta, fitted to the
whole filter at codes 4, 16 and 28 at tt). The trim takes one AC sweep at the
reset code 16, measures f0 and sets

    code = round(32 (2 MHz / f0)^(1/beta)) - 16

A code outside 0 to 31 is reported as an error rather than clamped. The
range accepts f0 at code 16 from 1.56 to 3.16 MHz, which takes in the
slow, hot, high-capacitance end (ss, wcs, 85 C, 1.08 V asks code 29.2) and the
fast, cold, low-capacitance end (ff, bcs, -40 C, 1.32 V asks code 1.2), as
``signoff sim signoff/lowifpole.toml ac --corner slow_cold --at temp=85
--samples 0`` and the same at fast_hot and -40 C read on 2026-12-23. The
trim is in ``lowifpole/trim.py`` and every bench that measures after trim runs
it.

The code must follow the die temperature, because at a fixed code f0 follows
gm_IM/C and gm_IM falls as the die warms. The following table gives f0 at
code 16 at tt with the constant 2 uA reference (``signoff sim
signoff/lowifpole.toml ac_reset --corner tt --at temp=-40,27,85``, run of
2026-12-23, pole 2 extracted).

===============  ======  ======  ======
Temperature (C)  -40     27      85
===============  ======  ======  ======
f0 (MHz)         2.626   2.126   1.786
===============  ======  ======  ======

A code picked once at 27 C leaves f0 24 % high at -40 C and 16 % low at 85 C.
f0 moves by 0.28 to 0.35 % a degree, so the system must calibrate (section 7)
or trim again before the die temperature has moved by 28 C, and doing so every
6 C keeps f0 within one code step (about 2 %).

The following table gives the codes that the trim picked in the run named in
section 4.

.. begin generated codes

=========  ===================  ====  ===================
Corner     f0 at code 16 (MHz)  Code  f0 after trim (MHz)
=========  ===================  ====  ===================
tt         2.123                13    1.996
slow_cold  2.339                9     2.004
fast_hot   1.996                16    1.996
=========  ===================  ====  ===================

.. end generated codes

6. Serial interface
===================

The trim register ``lowifpole_trim`` holds the code and drives t4..t0. A frame
is five bits on sdi, MSB first, each sampled on the rising edge of sclk. The
rising edge of sen then latches the frame into t4..t0, but only when exactly
five sclk edges came since the previous sen edge or reset. Any other count
leaves the code as it was, and the next frame starts afresh. A sen pulse with
no clock after reset therefore keeps code 16. The register resets
asynchronously to code 16 while rst_n is low.

.. code-block:: text

    rst_n  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    sclk   ___/‾‾\___/‾‾\___/‾‾\___/‾‾\___/‾‾\______________
    sdi    ==X  t4 X  t3 X  t2 X  t1 X  t0 X===============
    sen    ______________________________________/‾‾‾‾‾‾\___
    t4..t0 old code                              X new code

The register is timed for the figures in the following table, at the slow
and fast corners of the cell library with a 5 % derate.

==================================================  ==========  =======
Parameter                                           Min         Unit
==================================================  ==========  =======
sclk period                                         100         ns
sdi set-up before the rising sclk edge              50          ns
sen rise after the last rising sclk edge            50          ns
sen high                                            100         ns
rst_n released with sclk and sen idle               required
==================================================  ==========  =======

rst_n has no synchroniser, so its release is not timed and must come while
sclk and sen are idle. The register is 15 flip-flops.

.. begin generated logic

The control block's testbench ran 130 checks beside the model with 0 failures. Its three reset tests in Icarus, one with every input x at power-up, one with every input known from time zero, clk_ref stopped and an rst_n pulse, and one with rst_n held low from time zero and no clock running, left 0 unknown output bits.

.. end generated logic

It goes through the kit's stock OpenROAD flow (``flow/``, ``make flow``)
routed with no violation. The kit's DRC deck runs on the routed register with
its density rules off, because those rules hold for a whole chip after fill
and a block of 140 um cannot meet them alone. No LVS of the register is run,
because the flow's own LVS target fails as installed. The slacks of the run
named in section 4 are given in the following table.

.. begin generated flow

======  ================  ===============
Corner  Setup slack (ns)  Hold slack (ns)
======  ================  ===============
slow    29.945            0.293
fast    30.709            0.124
======  ================  ===============

Violations of routing, antenna, DRC and design rules: 0.

.. end generated flow


7. f0 calibration
=================

7.1 Operation
-------------

The filter calibrates its own f0 from clk_ref whenever the system raises
cal_en, at power-up and whenever the die temperature may have moved (section
5.1). While cal_en is high, transmission gates short each input pair, and
inverters drive the calibrator's 2 MHz squares (clk_ref/8, Q a quarter period
behind I) through about 1 fF at each of pole 1's M_IN gates. The stimulus is a
+2 MHz positive sequence of well under 1 mV at the gates, whose third
harmonic falls at -6 MHz, where the filter rejects it. A detector senses pole
2's I node with a PMOS pair, demodulates it with the Q square in a chopper
ahead of a 10 pF integrating pair, and decides with a clocked comparator
whether the node leads or lags. A lead means f0 above 2 MHz. The calibrator
searches the five bits MSB first, clears a bit on a lead, adds the parameter
CODE_OFFSET of ``lowifpole_ctrl`` (0 as shipped), and loads the code into the
trim register at cal_done. With the offset at 0, the code left is the AC
trim's code or one below it, because the search ends on the highest code
whose decision still reads lag (section 7.3).

The calibration needs these conditions.

================================  ===========================================
Condition                         Value
================================  ===========================================
clk_ref                           16 MHz, running while cal_en is high
Mixer                             quiet (LO off), outputs at their common mode
pd                                low for the whole calibration
cal_en                            held high until cal_done, then lowered
wide                              either level; the poles stay narrow while
                                  cal_en is high
================================  ===========================================

cal_done keeps the previous calibration's high after cal_en rises, until the
search starts on the third rising edge of clk_ref after cal_en rises with pd
low. It falls on that edge, more than two and at most three clk_ref periods
after cal_en rose (187.5 ns at 16 MHz). A system that waits for cal_done reads
it only after that edge; read earlier, the stale high would have it lower
cal_en and so abort the search. The control block's testbench raises cal_en
10 ns after a falling edge of its 16 MHz clk_ref, so that edge comes 146 ns
later, and it checks on every search that cal_done is low from the first
square edge on.

pd rising, or cal_en falling, before cal_done aborts the search. The trim code
then returns to the code that was loaded before, cal_done stays low and the
next calibration starts again at the MSB. A search also starts when pd falls
while cal_en is still high, so cal_en is lowered after cal_done. A serial
frame written after cal_done replaces the calibrated code, and a calibration
after a serial frame replaces the written one. A serial frame must not end
in the clk_ref cycle that loads a calibrated code.

7.2 Sequence
------------

Each bit takes 2305 clk_ref cycles, and the first 2369. For 256 cycles (320
in the first bit, which covers a change of wide at cal_en) the new trial code
settles while rst holds the integrator in reset, for 2048 cycles (256 whole periods
of 2 MHz) the detector integrates, and in the last cycle clk_cmp rises and the
decision is read. The squares run without a break from the first cycle, and
clk_ref is gated off inside the block outside a search.

.. code-block:: text

    cal_en   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
    t4..t0   ==X 10000 (t4 trial)   X t4 kept or cleared, t3 trial X ... X result
    rst      ‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾‾‾‾‾‾\_____________/‾ ... ‾‾‾‾‾‾‾‾‾‾‾
    clk_cmp  _______________________/‾\____________________/‾\ ...  ________
    cal_done ________________________________________________ ... __/‾‾‾‾‾‾‾‾
               |  320   |    2048    |1|  256   |    2048   |1|
               settle     integrate   compare

A calibration takes 5 x 2305 + 64 + 1 cycles plus two cycles of
synchronisation, 0.7246 ms at 16 MHz. The detector draws current only while cal_en is high.

7.3 Figures
-----------

The loop is judged in the sign-off on the Verilog-A model, with the
calibrator in Icarus beside it, over 30 mismatch samples at each corner. The
detector's decisions, its current and the hold gates are judged on
transistors. The following table gives the figures of the run named in
section 4.

.. begin generated calibration

===============================================  ==============  ==============  ==============  ====  ======
Parameter                                        tt              slow_cold       fast_hot        Unit  Source
===============================================  ==============  ==============  ==============  ====  ======
f0 after calibration, lowest to highest          1.948 to 1.990  1.943 to 1.990  1.947 to 1.986  MHz   M
Code left minus the AC trim's code               -1 to +0        -1 to +0        -1 to +0              M
Calibration time, longest                        0.725           0.725           0.725           ms    M
Wrong detector decisions at trim code -2 and +2  0               0               0                     S+X
Integrator at trim code -2                       -157            -194            -77             mV    S+X
Integrator at trim code +2                       127             152             79              mV    S+X
Detector current, en high                        2.76            1.92            3.47            uA    S
Detector current, en low                         0.31            0.03            6.80            nA    S
Input hold on-resistance                         89              430             39              ohm   S
===============================================  ==============  ==============  ==============  ====  ======

Sources: M is the model over 30 mismatch samples, S the schematic and S+X the whole filter with pole 2 extracted.

.. end generated calibration

The whole loop on transistors, at the three corners, at the two ends of the
trim range and with 50 kOhm sources, is recorded in the calibration document
(lowifpole calibration loop on transistors, section 2).

8. Verilog-A model
==================

``model/lowifpole_model.sp`` holds ``lowifpole_model``, a behavioural model of
the whole filter with the pins of ``lowifpole``. It is meant for system runs
against mixer and ADC models, which are too long for the transistors. Each
pole node obeys

    C dv/dt = i_in(v_g) - I_RE(v) - I_NEG(v_opp, v) - I_IM(v_cross, v)

where M_RE, M_NEG and M_IM each follow their own I(V) curve measured in the
cell at the corner, with even-order terms, so a large wanted tone pulls the
node common mode down and detunes the pole as the transistors do. The input
transconductor is fitted to a DC sweep, node capacitance and the excess phase
of M_IM come from node admittances at f_p, and the bias model holds the DAC
law. Every current is drawn from vdd, so the model's supply current follows
the code. The model uses continuous-time constructs only.

To use it, compile the Verilog-A with ``make model``, load the three files
``build/model/*.osdi`` (``osdi`` lines in ``.spiceinit``), and include the cards
of one corner and the netlist:

.. code-block:: text

    .include model/lowifpole_params_tt.inc
    .include model/lowifpole_model.sp
    xfilter inip inin inqp inqn outip outin outqp outqn iref t4 t3 t2 t1 t0 pd vdd 0
    +       lowifpole_model

The cards of tt, slow_cold and fast_hot are committed and are written again by
``make model-parameters``. Mismatch enters as instance parameters (relative
offsets of each node's conductances, gm_IM and C). Their sigmas come from 20
fixed-seed samples of the blocks at tt, and ``python3 -m lowifpole.bench model
--seed N`` draws one set from a seeded generator.

The ``model`` bench characterises the blocks at each corner, with pole 2 from
its extraction, trims the transistors and the model from one sweep each and
compares them. ``im3`` is the model's two-tone product at 2 MHz from 20 mV
tones at 5 and 8 MHz, referred to the input. The following table gives the
model's figures after its own trim and its f0 error against the transistors
(S+X). Every figure but the error comes from the model, with cards
characterised in the same run.

.. begin generated model

=========  ====  ========  ========  =========  ========  =========  =========  ============
Corner     Code  f0 (MHz)  bw (MHz)  Gain (dB)  irr (dB)  rej5 (dB)  im3 (dBc)  f0 error (%)
=========  ====  ========  ========  =========  ========  =========  =========  ============
tt         13    1.995     1.016     27.98      35.4      30.3       82.7       0.04
slow_cold  9     2.002     0.999     28.16      35.4      30.4       77.5       0.08
fast_hot   16    1.994     1.030     27.49      34.8      29.6       85.2       0.13
=========  ====  ========  ========  =========  ========  =========  =========  ============

.. end generated model

.. image:: datasheet_model.png
   :alt: H+ of transistors and model at three corners

The gain at +2 MHz for a single in-band tone was compared outside CI
(``python3 -m lowifpole.bench in_band --corner tt``, run of 2026-12-23, code
13, schematic with pole 2 extracted against the model). The following table
gives both.

==================  ================  ==========
Drive               Transistors (dB)  Model (dB)
==================  ================  ==========
AC sweep            28.16             28.06
1 mV differential   28.28             28.19
3 mV differential   29.56             29.49
10 mV differential  27.71             27.68
==================  ================  ==========

9. Layout
=========

Pole 2 is drawn (``layout/lowifpole_pole2.py``) with its node MIMs split into
the fixed and the switched part, R_x beside each fixed MIM, the mode switch
beside each switched MIM and one gate inverter. In the CI run of 2026-12-23
(``signoff run signoff/lowifpole_pole2.toml``) it is clean in the kit's DRC
deck and its maximal deck, and matches its schematic in LVS (42 devices, 16
ports). The cell measures 114.8 um by 303.6 um (34,852 um²). The M_RE and
M_NEG pairs of each channel are common-centroid columns with dummies, the I
and Q halves are mirror images, and the MIMs sit beside the transistors. The
extraction of that run adds 863 fF of wiring capacitance to the cell, and
the figures of section 4 are simulated with it.

.. image:: layout.png
   :alt: layout of pole 2
