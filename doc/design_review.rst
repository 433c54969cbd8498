.. ---------------------------------------------------------------------------
.. design_review.rst : review findings and what covers them
.. ---------------------------------------------------------------------------

=========================
lowifpole design review
=========================

1. Findings of the plan review
==============================

The plan was reviewed before any circuit was drawn. The table below keeps each
finding with its failing case, its severity, the fix taken and the test or run
that covers it. A finding whose part is not built yet says so, and that part is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's M_NEG term with a positive sign swaps the differential and
       common-mode conductances, so pole1 loses its passband and the CM loop
       reads 21.6.
     - high
     - Node equation C dv/dt = i_in - (G_RE + gds) v - gm_NEG v_opp -
       gm_IM v_cross.
     - Not built yet: the model and its unit test (differential conductance
       G_RE - gm_NEG + gds, common mode G_RE + gm_NEG + gds, unequal values)
       are on the pending list, with the model_f0 row.
   * - R2
     - One CM source in all four c lines reads gm_IM/G_CM = 0.708 on a good
       design, and the raw Middlebrook ratio is negative for a latched cell too.
     - high
     - Break cip and cin only with equal series sources, cqp and cqn closed.
       Print L = Re(v_y/v_x), fail above 10 degrees or on a latched operating
       point, worst over codes 0 to 31.
     - ``cmloop`` bench, rows cm_loop_pole1 and cm_loop_pole2. Unit tests
       ``test_two_stage_loop_reads_product`` (0.6 x 0.6 reads 0.36),
       ``test_inverted_loop_fails`` and ``test_worst_code_in_both_orders``.
   * - R3
     - Matching charged to M_RE and M_NEG forced L near 5 um, whose excess
       phase took 3 to 4 uS out of the 8.9 uS G_DM.
     - high
     - Matching area on pole1's M_IN, its coupling divider, M_IM and the node
       MIMs. Node devices at 1 to 2 um.
     - irr row, 30 samples at every corner, and the bw row.
   * - R4
     - Holding alpha with the sum of gds at 15 % of G_DM put the CM loop at
       0.64 to 0.68.
     - medium
     - gm_NEG = (G_CM - G_DM)/2 sets the loop and gm_RE absorbs the gds.
     - cm_loop_pole1 and cm_loop_pole2 at every corner over codes 0 to 31.
   * - R5
     - Both tones at once land in one 2 MHz bin on each real output.
     - medium
     - Tones one after the other at equal size, 5 us skipped after each onset,
       DFT over whole cycles per differential output.
     - ``tran`` bench, row function. Unit test
       ``test_tran_image_rejection_both_orders``.
   * - R6
     - A DAC law of 4 uA at reset against mirrors sized for 8 uA left f0 near
       1.2 MHz at reset.
     - low
     - 4 uA at reset, pole mirrors from I_DAC, bias 8 uA with iref.
     - Row function_tt. Unit tests ``test_code_law`` at codes 0, 16 and 31 and
       ``test_dac_law``.
   * - R7
     - A 25 kHz high-pass corner delays start-up past 50 us at slow_cold.
     - low
     - Corners of 80 to 120 kHz at tt.
     - startup row at every corner. The runs at codes 0 and 31 are in
       section 3.
   * - R8
     - The gain was understated, and a weak-inversion pole1 input gives an
       IM3 product only 41 to 47 dB down, which a tanh model hides.
     - low
     - Pole1 M_IN at gm/ID of 22 or below. Model input and gm_IM as odd cubics
       fitted to DC sweeps.
     - The transistor side is in the pole1 netlist. The model, the im3 row
       and the transistor two-tone run are not built yet and are pending.

2. Cases of the second review
=============================

A second reading of the plan gave three more cases. Each is listed with what
was run and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - Status
   * - 1
     - The model has linear node conductances and an odd gm_IM, so a wanted
       tone of a few millivolts cannot pull the node common mode down and
       detune the pole as the transistors do.
     - Not built yet. The model entry on the pending list carries the rule:
       M_RE, M_NEG and M_IM from their measured I(V) curves with even terms,
       and gain against transistors for an in-band tone of several millivolts.
   * - 2
     - The serial frame of the trim register is undefined, so a host and the
       register can read code 16 as code 1, and a bare sen edge after reset can
       load zero.
     - Not built yet. The register entry on the pending list carries the
       rule: five bits MSB first, sdi sampled on the rising edge of sclk, sen
       idle low, latched on the rising edge of sen only after exactly five
       clocks, and a test of a sen edge with no clocks after reset.
   * - 3
     - A mismatch sample whose pole has a negative G_DM oscillates, but its
       AC magnitude still looks like an ordinary resonance, so the irr row
       passes it.
     - Fixed. The ``ac`` bench prints the fall of the phase of H+ from 1 to
       3 MHz, and the project's own row ac_stable holds it at 180 degrees or
       more in every sample at every corner. Unit tests
       ``test_phase_fall_of_stable_biquad`` and
       ``test_phase_fall_of_growing_pole_is_small``. The run that shows it is
       in section 3.

