# BUSTAR control logic constraints (ps, fF)

current_design bustar_ctrl

# Clocks
set ref_period 4000
set fdiv_period 1875
create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
set_clock_uncertainty 20 [all_clocks]

# The domains cross only through two-flop synchronisers, and the handshake holds
# the N, F and count buses still while the other side takes them.
set_clock_groups -asynchronous -group ref -group fdiv

# Reset and standby are asynchronous and are synchronised on ref and fdiv
set_false_path -from [get_ports {reset_n standby}]

# Register port, driven and read by a host on ref
set_input_delay 800 -clock ref [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay 800 -clock ref [get_ports {reg_rdata[*]}]
set_output_delay 800 -clock ref [get_ports lock]

# The lock window changes wide 45 to 90 ps after the rising reference edge. The
# clock tree reaches the synchroniser about 150 ps after ref_clk at slow, so the
# flow must delay wide with hold buffers.
set_input_delay -max 90 -clock ref [get_ports wide]
set_input_delay -min 45 -clock ref [get_ports wide]

# Controls of the analog core must settle 1 ns ahead of the next rising ref edge
set_output_delay 1000 -clock ref [get_ports {band[*] code[*] force_tap[*] run restart hold}]

# N and F leave on the rising fdiv edge. The divider reads N from the next input edge, one
# ring period after the input edge that made fdiv (278 ps at 3.6 GHz), so N must settle within
# 230 ps of fdiv at the port. F only has to reach the modulator's flip-flops before the next
# rising edge. Neither may change within 30 ps of the edge, because the modulator's flip-flops
# clock the old F on it.
set handover_late 230
set handover_early 30
set frac_setup 300
set_output_delay -max [expr {$fdiv_period - $handover_late}] -clock fdiv [get_ports {int_n[*]}]
set_output_delay -max $frac_setup -clock fdiv [get_ports {frac_f[*]}]
set_output_delay -min [expr {-$handover_early}] -clock fdiv [get_ports {int_n[*] frac_f[*]}]

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
