# Excerpt of build/flow/results/ihp-sg13g2/ebsc_ctrl/base/6_1_fill.sdc (written by the flow's write_sdc), flow/run.sh
# run of 2026-12-20: its clocks, exceptions and derates, cut from the file.
create_clock -name div -period 16.0000 [get_ports {clk}]
create_clock -name ref4 -period 16.0000 [get_ports {ref4}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {div}]\
    -to [get_clocks {ref4}] 8.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ref4}]\
    -to [get_clocks {div}] 8.0000
set_max_delay -ignore_clock_latency\
    -from [get_ports {dz}]\
    -to [get_clocks {ref4}] 14.0000
set_max_delay\
    -from [list [get_ports {rst_n}]\
           [get_ports {wake}]] 8.0000
set_false_path -hold\
    -from [get_clocks {div}]\
    -to [get_clocks {ref4}]
set_false_path -hold\
    -from [get_clocks {ref4}]\
    -to [get_clocks {div}]
set_false_path -hold\
    -from [list [get_ports {rst_n}]\
           [get_ports {wake}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
