* knit-rail power-down body, shared by the sleep decks
.model knit_host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sleep.vvp"]

* Supply the macro
vvdd vdd 0 {vdd}
vvp1 vp1_src 0 {0.80*(1+vp_error)}
rvp1 vp1_src vp1 100
vvp2 vp2_src 0 {0.60*(1+vp_error)}
rvp2 vp2_src vp2 100

* Place the macro
xdut ROW0 ROW1 ROW2 ROW3 RWL_EN WWL_EN PRE_N SAE WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6
+ WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 SLEEP WL_HOLD SENSE0 SENSE1
+ SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 SENSE8 SENSE9 SENSE10 SENSE11 SENSE12 SENSE13 SENSE14
+ SENSE15 vp1 vp2 vdd 0 knit_rail

.tran 0.1n 75n
.control
set filetype=binary
save v(clk) v(clk_drive) i(vvdd) i(vvp1) i(vvp2) v(xdut.vgnd) v(xdut.xcol0.wbl) v(wdata0)
run
write sleep.raw
.endc
