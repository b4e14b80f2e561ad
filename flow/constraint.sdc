# Trim decoder: combinational, timed against a virtual clock
current_design trim_decoder

set clk_period 10.0
set input_delay 2.0
set output_delay 2.0

# edges of the TRIM pins and of the enable buffer
set input_slew 1.0

# Each output drives one transmission-gate half of a ladder tap plus about 5 fF of
# wire. Gate capacitance from the kit's models, worst over 0 to 1.32 V: 6.3 fF for
# the NMOS (w=1u l=0.5u) on sel, 11.3 fF for the PMOS (w=2u l=0.5u) on sel_n.
set sel_load 0.012
set sel_n_load 0.017

create_clock -name vclk -period $clk_period

set_input_delay $input_delay -clock vclk [get_ports {en trim[*]}]
set_output_delay $output_delay -clock vclk [get_ports {sel[*] sel_n[*]}]

set_input_transition $input_slew [get_ports {en trim[*]}]
set_load $sel_load [get_ports {sel[*]}]
set_load $sel_n_load [get_ports {sel_n[*]}]
