* ilmcap top level

.subckt ilmcap vin vout vss vref ibias trim3 trim2 trim1 trim0 floor3 floor2 floor1 floor0 ready

* power stage and drivers
xpower vin vout vss g1 g2 g3 g4 g5 g6 g7 ready_hv ready power_stage
xdrivers vin vout vss clk fire ready_hv g1 g2 g3 g4 g5 g6 g7 drivers

* regulation loop
xdivider vout vss trim3 trim2 trim1 trim0 fb divider
xcore vout vss ibias ready cap6 cap5 cap4 cap3 cap2 cap1 cap0 mirror3 mirror2 mirror1 mirror0 vref fb fire clk core

* sequencer inputs
asequencer_in [clk ready fire floor3 floor2 floor1 floor0]
+ [clk_d ready_d fire_d floor3_d floor2_d floor1_d floor0_d] sequencer_in
.model sequencer_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=20p fall_delay=20p)

* Take 0.3 ns from clock to selects, the flop and decode delay at 1.5 V.
asequencer [clk_d ready_d fire_d floor3_d floor2_d floor1_d floor0_d]
+ [cap6_d cap5_d cap4_d cap3_d cap2_d cap1_d cap0_d mirror3_d mirror2_d mirror1_d mirror0_d
+ code3_d code2_d code1_d code0_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

* sequencer outputs
asequencer_out [cap6_d cap5_d cap4_d cap3_d cap2_d cap1_d cap0_d mirror3_d mirror2_d mirror1_d mirror0_d]
+ [cap6_l cap5_l cap4_l cap3_l cap2_l cap1_l cap0_l mirror3_l mirror2_l mirror1_l mirror0_l] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high=1.5 out_undef=0.75 t_rise=0.15n t_fall=0.15n)

* select buffers from vout
xbuffer_cap6 cap6_l vss vss vout vout cap6 sky130_fd_sc_hd__buf_2
xbuffer_cap5 cap5_l vss vss vout vout cap5 sky130_fd_sc_hd__buf_2
xbuffer_cap4 cap4_l vss vss vout vout cap4 sky130_fd_sc_hd__buf_2
xbuffer_cap3 cap3_l vss vss vout vout cap3 sky130_fd_sc_hd__buf_2
xbuffer_cap2 cap2_l vss vss vout vout cap2 sky130_fd_sc_hd__buf_2
xbuffer_cap1 cap1_l vss vss vout vout cap1 sky130_fd_sc_hd__buf_2
xbuffer_cap0 cap0_l vss vss vout vout cap0 sky130_fd_sc_hd__buf_2
xbuffer_mirror3 mirror3_l vss vss vout vout mirror3 sky130_fd_sc_hd__buf_2
xbuffer_mirror2 mirror2_l vss vss vout vout mirror2 sky130_fd_sc_hd__buf_2
xbuffer_mirror1 mirror1_l vss vss vout vout mirror1 sky130_fd_sc_hd__buf_2
xbuffer_mirror0 mirror0_l vss vss vout vout mirror0 sky130_fd_sc_hd__buf_2

* Select routes
* Each select runs about 100 um from its buffer to the core at 0.1 fF/um. The core's
* extraction holds its own part of each net.
Cw_cap6 cap6 vss 10f
Cw_cap5 cap5 vss 10f
Cw_cap4 cap4 vss 10f
Cw_cap3 cap3 vss 10f
Cw_cap2 cap2 vss 10f
Cw_cap1 cap1 vss 10f
Cw_cap0 cap0 vss 10f
Cw_mirror3 mirror3 vss 10f
Cw_mirror2 mirror2 vss 10f
Cw_mirror1 mirror1 vss 10f
Cw_mirror0 mirror0 vss 10f

* Ready route
* ready runs about 100 um on from the sequencer's input to the core at 0.1 fF/um.
Cw_ready ready vss 10f

* Bring the code out at 1 V a bit for benches only. Nothing in the macro reads it.
acode_out [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] code_out
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)

.ends ilmcap