3. Findings of the review of the whole circuit
==============================================

The whole circuit on transistors was read and run at 24 crossings of the
ranges. The table below keeps each finding with its case, what was done and
the run that covers it. The runs named are those of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - W1
     - bw after trim 1.045 MHz at fast_hot and 1.051 MHz at ff, 85 C, 1.08 V,
       thin against 1.1 MHz.
     - Recentred on the extracted filter with pole 1's node MIM (46.95 um).
       bw after trim now reads 0.966 to 1.034 MHz at every corner and
       crossing, inside the 0.95 to 1.05 MHz aim.
     - bw row of ``signoff run signoff/lowifpole.toml`` (0.966 to 1.024 MHz)
       and the crossing run, ``make crossings``. Design notes, section 7.
   * - W2
     - No bench for a block alone.
     - Plain decks ``benches/pole1.sp``, ``pole2.sp``, ``pole2_cmloop.sp``,
       ``bias.sp`` and ``buffer.sp``.
     - ``pole2_cmloop.sp`` is the cm_loop row of
       ``signoff run signoff/lowifpole_pole2.toml`` (0.563 to 0.618). All of
       them run in ``make crossings``.
   * - W3
     - At fast_hot the cmloop operating points pass through gmin stepping,
       and the buffer's rhigh resistors warn that V(i1,c) exceeds vmax.
     - Traced to discarded Newton iterates from a zero start, set off by the
       trim DAC. The warnings are harmless and stay. The cmloop bench now
       fails on an operating point from ngspice's transient fallback.
     - Design notes, section 6, with runs at reltol 1e-6 that agree to six digits.
       The plain pole 2 deck has no such guard (it cannot read its log).
   * - W4
     - Every bench was a Python command bench.
     - New benches are plain decks. The command benches stay where the trim
       or the Python measurement is needed (ac, ac_reset, cmloop, tran,
       noise).
     - The block decks above.
   * - W5
     - At ss, wcs, 85 C, 1.08 V the trim asked for code 32.3 and clamped to
       31 without a word.
     - The vbp diode was cut to 14.4 um, which centres the DAC range on both
       ends of the trim, and the trim refuses a code past either end.
     - Rows trim_end_slow and trim_end_fast, 30 samples each (f0 1.953 to
       2.038 MHz after trim). Unit tests
       ``test_code_past_either_end_is_refused`` and
       ``test_far_off_f0_is_refused``. Design notes, section 5.

The same review found that a package which the project does not import had
been fetched for a lint pass. None is fetched now. gdstk, which the layout
script imports, is in the requirements.

4. Findings of the review of yield margin, power-down and calibration
=====================================================================

The additions for yield margin, power-down and the f0 calibration loop were
reviewed by reading and hand calculation before they were built. The table
below keeps each finding with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - Y1
     - Power-down shunted the bench's 2 uA reference to vss, twenty times the
       100 nA row at tt.
     - pd opens the iref path with a PMOS series switch in the bias block,
       and every bench feeds iref from a mirror whose input pd turns off.
       The supply current counts the reference's branches.
     - Rows pd_current_tt and pd_current of
       ``signoff run signoff/lowifpole.toml`` at every corner, and the
       planted fault that leaves the buffer's divider on. Design notes,
       section 12.
   * - Y2
     - The detector's integrator had no common-mode path, so a 10 pF pair
       saturates in 6 us.
     - NMOS sinks at the pair's drains, each gated from both integrator
       plates, ahead of the chopper, so the sinks take the common-mode
       current and only the differential current reaches the plates.
     - Row detector_decisions of ``signoff run signoff/lowifpole.toml``
       (the ``detector`` bench, one window at the trim's code minus 2 and plus
       2 at every corner), rows detector_current and detector_off_current,
       and the planted fault ``tests/faults/detector_chop_shorted.patch``.
       Design notes, section 16.
   * - Y3
     - pd or cal_en changing during a calibration loaded a wrong code.
     - pd or a falling cal_en resets the search at once, keeps the code
       loaded before and holds cal_done low. The detector's en is cal_en.
     - Logic bench cases with pd raised and cal_en dropped mid-search (row
       logic_bench), and the same cases in the control block's own testbench
       (``tests/test_ctrl.py``). Design notes, section 15.
   * - Y4
     - The injection phase followed the impedance on the input pins.
     - A transmission gate across each input pair while cal_en is high,
       R_on under 500 ohm at every corner.
     - Row hold_ron at every corner, the cal_f0 rows with 5 kOhm sources,
       and one transistor calibration at tt with 50 kOhm sources in the
       calibration document (lowifpole calibration loop on transistors,
       section 2).
   * - Y5
     - The calibration rows would have cost 1 to 3 CPU-hours.
     - CI runs the transistor detector bench at each corner and the whole
       loop on the model with 30 samples a corner. The whole loop on
       transistors is ``make calibrate``, outside CI.
     - The CI time in the README, and the CPU time of each transistor run in
       the calibration document.
   * - Y6
     - Found after the build: inputs known from time zero, clocks stopped,
       and an rst_n pulse or held reset left outputs x in Icarus.
     - arm_n and reset_n are always_comb, falling from x at time zero.
     - Row logic_reset, stopped-clock reset tests.

