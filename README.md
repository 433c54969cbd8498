# lowifpole

lowifpole is the low-IF complex channel filter of a Bluetooth Low Energy receive path on
IHP SG13G2. It is a second-order gm-C polyphase bandpass at +2 MHz, 1 MHz wide, built
from two staggered current-recycling complex poles (1.65 MHz with Q 2.3 and 2.35 MHz with
Q 3.3). In each pole a cross-coupled M_NEG beside the diode load M_RE cancels part of the
load's differential conductance to set Q, while the diode alone sets the common mode, so
the common-mode loop stays near a gain of 0.5. A 5-bit current DAC trims f0, the pin
`pd` powers the whole filter down, and an on-chip loop calibrates f0 from a 16 MHz
reference clock while `cal_en` is high. For the 2M PHY the pin `wide` halves the
capacitance of every pole node, which moves the same response to +4 MHz with a 2 MHz
bandwidth, at the same currents and the same trim code.

```
 inI+- --5k--[hold]--[ pole1 1.65 MHz ]--[ pole2 2.35 MHz ]--[ buffer, 4 SF ]-- outI+- -- 1 pF
 inQ+- --5k--[    ]--[  Q 2.3         ]--[  Q 3.3         ]--[              ]-- outQ+- -- 1 pF
          cal_en ^     ^ inj  ^ vbp       ^ vbp   |               ^ vbn_buf   ^ pd
 sq_i, sq_q --> [inject]      |                   +--> [ detector ] --> decision
                              +-------------------+---------+----------+
 wide --[ and not cal_en ]--> both poles' switched node MIMs (open in 2M PHY mode)
 iref 2 uA ------------------------> [ lowifpole_bias: 5-bit mirror DAC ] <-- t4..t0, pd
 sclk sdi sen rst_n clk_ref cal_en pd decision --> [ lowifpole_ctrl: trim register and
                                                     calibrator ] --> t4..t0, squares, rst, clk_cmp
```

The node devices of both poles are long (L 4 um in pole 1 and 3.5 um in pole 2) and keep
the finger widths of the first design, so that mismatch leaves at least 25 dB of image
rejection and a bandwidth within 10 % on every one of 300 samples after trim.

The trim code must follow the die temperature. At a fixed code, f0 follows gm_IM/C, and
gm_IM falls as the die warms: at tt and code 16, f0 reads 2.626 MHz at -40 C, 2.126 MHz
at 27 C and 1.786 MHz at 85 C (`signoff sim signoff/lowifpole.toml ac_reset --corner tt
--at temp=-40,27,85`, run of 2026-12-23 on the extracted pole 2). A code picked once at
room temperature therefore leaves f0 about 24 % high when the die is cold and 16 % low
when it is hot, outside the 10 % of the specification. f0 moves by 0.28 to 0.35 % a
degree, so the system must calibrate again before the die temperature has moved by
28 C, and every 6 C keeps f0 within one code step (about 2 %).

The calibration loop injects a +2 MHz positive sequence of quadrature squares (clk_ref/8)
through about 1 fF at each of pole 1's M_IN gates while transmission gates short each
input pair. A chopped detector on pole 2's I node integrates the node's phase against the
Q square for 2048 reference cycles and decides whether f0 lies above or below 2 MHz, and
the calibrator in `lowifpole_ctrl` searches the five bits MSB first in 0.7246 ms and loads
the result into the trim register. The datasheet, section 7, gives its sequence and the
conditions it needs (mixer quiet, clk_ref at 16 MHz).

In 2M PHY mode an NMOS switch opens the bottom plate of the switched MIM at every pole
node. The fixed MIM reaches vss through an rppd R_x, whose loss grows as the square of
frequency and makes up for the larger excess phase of M_IM at the doubled f_p, so each
pole keeps its Q within 3 % in both modes after trim. The trim and the calibration run in
narrow mode (the switches stay closed while `cal_en` is high), and wide mode is judged at
the narrow trim's code, as a receiver would use it.

## 1. Results

