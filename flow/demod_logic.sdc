# Timing constraints of the recovery logic (ns, pF)

# CARRIER, the bit-domain clock from the low-sideband comparator
# The period is one level of the carrier at +10% (227 ns of a 455 ns cycle), because a phase
# reversal can cut the other level of that cycle short and bring two rises closer.
set carrier_period 227.3
create_clock -name CARRIER -period $carrier_period -waveform [list 0 [expr {$carrier_period / 2}]] [get_ports CARRIER]

# EDGE, which clocks only the capture flop
# Pulses are at least 16 ns wide, and the two of one reversal came 121 ns apart at the
# closest in the noisy link at tt.
create_clock -name EDGE -period 100 -waveform {0 16} [get_ports EDGE]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins, with 50 ns of a carrier level left outside the macro for the outputs
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]
set_output_delay -max 50 -clock CARRIER [get_ports {BCLK DATA}]
set_output_delay -min 0 -clock CARRIER [get_ports {BCLK DATA}]

# Asynchronous paths are RST_N from the system reset, the capture into the first synchroniser
# stage and the capture clear from that stage. Each is held to 20 ns, under a tenth of a
# carrier level, with no hold check, instead of being cut, so that a long detour still shows.
set_input_delay 0 -clock CARRIER [get_ports RST_N]
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
set_max_delay 20 -ignore_clock_latency -from [get_clocks EDGE] -to [get_clocks CARRIER]
set_false_path -hold -from [get_clocks EDGE] -to [get_clocks CARRIER]
set_max_delay 20 -ignore_clock_latency -from [get_clocks CARRIER] -to [get_clocks EDGE]
set_false_path -hold -from [get_clocks CARRIER] -to [get_clocks EDGE]
