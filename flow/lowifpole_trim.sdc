# ----------------------------------------------------------------------------
# lowifpole_trim.sdc : clocks and port timing of the trim register
# ----------------------------------------------------------------------------

# sclk timed at 100 ns (10 MHz)
set clk_period 100.0
set half_period [expr {$clk_period / 2}]

# ---- Clocks -----------------------------------------------------------------

create_clock -name sclk -period $clk_period [get_ports sclk]

# sen rises at least half a period after the last sclk edge of a frame and
# stays high for a period or more before the next frame. Its rise is placed
# midway between sclk edges, which gives each crossing half a period.
create_clock -name sen -period $clk_period \
    -waveform [list $half_period $clk_period] [get_ports sen]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs -----------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {sdi rst_n sclk sen}]

# sdi changes half a period after each rising sclk edge
set_input_delay -clock sclk $half_period [get_ports sdi]

# The register has no reset synchroniser, so rst_n must be released while sclk
# and sen idle. Its recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# ---- Outputs ----------------------------------------------------------------

# t drives the bias DAC's switches, which no clock samples
set_output_delay -clock sen 0.0 [get_ports {t[*]}]

# t4 switches 48 um2 of gate (about 0.75 pF). Every bit is loaded with 1 pF to
# cover that and the wire to the bias cell.
set_load 1.0 [get_ports {t[*]}]