The table gives every row of the specification and the project's own rows. The figures
come from the run `signoff run signoff/lowifpole.toml` in the CI run of 2026-12-24 from
05:04 UTC on a clean clone, after trim at each corner unless the row says otherwise. Pole
2 is simulated from the capacitance extraction of its redrawn layout, and pole 1, the bias
block and the buffer from their schematics with estimated wire loads, so every row of the
whole filter holds on the extracted pole 2. The model rows come from the Verilog-A model,
with its parameters characterised in the same run from the same blocks. Corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| f0 (MHz) | 1.8 to 2.2 | 1.996 | 2.004 | 1.996 | met, extracted pole 2 |
| bw (MHz) | 0.9 to 1.1 | 1.018 | 1.002 | 1.031 | met, extracted pole 2 |
| irr, worst of 30 samples (dB) | at least 21 | 28.0 | 26.9 | 28.7 | met, extracted pole 2 |
| irr_mean, mean of 30 samples (dB), stretch | at least 29 | 32.2 | 31.6 | 32.3 | met, extracted pole 2 |
| rej5 (dB) | at least 25 | 30.3 | 30.4 | 29.7 | met, extracted pole 2 |
| cm_loop_pole1, worst of codes 0 to 31 | at most 0.7 | 0.540 | 0.525 | 0.547 | met |
| cm_loop_pole2, worst of codes 0 to 31 | at most 0.7 | 0.640 | 0.630 | 0.641 | met, extracted pole 2 |
| startup (us) | at most 50 | 12.1 | 16.5 | 8.5 | met, extracted pole 2 |
| irn, 1.5 to 2.5 MHz (uVrms) | at most 250 | 34.3 | 28.4 | 39.9 | met, extracted pole 2 |
| power (uW) | at most 220 at tt | 140.0 |  |  | met, extracted pole 2 |
| function_tt, f0 at reset code (MHz) | 1.8 to 2.2 at tt | 2.123 |  |  | met, extracted pole 2 |
| function, transient irr (dB) | at least 21 | 35.4 | 35.5 | 34.8 | met, extracted pole 2 |
| model_f0, model against transistors (%) | at most 3 | 0.04 | 0.08 | 0.13 | met, model against extracted pole 2 |
| im3, model (dBc), stretch | at least 45 | 82.7 | 77.5 | 85.2 | met, model |
| logic_bench, failures of 130 checks | 0 | 0 |  |  | met, control block in Icarus beside the model |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | met, Icarus |
| flow_violations | 0 | 0 |  |  | met, routed control block |
| setup / hold slack, slow corner (ns) | at least 0 | 29.94 / 0.293 |  |  | met, routed control block |
| setup / hold slack, fast corner (ns) | at least 0 | 30.71 / 0.124 |  |  | met, routed control block |
| ac_stable, phase fall of H+ 1 to 3 MHz, worst of 30 samples (deg), own row | at least 180 | 286.9 | 282.2 | 288.4 | met, extracted pole 2 |
| trim_end_slow, f0 after trim at ss, wcs, 85 C, 1.08 V, 30 samples (MHz), own row | 1.8 to 2.2 |  | 1.978 to 2.006 |  | met, extracted pole 2 |
| trim_end_fast, f0 after trim at ff, bcs, -40 C, 1.32 V, 30 samples (MHz), own row | 1.8 to 2.2 |  |  | 1.956 to 2.030 | met, extracted pole 2 |
| irr_yield, worst of 300 samples (dB), own row | at least 25 |  | 26.9 |  | met, extracted pole 2 |
| bw_yield, 300 samples (MHz), own row | 0.9 to 1.1 |  | 0.957 to 1.045 |  | met, extracted pole 2 |
| f0_yield, 300 samples (MHz), own row | 1.8 to 2.2 |  | 1.967 to 2.039 |  | met, extracted pole 2 |
| irr_mean_aim, mean of 30 samples (dB), own stretch row | at least 31 | 32.2 | 31.6 | 32.3 | met, extracted pole 2 |
| rej5_aim (dB), own stretch row | at least 30 | 30.3 | 30.4 | 29.7 | missed at fast_hot by 0.33 dB, extracted pole 2 |
| pd_current_tt, supply current with pd high (nA), own row | at most 100 at tt | 13.9 |  |  | met, extracted pole 2 |
| pd_current, supply current with pd high (nA), own row | at most 1000 | 13.9 | 6.1 | 287.0 | met, extracted pole 2 |
| wakeup, pd falling to the tone's envelope within 5 % (us), own row | at most 50 | 13.4 | 16.5 | 10.2 | met, extracted pole 2 |
| model_f0_trimmed, model f0 after its own trim (MHz), own row | 1.8 to 2.2 | 1.995 | 2.002 | 1.994 | met, model |
| model_bw_trimmed, model bw after its own trim (MHz), own row | 0.9 to 1.1 | 1.016 | 0.999 | 1.030 | met, model |
| detector_decisions, wrong decisions at the trim's code -2 and +2, own row | 0 | 0 | 0 | 0 | met, extracted pole 2 |
| detector_block_decisions, wrong decisions of the detector alone, a lead and a lag window, own row | 0 | 0 | 0 | 0 | met, detector schematic |
| detector_current, en high (uA), own row | at most 5 | 2.76 | 1.92 | 3.47 | met, detector schematic |
| detector_off_current, en low (nA), own row | at most 10 | 0.31 | 0.03 | 6.80 | met, detector schematic |
| hold_ron, input hold on-resistance (ohm), own row | at most 500 | 89 | 430 | 39 | met, schematic |
| cal_f0, f0 at the code the loop left, 30 samples (MHz), own row | 1.94 to 2.06 | 1.948 to 1.990 | 1.943 to 1.990 | 1.947 to 1.986 | met, model loop with the control block in Icarus |
| cal_f0_wide, wide-mode f0 at the code the loop left, 30 samples (MHz), own row | 3.6 to 4.4 | 3.889 to 3.972 | 3.947 to 4.037 | 3.804 to 3.879 | met, model loop |
| cal_time_ms, cal_en to cal_done (ms), own row | at most 1.5 | 0.7246 | 0.7246 | 0.7246 | met, model loop |
| wide_f0, wide mode at the narrow trim's code, 30 samples (MHz), own row | 3.6 to 4.4 | 3.896 to 3.992 | 3.970 to 4.089 | 3.826 to 3.897 | met, extracted pole 2 |
| wide_bw, 30 samples (MHz), own row | 1.8 to 2.2 | 1.891 to 2.031 | 1.879 to 2.048 | 1.901 to 2.017 | met, extracted pole 2 |
| wide_irr, irr at 4 MHz, worst of 30 samples (dB), own row | at least 21 | 28.0 | 26.8 | 28.8 | met, extracted pole 2 |
| wide_rej10, +10 MHz against +4 MHz, worst of 30 samples (dB), own row | at least 25 | 29.9 | 29.1 | 29.8 | met, extracted pole 2 |
| wide_stable, phase fall of H+ 2 to 6 MHz, worst of 30 samples (deg), own row | at least 180 | 286.6 | 278.3 | 289.7 | met, extracted pole 2 |
| wide_f0_own, wide f0 at the wide mode's own trim code (MHz), own row | 3.6 to 4.4 | 4.025 | 4.027 | 3.996 | met, extracted pole 2 |
| wide_bw_own, wide bw at that code (MHz), own row | 1.8 to 2.2 | 2.014 | 1.969 | 2.042 | met, extracted pole 2 |
| wide_irn, 3 to 5 MHz (uVrms), own row | at most 250 | 47.4 | 39.5 | 54.9 | met, extracted pole 2 |
| wide_cm_loop_pole1, worst of codes 0 to 31, own row | at most 0.7 | 0.540 | 0.525 | 0.547 | met |
| wide_cm_loop_pole2, worst of codes 0 to 31, own row | at most 0.7 | 0.640 | 0.630 | 0.641 | met, extracted pole 2 |
| mode_rise, wide rising to a +4 MHz tone's envelope within 5 % (us), own row | at most 20 | 0.50 | 0.50 | 0.52 | met, extracted pole 2 |
| mode_fall, wide falling to a +2 MHz tone's envelope within 5 % (us), own row | at most 20 | 0.51 | 0.45 | 1.01 | met, extracted pole 2 |
| model_wide_f0, model against transistors in wide mode (%), own row | at most 3 | 1.01 | 0.89 | 1.01 | met, model against extracted pole 2 |
| model_wide_bw, model in wide mode (MHz), own row | 1.8 to 2.2 | 1.983 | 1.975 | 1.981 | met, model |

