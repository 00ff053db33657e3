# emelna_sar pin places

# Code bus on the top edge, under the core's DAC inputs
# Each pin sits 20 um left of its core pin, because the block is placed 20 um
# in from the core's left edge in the macro.
place_pin -pin_name {CODE[4]} -layer met2 -location {16.33 80} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name {CODE[3]} -layer met2 -location {25.99 80} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name {CODE[2]} -layer met2 -location {31.51 80} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name {CODE[1]} -layer met2 -location {35.65 80} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name {CODE[0]} -layer met2 -location {38.41 80} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name HALF -layer met2 -location {41.17 80} -pin_size {0.14 0.8} -force_to_die_boundary

# Power-down on the left edge, toward the core's PD pin
place_pin -pin_name PD -layer met3 -location {0 74.46} -pin_size {0.8 0.3} -force_to_die_boundary

# Outside digital pins on the bottom edge, which is the macro's own edge
place_pin -pin_name CLK -layer met2 -location {20.01 0} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name EN -layer met2 -location {30.13 0} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name TRACK -layer met2 -location {40.25 0} -pin_size {0.14 0.8} -force_to_die_boundary
place_pin -pin_name DONE -layer met2 -location {50.37 0} -pin_size {0.14 0.8} -force_to_die_boundary

# Comparator and probe pins on the right edge, toward the analog channel
place_pin -pin_name STROBE -layer met3 -location {80 71.74} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name CMP -layer met3 -location {80 68.34} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name PROBE_LOW -layer met3 -location {80 64.94} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name PROBE_HIGH -layer met3 -location {80 61.54} -pin_size {0.8 0.3} -force_to_die_boundary
