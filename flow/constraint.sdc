# Lane logic constraints (ps, fF)

current_design rx_logic

# line clock from clkdiv, and the word clock divided from it
create_clock -name c4 -period 500 [get_ports c4]
set word_clk_gate [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports c4] -divide_by 4 $word_clk_gate

# words cross to the word clock half a word after they change
# raw_word and the word-clock reset change on the c4 edge where the word
# clock falls, two c4 periods after its last rise and two before its next.
set_multicycle_path 2 -setup -start -from [get_clocks c4] -to [get_clocks word_clk]
set_multicycle_path 3 -hold -start -from [get_clocks c4] -to [get_clocks word_clk]

# the demultiplexer lines
# Each demux4 launches its lines on the rising edge of c4 and the logic
# captures them on the falling edge. The delays bound the clock-to-output
# range of demux4 after the rising edge of c4 at its pins, measured by the
# divider and demultiplexer bench (bench/demux.py, demux_tco_min_ps and
# demux_tco_max_ps) on the lane's supplies at tt, ss, ss_rc and ff, wire 1
# and 2: least 27.2 ps at ff wire 1, most 73.0 ps at ss wire 2, in the runs
# that the demultiplexer failure notes name. The minimum is set 2.2 ps below
# the least figure and the maximum 4 ps above the most, and the rows
# demux_tco_min and demux_tco_max hold the bench inside them.
set demux_tco_min 25.0
set demux_tco_max 77.0
set_input_delay -clock c4 -min $demux_tco_min [get_ports {lines[*]}]
set_input_delay -clock c4 -max $demux_tco_max [get_ports {lines[*]}]

# register bus and data outputs, a third of the word period each side
set word_budget 667
set_input_delay -clock word_clk $word_budget [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_output_delay -clock word_clk $word_budget [get_ports {rx_data[*] rx_valid reg_rdata[*] ready fault code_d[*] code_e[*]}]

# interpolator lines
# The interpolators hold no register, so each update must settle inside the
# word period ahead of the next one. One line changes per update.
set_output_delay -clock word_clk $word_budget [get_ports {pi_d_unit[*] pi_d_sign[*] pi_e_unit[*] pi_e_sign[*]}]

# static analog controls and the asynchronous reset
# The CTLE codes, cal and the trims change only while bring-up waits for the
# front end to settle, hundreds of words each time.
set_false_path -to [get_ports {ctle1[*] ctle2[*] cal trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*]}]
set_false_path -from [get_ports rst_n]

# drive and load at the ports, and a fanout bound for the reset trees
set_max_fanout 24 [current_design]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# 5% on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
