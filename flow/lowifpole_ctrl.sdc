# ----------------------------------------------------------------------------
# lowifpole_ctrl.sdc : clocks and port timing of the control block
# ----------------------------------------------------------------------------

# clk_ref timed at 62.5 ns (16 MHz), sclk at 100 ns (10 MHz). The flow's
# synthesis takes the first clk_period of this file.
set clk_period  62.5
set sclk_period 100.0
set half_period [expr {$sclk_period / 2}]

# ---- Clocks -----------------------------------------------------------------

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name sclk -period $sclk_period [get_ports sclk]

# sen rises at least half a period after the last sclk edge of a frame and
# stays high for a period or more before the next frame. Its rise is placed
# midway between sclk edges, which gives each crossing half a period.
create_clock -name sen -period $sclk_period \
    -waveform [list $half_period $sclk_period] [get_ports sen]

# The marks that pick the later code cross between sen and clk_ref. Each is
# sampled only on its own side's load and changes only on the other side's,
# which the system keeps apart, so no path between the two is timed.
set_false_path -from [get_clocks {sclk sen}] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks {sclk sen}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs -----------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X \
    [get_ports {sdi rst_n sclk sen clk_ref cal_en pd decision}]

# sdi changes half a period after each rising sclk edge
set_input_delay -clock sclk $half_period [get_ports sdi]

# The comparator answers within half a clk_ref period of clk_cmp rising and
# holds while clk_cmp is high.
set_input_delay -clock clk_ref [expr {$clk_period / 2}] [get_ports decision]

# rst_n, cal_en and pd reset the logic at once. The calibrator releases its
# own reset through a synchroniser, which is timed from there on. The trim
# register has none, so rst_n must be released while sclk and sen idle.
set_false_path -from [get_ports {rst_n cal_en pd}]

# ---- Outputs ----------------------------------------------------------------

# No clock samples the outputs: t drives the bias DAC's switches, and the
# squares, rst and clk_cmp drive the injection inverters and the detector.
set_output_delay -clock sen 0.0 [get_ports {t[*]}]
set_output_delay -clock clk_ref 0.0 -add_delay [get_ports {t[*]}]
set_output_delay -clock clk_ref 0.0 \
    [get_ports {cal_done sq_i sq_ib sq_q sq_qb rst clk_cmp}]

# t4 switches 48 um2 of gate (about 0.75 pF). Every bit is loaded with 1 pF to
# cover that and the wire to the bias cell.
set_load 1.0 [get_ports {t[*]}]
set_load 0.2 [get_ports {cal_done sq_i sq_ib sq_q sq_qb rst clk_cmp}]
