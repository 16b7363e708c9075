* knit-rail co-simulation harness

* The including deck supplies the macro as xdut on the nets below, the sources of VDD, VP1 and VP2, and the
* host model with its program, for example:
*   .model knit_host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/checker.vvp"]
* sign-off replaces $ROOT with the project's root. By hand, write the absolute path of the vvp file, in lower case,
* because ngspice lowers the case of sim_args. Further strings in sim_args are plusargs of the host
* (+hold1_ns=N, +hold2_ns=N, +idle_word=HEX). The kit's standard cells come from the configuration's
* [spice] include.

* Supply the bench cells
* The sequencer's output cells have supplies of their own, so that the charge that they put into the
* macro's inputs can be told apart, SAE's and PRE_N's separately.
Vvddl vddl 0 {vdd}
Vvddo vddo 0 {vdd}
Vvddo_sae vddo_sae 0 {vdd}
Vvddo_pre vddo_pre 0 {vdd}

* Gate the clock
* CLK_EN changes only while CLK_FREE is low, so the gated clock never has a runt.
Vclk_free clk_free 0 PULSE(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
xclock_gate clk_drive clk_free clk_en vddl 0 sg13g2_and2_2
Rclock clk_drive CLK 50
xclock_root clk_seen CLK vddl 0 sg13g2_buf_2

* Copy the sequencer's clock tree and register
* The copy takes the clock through a gate and resistor of its own, so that its load stays out of the CLK
* pin's power, and its cells have a supply of their own. The register is cleared before the first clock
* edge, so that the operating point leaves it in neither state.
.include launch.inc
Vvddseq vddseq 0 {vdd}
xlaunch_gate launch_clock_drive clk_free clk_en vddseq 0 sg13g2_and2_2
Rlaunch_clock launch_clock_drive launch_clock 50
Vlaunch_reset launch_reset_src 0 PWL(0 0 0.2n 0 0.3n {vdd})
Rlaunch_reset launch_reset_src launch_reset_b 50
xlaunch launch_clock launch launch_reset_b vddseq 0 knit_launch

* Load SENSE
xsense0 sense_seen0 SENSE0 vddl 0 sg13g2_buf_1
xsense1 sense_seen1 SENSE1 vddl 0 sg13g2_buf_1
xsense2 sense_seen2 SENSE2 vddl 0 sg13g2_buf_1
xsense3 sense_seen3 SENSE3 vddl 0 sg13g2_buf_1
xsense4 sense_seen4 SENSE4 vddl 0 sg13g2_buf_1
xsense5 sense_seen5 SENSE5 vddl 0 sg13g2_buf_1
xsense6 sense_seen6 SENSE6 vddl 0 sg13g2_buf_1
xsense7 sense_seen7 SENSE7 vddl 0 sg13g2_buf_1
xsense8 sense_seen8 SENSE8 vddl 0 sg13g2_buf_1
xsense9 sense_seen9 SENSE9 vddl 0 sg13g2_buf_1
xsense10 sense_seen10 SENSE10 vddl 0 sg13g2_buf_1
xsense11 sense_seen11 SENSE11 vddl 0 sg13g2_buf_1
xsense12 sense_seen12 SENSE12 vddl 0 sg13g2_buf_1
xsense13 sense_seen13 SENSE13 vddl 0 sg13g2_buf_1
xsense14 sense_seen14 SENSE14 vddl 0 sg13g2_buf_1
xsense15 sense_seen15 SENSE15 vddl 0 sg13g2_buf_1

* Sample the host inputs
aseen [sense_seen15 sense_seen14 sense_seen13 sense_seen12 sense_seen11 sense_seen10 sense_seen9 sense_seen8
+ sense_seen7 sense_seen6 sense_seen5 sense_seen4 sense_seen3 sense_seen2 sense_seen1 sense_seen0 clk_seen clk_free
+ launch]
+ [d_sense15 d_sense14 d_sense13 d_sense12 d_sense11 d_sense10 d_sense9 d_sense8
+ d_sense7 d_sense6 d_sense5 d_sense4 d_sense3 d_sense2 d_sense1 d_sense0 d_clk d_clk_free d_launch] seen_bridge
.model seen_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Run the sequencer and its host in Icarus
ahost [d_sense15 d_sense14 d_sense13 d_sense12 d_sense11 d_sense10 d_sense9 d_sense8
+ d_sense7 d_sense6 d_sense5 d_sense4 d_sense3 d_sense2 d_sense1 d_sense0 d_clk d_clk_free d_launch]
+ [d_clk_en d_sleep_n d_wl_hold_n d_sae d_pre_n d_wwl_en d_rwl_en d_row3 d_row2 d_row1 d_row0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0] knit_host

* Drive the host outputs
adrive [d_clk_en d_sleep_n d_wl_hold_n d_sae d_pre_n d_wwl_en d_rwl_en d_row3 d_row2 d_row1 d_row0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0]
+ [clk_en seq_sleep_n seq_wl_hold_n seq_sae seq_pre_n seq_wwl_en seq_rwl_en seq_row3 seq_row2 seq_row1 seq_row0
+ seq_wdata15 seq_wdata14 seq_wdata13 seq_wdata12 seq_wdata11 seq_wdata10 seq_wdata9 seq_wdata8
+ seq_wdata7 seq_wdata6 seq_wdata5 seq_wdata4 seq_wdata3 seq_wdata2 seq_wdata1 seq_wdata0] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* Buffer the sequencer outputs
* Each cell is sized for its load: SAE carries 16 StrongARM tails, PRE_N 16 precharge drivers, and each address
* pin and RWL_EN about 29 um of gate. ROW and RWL_EN use one cell type, because the decoder's read replica
* assumes that they arrive together. WWL_EN drives the decoder's two write feet and 32 word-gate PMOS
* directly, and takes the routed sequencer's own output cell for it (sg13g2_buf_8).
xout_sleep SLEEP seq_sleep_n vddo 0 sg13g2_inv_2
xout_wl_hold WL_HOLD seq_wl_hold_n vddo 0 sg13g2_inv_2
xout_sae SAE seq_sae vddo_sae 0 sg13g2_buf_8
xout_pre_n PRE_N seq_pre_n vddo_pre 0 sg13g2_buf_4
xout_wwl_en WWL_EN seq_wwl_en vddo 0 sg13g2_buf_8
xout_rwl_en RWL_EN seq_rwl_en vddo 0 sg13g2_buf_4
xout_row0 ROW0 seq_row0 vddo 0 sg13g2_buf_4
xout_row1 ROW1 seq_row1 vddo 0 sg13g2_buf_4
xout_row2 ROW2 seq_row2 vddo 0 sg13g2_buf_4
xout_row3 ROW3 seq_row3 vddo 0 sg13g2_buf_4
xout_wdata0 WDATA0 seq_wdata0 vddo 0 sg13g2_buf_2
xout_wdata1 WDATA1 seq_wdata1 vddo 0 sg13g2_buf_2
xout_wdata2 WDATA2 seq_wdata2 vddo 0 sg13g2_buf_2
xout_wdata3 WDATA3 seq_wdata3 vddo 0 sg13g2_buf_2
xout_wdata4 WDATA4 seq_wdata4 vddo 0 sg13g2_buf_2
xout_wdata5 WDATA5 seq_wdata5 vddo 0 sg13g2_buf_2
xout_wdata6 WDATA6 seq_wdata6 vddo 0 sg13g2_buf_2
xout_wdata7 WDATA7 seq_wdata7 vddo 0 sg13g2_buf_2
xout_wdata8 WDATA8 seq_wdata8 vddo 0 sg13g2_buf_2
xout_wdata9 WDATA9 seq_wdata9 vddo 0 sg13g2_buf_2
xout_wdata10 WDATA10 seq_wdata10 vddo 0 sg13g2_buf_2
xout_wdata11 WDATA11 seq_wdata11 vddo 0 sg13g2_buf_2
xout_wdata12 WDATA12 seq_wdata12 vddo 0 sg13g2_buf_2
xout_wdata13 WDATA13 seq_wdata13 vddo 0 sg13g2_buf_2
xout_wdata14 WDATA14 seq_wdata14 vddo 0 sg13g2_buf_2
xout_wdata15 WDATA15 seq_wdata15 vddo 0 sg13g2_buf_2