The verdict of that run is SIGNOFF PASS (52 of 52 items, 8 of 8 faults caught). The rej5
aim of 30 dB is a stretch row of the project's own, which gates nothing: it is missed at
fast_hot, where pole 2's Q falls to about 3.1. The 300-sample rows run at slow_cold, where
the spread is widest. The 300 samples at tt, fast_hot and the two ends of the trim range
are in `doc/yield.rst` (`make yield`, outside CI, run of 2026-12-23 on the filter with the
2M PHY mode): irr is at least 25.8 dB on every one of 1500 samples, the least at the fast
end (-40 C). The crossings in `doc/crossings.rst` (`make crossings`) and the transistor
calibration loop in `doc/calibration.rst` (`make calibrate`) were run on the filter before
the 2M PHY mode and were not run again.

The 2M PHY rows judge wide mode at the code of the narrow trim, as a receiver uses it. The
`wide` bench trims once in narrow mode and sweeps wide mode with both sequences; the wide
mode's own trim code and its f0 and bw are printed beside the rows. The `mode` bench runs
a +2 and a +4 MHz tone together, raises `wide` after a spell in narrow mode and lowers it
again; each change settles in about a microsecond. The first fall of `wide` after a
power-up in wide mode settles more slowly, because the switches then pull the switched
plates from the node's level to vss, and no bench runs that case (datasheet, section 4.6).
Each pole's Q after trim lies within 3 % of its narrow-mode Q at the three corners (design
notes, section 19.2). The model carries the fixed and switched MIM branches as elements
(design notes, section 18), and its spread over mismatch and its response at codes 0, 16
and 31 were checked against the transistors (sections 18.4 and 18.5).

