# Control logic constraints
current_design wenmere_ctrl

# Reference clock, 250 MHz
# Times are in ps and loads in fF, the units of the asap7 libraries.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Divide-by-4 clock
# The band search meets its fastest ring at ff_hot, on its first step (band 8 at vpivot): 6.2286 GHz
# in hand runs of the ring bench on the schematic (signoff sim signoff/pll.toml ring --corner
# ff_hot, commits 6319e06 and b508a6f, which share the ring). The other corners are slower, at
# 5.5913 GHz at tt, 4.8789 GHz at ss and 5.0340 GHz at ff in the CI run of commit 8e24cb3 and
# 3.8278 GHz at ss_cold in a hand run on commit b508a6f. div4 therefore runs at 1.557 GHz (642 ps)
# at most, and it is constrained 10 % faster, rounded down to 10 ps.
create_clock -name div4 -period 580 [get_ports div4]

# Divider output clock
# The same 6.2286 GHz at N = 12 gives 519 MHz (1927 ps), and it is constrained 10 % faster.
create_clock -name div -period 1750 [get_ports div]

# Derate cell and net delays by 5 %
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# Register port and analog control outputs, a quarter period each
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay 1000 -clock ref_clk $register_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $register_inputs
set_output_delay 1000 -clock ref_clk [all_outputs]
set_load 4 [all_outputs]

# Asynchronous inputs, each into a two-flop synchroniser
set_false_path -from [get_ports rst_n] \
    -to [get_cells {reset_ref.* div4_counter.reset_div4.* div_monitor.reset_div.*}]
set_false_path -from [get_ports hit] -to [get_cells {lock_detect.hit_synchroniser.meta*}]

# Start-step clear of the div4 domain
# It is asserted asynchronously, because div4 may be stopped, and released by the domain's own
# reset synchroniser.
set_false_path -from [get_clocks ref_clk] -to [get_cells {div4_counter.reset_div4.*}]

# Count handshake between the reference and div4 domains
set_false_path -from [get_clocks ref_clk] -to [get_cells {div4_counter.request_meta*}]
set_false_path -from [get_clocks div4] -to [get_cells {acknowledge_synchroniser.meta*}]

# Count value, read by the reference side after the acknowledge has fallen
# The count stops a div4 period before the acknowledge falls, which then takes two reference
# cycles to arrive, so one reference period bounds the path and hold does not apply.
set_max_delay 4000 -from [get_clocks div4] -to [get_cells {sequencer.count[*}]
set_false_path -hold -from [get_clocks div4] -to [get_cells {sequencer.count[*}]

# Gray count of div into the lock detector
# Its bits must arrive within one div period of each other, so that a sample is off by one at most.
set_max_delay 1750 -from [get_clocks div] -to [get_cells {lock_detect.gray_synchroniser.meta*}]
set_false_path -hold -from [get_clocks div] -to [get_cells {lock_detect.gray_synchroniser.meta*}]
