knit-rail read energy: four reads at 100 MHz
.include ../netlist/knit_column.spice
.include ../netlist/knit_decoder.spice
.include ../netlist/knit_footer.spice
.include knit_rail_metered.spice
.include harness.inc

.model knit_host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/energy.vvp"]

* Supply the macro
* The decoder, footer and columns have a VDD source each, so that their shares can be told apart.
* VP1 and VP2 come from the host through 100 ohm each, and carry the corner's reference error.
vvdd_decoder vdd_decoder 0 {vdd}
vvdd_footer vdd_footer 0 {vdd}
vvdd_columns vdd_columns 0 {vdd}
vvp1 vp1_src 0 {0.80*(1+vp_error)}
rvp1 vp1_src vp1 100
vvp2 vp2_src 0 {0.60*(1+vp_error)}
rvp2 vp2_src vp2 100

* Place the macro
xdut ROW0 ROW1 ROW2 ROW3 RWL_EN WWL_EN PRE_N SAE WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6
+ WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 SLEEP WL_HOLD SENSE0 SENSE1
+ SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 SENSE8 SENSE9 SENSE10 SENSE11 SENSE12 SENSE13 SENSE14
+ SENSE15 vp1 vp2 vdd_decoder vdd_footer vdd_columns 0 knit_rail_metered

.tran 0.1n 130n
.control
set filetype=binary
save v(clk) v(clk_drive) v(vp1_src) v(vp2_src) i(vvp1) i(vvp2)
save i(vvdd_decoder) i(vvdd_footer) i(vvdd_columns) i(vvddo) i(vvddo_sae) i(vvddo_pre)
run
write energy.raw
.endc