The calibration rows come from two kinds of bench. The `detector` bench runs the whole
filter on transistors, trims it, and runs one settling slot and one 2048-cycle window of
the detector at the trim's code minus 2 and plus 2. The `detector_block` deck runs the
detector alone with a lead and a lag window. The `calibrate` bench runs the whole loop on
the Verilog-A model of the filter and the detector, with the control block in Icarus
through d_cosim, over 30 model mismatch draws at each corner, with `wide` high when
cal_en rises and toggled during the search, then sweeps the model in both modes at the
code that the loop left. The loop left the AC trim's code or one below it on every sample,
because the search ends on the highest code whose decision still reads lag, and cal_f0
meets its 1.94 MHz floor by 3 kHz on one slow_cold sample (design notes, section 18.6).

The eight planted faults were caught: pole 1's M_NEG wired as a diode by bw (0.61 to
0.67 MHz), pole 1's M_NEG made too wide by ac_stable (47 to 83 deg), one digit of pole 1's
switched MIM mistyped by the model's bandwidth row (1.25 to 1.27 MHz), one switch of pole
1 gated by wide in place of narrow by wide_bw_own (2.83 to 2.93 MHz), the buffer's divider
left on in power-down by pd_current_tt (1024 nA), the register shifting LSB first by
logic_bench (61 failures), the calibrator taking the decision inverted by logic_bench (7
failures) and the detector's chopper phases shorted by detector_block_decisions (1 wrong
decision at every corner). signoff labels the whole-filter and model rows "met on the
schematic" because pole 1, the bias block, the injection and hold block, the detector and
the buffer stay schematic by design. The run's netlist takes pole 2 from its extraction.
The slow corner of the flow is the library's 1.08 V, 125 C view and the fast corner its
1.32 V, -40 C view, with the control block timed for a clk_ref period of 62.5 ns and an
sclk period of 100 ns. The flow's bench also runs the kit's DRC deck on the routed block,
with its density rules off because they hold for a whole chip after fill. No LVS of the
block is run, because the flow's own LVS target fails as installed. The inject deck's
operating point converges only through ngspice's transient fallback, which signoff
notes. Its figures are read 20 us into the transient, after the hold gates have settled
(design notes, section 16.2).

