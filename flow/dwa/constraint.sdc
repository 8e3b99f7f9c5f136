# DWA logic constraints

current_design dwa

# Phase 1, high for 92.6 ns
create_clock -name phase1 -period 195.3125 -waveform {0 92.6} [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks phase1]

set decisions [get_ports {therm[*] valid[*]}]
set drives [get_ports {select[*] ready}]

# Decisions arrive after phase 1 falls
# Their delays are zero because the comparators and bridges are budgeted outside the logic, and the
# decision path below carries only the logic's own share.
set_input_delay 0 -clock phase1 -clock_fall $decisions
set_input_transition 0.3 $decisions

# Reset release, timed as if it came from phase 1 logic
set_input_delay 20 -clock phase1 [get_ports rst_n]
set_input_transition 0.3 [get_ports rst_n]

# Dither mode pin, a static level, timed as reset is
set_input_delay 20 -clock phase1 [get_ports dither_en]
set_input_transition 0.3 [get_ports dither_en]

# DAC drivers and the code register's reader
set_output_delay 0 -clock phase1 -clock_fall $drives
set_output_delay 20 -clock phase1 [get_ports {code[*]}]

# Dither switches, set after phase 1 falls and needed when the next phase 1 starts
set_output_delay 20 -clock phase1 [get_ports {dither_up dither_up_b dither_down dither_down_b dither_hold dither_hold_b}]
set_load 0.02 [all_outputs]

# Decision path
# The logic gets 2 ns of the 3 ns that bridges and logic have at ss_cold, the d_cosim delay of the
# transistor decks, and the level bridges at the comparators and the DAC drivers keep 0.5 ns each.
set_max_delay 2.0 -from $decisions -to $drives

# Drop the hold check at the same falling edge
# The DAC drivers follow ready and latch nothing at that edge, and the flow's hold repair otherwise
# put a 0.65 ns delay gate into the decision path.
set_false_path -hold -from $decisions -to $drives