5. Findings of the review of the 2M PHY mode
============================================

The 2M PHY mode was reviewed by reading and hand calculation before it was
built. The table below keeps each finding with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - M1
     - Nothing made the calibration run in narrow mode. With wide high every
       trial reads a lead and the search leaves code 0.
     - The inject cell drives the poles' switches with wide and not cal_en,
       so every switch is closed while cal_en is high. The calibrator's
       first settling slot lasts 320 clk_ref cycles (20 us).
     - Logic bench cases with wide high when cal_en rises and wide toggled
       in mid-search, each landing the plain calibration's code (row
       logic_bench). The calibrate bench runs every sample with wide high at
       cal_en and toggled during the search (rows cal_f0 and cal_f0_wide).
       The control block's testbench checks the first slot. Design notes,
       section 20.2.
   * - M2
     - The phase-fall guard over 1 to 3 MHz fails every good wide response.
     - The guard's window follows the mode, 2 to 6 MHz in wide mode, as the
       frequencies of irr, rejection and noise do.
     - Row wide_stable at every corner over 30 samples, and the measurement
       tests of a good and an oscillating wide response
       (``tests/test_measure.py``).
   * - M3
     - R_x sized for M_IM's excess phase alone leaves the wide Qs high and
       tilts the passband.
     - R_x of each pole from that pole's conductance difference between the
       modes, measured on the whole filter with pole 2 extracted.
     - The table of each pole's f_p and Q in both modes after trim (design
       notes, section 19.2), the block benches ``pole1`` and ``pole2``, and
       rows wide_bw and wide_bw_own.
   * - M4
     - A model built from DC curves and one admittance at one f_p cannot
       carry a loss that grows as omega squared.
     - The pole model carries the C_fix-R_x and C_sw-switch branches as
       elements, with values from the netlist and the extraction, checked
       against the node admittance at both modes' f_p.
     - The model's unit test of the wide-minus-narrow conductance, rows
       model_wide_f0 and model_wide_bw at every corner, and the admittance
       table (design notes, sections 18.1 to 18.3).
   * - M5
     - Found after the build: after a power-up in wide mode, the first fall
       of wide pulls the charged switched plates to vss and settles slower.
     - The settling claims narrowed to changes after a narrow spell.
     - No bench runs this history.

6. Runs
=======

The runs below were made outside CI with ``python3 -m lowifpole.bench``, with
the corner headers and netlists that ``signoff run signoff/lowifpole.toml``
wrote on 2026-12-22, so pole 2 comes from its extraction and the other blocks
from their schematics.

6.1 Start-up at the ends of the trim range
------------------------------------------

The ``tran`` bench was run with the trim code forced to 0 and to 31. Start-up
is timed from the supply reaching 99 % until every pole node and output stays
within 5 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - settle_us
     - power_uw
     - irr_db (tones at 2 MHz)
   * - slow_cold
     - 0
     - 18.0
     - 87.5
     - 30.0
   * - slow_cold
     - 31
     - 17.0
     - 173.9
     - 26.4
   * - fast_hot
     - 0
     - 9.7
     - 122.6
     - 26.6
   * - fast_hot
     - 31
     - 9.0
     - 231.4
     - 29.9

6.2 A growing pole under the AC sweep
-------------------------------------

This run was made earlier, on pole 2's schematic with its estimated wire
loads and the earlier vbp diode. Pole2's M_NEG was widened in a copy of the
netlist until its differential conductance turned negative. The table gives
the ``ac_reset`` figures at tt.

.. list-table::
   :header-rows: 1

   * - M_NEG width
     - bw_mhz
     - irr_db
     - rej5_db
     - phase_fall_deg
   * - 2.06 um (design)
     - 1.04
     - 33.8
     - 28.2
     - 270.1
   * - 2.6 um
     - 0.19
     - 40.1
     - 35.1
     - 318.6
   * - 2.8 um
     - 0.11
     - 41.6
     - 36.8
     - -23.7
   * - 3.0 um
     - 0.47
     - 40.4
     - 35.9
     - -7.6

At 3.0 um the ``tran`` bench never settled, and pole2's I nodes swung 0.57 V
peak to peak from 40 us on, while the image rejection read from the AC sweep
was 40 dB. That copy was kept as a planted fault until pole 2 was drawn.
The whole filter now simulates pole 2 from its extraction, so the fault moved
to pole 1 (``tests/faults/pole1_neg_too_wide.patch``, M_NEG 2.4 um in place of
1.42 um). Its phase fall at the reset code reads -16, -28 and -15 degrees at
tt, slow_cold and fast_hot, and the ac_stable row catches it. The diode-wired
M_NEG moved to pole 1 as well, where rej5 reads 22.8 to 23.7 dB after trim at
the three corners.