The datasheet, `doc/datasheet.rst`, gives the figures of the same run with its curves.

The drawn pole 2 has its own sign-off, `signoff run signoff/lowifpole_pole2.toml`, whose
CI run of 2026-12-24 from 05:04 UTC on a clean clone ended in SIGNOFF PASS on the cell
redrawn with the split node MIMs, R_x, the mode switches and their inverter.

| Item | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| DRC, kit deck and maximal deck | 0 errors | 0 | | | met |
| LVS against `ip/lowifpole_pole2.sp` | match | 42 devices, 16 ports | | | met |
| cm_loop, worst of codes 0 to 31, extracted cell | at most 0.7 | 0.640 | 0.630 | 0.641 | met |
| area (um2) | | 34852 (114.8 x 303.6 um) | | | |
| layout fault (an M_NEG gate on its own drain) | caught | by LVS | | | met |

![Layout of pole 2](doc/layout.png)

The blocks and the whole filter were also run once at eleven corners and crossings of the
ranges (`make crossings`, outside CI, run of 2026-12-23 on the redrawn pole 2), with every
figure in `doc/crossings.rst`. After trim, bw lies between 0.976 and 1.019 MHz and f0
between 1.979 and 2.025 MHz there.

## 2. Use

On a fresh machine with the tools below, the main job draws pole 2, extracts it with
`signoff extract`, sweeps the whole filter at typical over positive and negative
frequencies with pole 2 from its extraction, trims it, prints f0, bw, irr and rej5 and
writes `build/response/response.png`:

    python3 -m pip install -r requirements.txt && make

A deck that simulates the netlist `ip/lowifpole.sp` sets `.option rshunt=1e12`, as the
project's fixture and common-mode loop deck (`benches/fixture.sp`, `benches/cmloop.sp`)
do. While the calibration blocks idle, a few nodes are held only by leakage, such as the
node between pole 1's two injection MIMs. Without the option, ngspice's operating point
fails its gmin and source stepping at some corners and mismatch samples and ends, with no
error, on its transient fallback, with the M_IN gates of both poles unsettled, and the AC,
noise and trim figures come out wrong. The Verilog-A model converges without it.

The tests, which CI runs through `.ci/run`, build the gm/ID tables, compile the
Verilog-A model, run the unit tests, draw pole 2, run the sign-off of the filter and of
the drawn pole 2 and print the pending list:

    make test

Other targets are listed below.

| Target | What it does |
|---|---|
| `make model` | Compiles the Verilog-A model into `build/model/*.osdi` |
| `make model-parameters` | Characterises the blocks at the three corners and writes the committed model cards and mismatch sigmas |
| `make flow` | Runs the control block (trim register and calibrator) through the kit's stock OpenROAD flow into `build/flow` |
| `make datasheet` | Writes the datasheet's tables and curves from the run that `make signoff` left |
| `make crossings` | Runs the block and filter benches at eleven corner crossings |
| `make tails` | Spread of irr and bw after trim at slow_cold, one device group at a time (`tools/tails.py`, outside CI) |
| `make yield` | Runs the trimmed filter over 300 mismatch samples at the three corners and at the two ends of the trim range, and writes `doc/yield.rst` (outside CI) |
| `make calibrate` | Runs the whole calibration loop on transistors at five corners and once with 50 kOhm sources, and writes `doc/calibration.rst` (outside CI) |

The last CI run on a clean clone with an empty HOME, on 2026-12-24 from 05:04 UTC, took
2411 s on 8 cores, with no other job of the project running, over the 30-minute aim. Its
rows took 1731 s and its faults 559 s. Two earlier runs of the same day, on the RTL before
rst_n entered through reset_n, took 2075 s and 2027 s. The change adds one Icarus run of
0.04 s, and the logic and calibrate benches, run on both RTLs side by side in one session,
took 499 s against 497 s and 190 s against 195 s, so the rise comes from the machine, not
the design. Apart from the logic sentence and the slacks, the datasheet's tables and
curves came out byte for byte the same from all three runs.
The calibrate bench's model loop takes most of the rows' time (93 runs of about 70 s each
while the machine is loaded), and the 2M PHY benches added about 20 CPU-minutes. The miss
of the aim stands in `signoff/pending`.

