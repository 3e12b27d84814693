# Midrac logic constraints

# Create the converter clock
# The sequencer launches on the falling edge and the corrector captures on the rising one,
# so those paths have half a period.
create_clock -name CLK -period 50 -waveform {0 25} [get_ports CLK]

# Allow for the clock generator's jitter
# A hold check compares one edge with itself, so it sees no jitter, only a little skew.
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive every input from a kit buffer
# The analog side reaches the logic through sky130_fd_sc_hd__buf_2 cells.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Time H and L from the comparators
# They settle 2 to 3 ns after CLK falls and are captured on the next rising edge.
set_input_delay -clock CLK -clock_fall -min 2 [get_ports {H L}]
set_input_delay -clock CLK -clock_fall -max 3 [get_ports {H L}]

# Time RST_N and TEST in the release window
# RST_N rises while CLK is high, at least 2 ns after it rises and 5 ns before it falls. TEST,
# a static mode pin, is given the same window.
set_input_delay -clock CLK -min 2 [get_ports {RST_N TEST}]
set_input_delay -clock CLK -max 20 [get_ports {RST_N TEST}]

# Time FIRST into the clock generator's latch
# The latch is open in phase 2 and closes about when CLK rises: 2 ns for its set-up and
# the wire, 1 ns of hold after the edge.
set_output_delay -clock CLK -max 2 [get_ports FIRST]
set_output_delay -clock CLK -min -1 [get_ports FIRST]

# Time DOUT and DVALID off chip
# The receiver samples them on the next rising edge, 10 ns for the pin, the board and its
# set-up; the pin's own delay covers its hold.
set_output_delay -clock CLK -max 10 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock CLK -min 0 [get_ports {DOUT[*] DVALID}]
set_load 0.05 [get_ports {DOUT[*] DVALID}]

# Derate 5 % for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
