# tx_logic: times in ps, loads in fF (asap7 Liberty units)
current_design tx_logic

# CLOCKS
# ck1g56 and ckword come from the lane's dividers: ckword = div(ck1g56b) toggles on ck1g56's
# falling edges, one clk_div2 delay later (10 to 60 ps, ff to ss)
create_clock -name ck1g56 -period 640 [get_ports ck1g56]
create_clock -name ckword -period 1280 -waveform {320 960} [get_ports ckword]
set_clock_latency -source -early 10 [get_clocks ckword]
set_clock_latency -source -late 60 [get_clocks ckword]
set_clock_uncertainty 10 [all_clocks]
set_input_transition 20 [get_ports {ck1g56 ckword}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# por is released through two word-clock flops, dcc_up through the duty loop's synchroniser
set_false_path -from [get_ports {por dcc_up}]

# WORD-CLOCK PORTS
set word_in [get_ports {score_valid score[*] chk_word[*] chk_valid addr[*] wdata[*] we}]
set_input_delay 200 -clock ckword $word_in
set_input_transition 30 $word_in
set word_out [get_ports {dp_rst main[*] pre[*] post[*] dcc[*] score_req preset_idx[*] rdata[*] state[*] error_code[*]}]
set_output_delay 200 -clock ckword $word_out
set_load 2 $word_out

# d TO THE 16:8 STAGE
# its window from ck1g56 rising at the port: -100 to +275 ps (the serializer's block bench at tt)
set_output_delay -max [expr 640 - 275] -clock ck1g56 [get_ports {d[*]}]
set_output_delay -min 100 -clock ck1g56 [get_ports {d[*]}]
set_load 2 [get_ports {d[*]}]