## 3. Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs the benches at every corner and over mismatch and holds each figure to the specification. Only its last line SIGNOFF PASS is signed off. |
| ngspice 45 | Every simulation, with the kit's OSDI models. |
| OpenVAF | Compiles the Verilog-A model of the filter (`make model`). |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | Devices sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and rhigh. |
| Python 3.11 with numpy, matplotlib, pytest, gdstk | Measurement, trim, plots, layout and tests (`requirements.txt`). |
| Python with the klayout module (`$PYTHON_EXE`) | Makes the kit's PCells for the layout, one at a time. |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | The kit's stock flow for the control block (`make flow`). |
| Icarus Verilog 13 (`iverilog`, `vvp`) | The control block's three reset tests and its testbench, the trim register's plain replay, and the co-simulation inside ngspice through d_cosim (`ivlng.so`). |
| spicelib | A PyPI library that reads SPICE raw files. `lowifpole/rawfile.py` reads every ngspice result through it and rejects empty, non-finite or unequal vectors. |

## 4. Layout of the repository

The folders are laid out as follows.

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block: `lowifpole_bias`, `lowifpole_inject`, `lowifpole_pole1`, `lowifpole_pole2`, `lowifpole_detector`, `lowifpole_buffer`, and the top level `lowifpole` |
| `benches/` | Plain decks of the blocks alone (`bias.sp`, `pole1.sp`, `pole2.sp`, `pole2_cmloop.sp`, `buffer.sp`, `inject.sp`, `detector.sp`), the deck parts of the command benches (the fixture around the filter, the analyses, the calibration window and the control block's co-simulation `logic.sp`), and the SystemVerilog testbenches of the control block and the trim register |
| `rtl/` | The control block `lowifpole_ctrl` in SystemVerilog: the trim register `lowifpole_trim` and the calibrator `lowifpole_cal` |
| `lowifpole/` | Raw file reader, measurements, trim, ngspice runner, the model's characterisation and the command benches (`python3 -m lowifpole.bench ac` and `wide`, `python3 -m lowifpole.detector`, `python3 -m lowifpole.calibrate`, `python3 -m lowifpole.logic`, `python3 -m lowifpole.flow`) |
| `model/` | Verilog-A model of the filter (`lowifpole_model.sp` has the ports of `lowifpole`), its model cards at the three corners and its mismatch sigmas, written by `make model-parameters` |
| `flow/` | Settings, constraints and script of the register's OpenROAD flow (`make flow`), and its timing at each corner |
| `tools/` | gm/ID table generator (`doc/gmid.png` is its plot), the response plot, the crossing and yield table writers, the mismatch breakdown by device group, the operating-point report and the datasheet generator |
| `layout/` | gdstk script of the drawn pole 2 (`make layout`), its PCell helper and the layout plot |
| `tests/` | Unit tests, `cases/` (inputs written here) and `faults/` (planted faults) |
| `signoff/` | Configurations of the filter and of the drawn pole 2, the copies of the locked limits and the pending list |
| `crossings/` | Configuration of the crossing run (`make crossings`), kept out of `signoff/` because CI runs every configuration there |
| `yield/` | Configuration of the 300-sample run at the three corners and the trim ends (`make yield`), kept out of `signoff/` for the same reason |
| `calibrate/` | Configuration of the transistor calibration runs (`make calibrate`), kept out of `signoff/` for the same reason |
| `doc/` | Datasheet, design review, design notes, crossing table, yield table, layout description and plots |

`doc/gmid.png` is written by `tools/gmid.py`, and `doc/response.png` and
`doc/layout.png` by `make doc-plots`. `doc/layout.rst` describes the layout of
pole 2. `doc/datasheet.rst` is the datasheet. Its tables and its curves
(`doc/datasheet_*.png`) are written by `make datasheet` from the run folders
that `make signoff` leaves.
