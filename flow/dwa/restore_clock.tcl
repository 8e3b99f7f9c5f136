# Phase 1 waveform after global routing

# Restore the 92.6 ns high time, because the flow's reference-SDC step recreates the clock with a
# 50% duty cycle and the later stages would time the falling edge 5 ns late.
create_clock -name phase1 -period 195.3125 -waveform {0 92.6} [get_ports clk]
set_propagated_clock [all_clocks]
