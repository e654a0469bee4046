# ebsc_ctrl: timing constraints for the stock OpenROAD flow (flow/run.sh), IHP SG13G2, times in ns, loads in pF.
#
# Two clocks, asynchronous to each other (rtl/ebsc_ctrl.sv): div on port clk (62.5 MHz from tspcdiv at lock)
# and ref4 on port ref4 (the reference / 4, 62.5 MHz). Every signal that crosses between them is a single
# flop synchronised by two flops in the other domain (act_r, ack_r, alive_r[2], lk_r and the Gray count gr_r into clk;
# win_req, lk_arm, en_q and bit 2 of the clk count ckc into ref4; ref4 itself into ph1/ph2), so no crossing path has a fixed relation to the capture
# edge. Each crossing keeps a bound instead of a full false path: set_max_delay -ignore_clock_latency of half
# a period (8 ns) keeps the synchroniser's first stage next to its source, so the second stage keeps most of a
# period to resolve metastability, and keeps the skew between the crossing bits (act_r against ack_r) under
# half a period; its hold check is removed (set_false_path -hold), since a hold check between unrelated edges
# means nothing. Clock groups would cut these paths with no bound at all, so they are not used.

set div_period  16.0
set ref4_period 16.0
# create_clock on the ports: the flow's abc takes its period from the first -period here.
create_clock -name div -period 16.0 [get_ports clk]
create_clock -name ref4 -period 16.0 [get_ports ref4]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5 % early and late, on cell and net delays, at both corners.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Ports: driven by a kit buffer (drive 4), each output loaded with 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register port: reg_addr, reg_wdata and reg_we come from the host, launched by ctrl_clk (div forwarded to
# the host), and reg_rdata goes back to it: a quarter of the period each way; 0.5 ns least at the inputs.
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock div -max 4.0 $reg_in
set_input_delay -clock div -min 0.5 $reg_in
set_output_delay -clock div -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock div -min 0.0 [get_ports {reg_rdata[*]}]

# dz from the pfd: it changes half a period (8 ns) away from div's rising edge (rtl/ebsc_ctrl.sv, dzc);
# 2 ns either side. Into the ref4 domain it is synchronised by two flops (dz_r1, dz_r2): that path is a
# div-to-ref4 crossing, bounded below.
set_input_delay -clock div -max 10.0 [get_ports dz]
set_input_delay -clock div -min 6.0 [get_ports dz]

# Enables, band code and flags go to the analog blocks and the pads, all registered on div (vco_en and
# bias_en are the flop en_q): a quarter of the period.
set ctl_out [get_ports {band[*] vco_en bias_en cp_en ota_en pre_en sel31 out_en lock lol lor cal_fail}]
set_output_delay -clock div -max 4.0 $ctl_out
set_output_delay -clock div -min 0.0 $ctl_out

# Crossings between div and ref4 (see the header): half a period, from the launching flop's clock pin, with no
# hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref4]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref4] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref4]
# From the ref4 domain's flops only: the one path from the ref4 pin itself into the div domain (ALIGN's
# sample ph1, below) keeps its hold side.
set_false_path -hold -from [all_registers -clock ref4] -to [get_clocks div]
# dz into its ref4 synchroniser (dz_r1) starts at the pfd up to 10 ns after div's edge (its input delay above),
# which counts in this bound: 14 ns leaves the same 4 ns or so inside the block as a flop-to-flop crossing has.
set_max_delay 14.0 -ignore_clock_latency -from [get_ports dz] -to [get_clocks ref4]

# rst_n and wake are asynchronous inputs (the reset is released through two-flop synchronisers in each domain;
# wake sets en_q asynchronously and en_q is synchronised by en_s1, en_s2): bounded to half a period from the
# pin, with no hold check.
set async_in [get_ports {rst_n wake}]
set_max_delay 8.0 -from $async_in
set_false_path -hold -from $async_in

# ALIGN's sample of ref4 (rtl/ebsc_ctrl.sv, WAKE): ph1 takes ref4 at div's rising edge to tell on which half of
# the period div lies, for steps of 4 VCO cycles (0.5 ns); the pfd compares the same two edges at its own pins.
# The reading holds while ph1 samples within one step of the pfd, so ref4's path from the pin to ph1's D must
# match div's clock-tree latency to ph1's clock pin, not merely arrive within the crossings' 8 ns: a max and a
# min delay with the clock latency counted (no -ignore_clock_latency) keep ref4's arrival at ph1/D minus div's
# latency at ph1/CK within -0.35..+0.35 ns, setup and hold included; the other 0.15 ns of the step is left to
# the wiring outside the block and the pfd's own inputs. The pin is found by the register's name (Yosys names
# each flop after its register, ph1$_DFF_...), and anything but exactly one stops the flow.
set ph1_d [get_pins {ph1$*/D}]
if {[llength $ph1_d] != 1} {
  error "ebsc_ctrl.sdc: want the D pin of the one flop ph1, found [llength $ph1_d]"
}
set_max_delay 0.35 -from [get_ports ref4] -to $ph1_d
set_min_delay -0.35 -from [get_ports ref4] -to $ph1_d
