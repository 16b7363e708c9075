knit-rail mismatch: one column read and written under a mismatch sample
.include ../netlist/knit_column.spice
.include ../netlist/knit_decoder.spice
.include ../netlist/knit_footer.spice
.include knit_slice.spice
.include harness.inc

* Start row 5 at 0, so that the first write, of a 1, flips the cell
.ic v(xdut.xcol0.xcell5.q)=0 v(xdut.xcol0.xcell5.qb)=1

.model knit_host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/mismatch.vvp"]

* Supply the macro
* VP1 and VP2 come from the host through 100 ohm each, and carry the corner's reference error.
vvdd vdd 0 {vdd}
vvp1 vp1_src 0 {0.80*(1+vp_error)}
rvp1 vp1_src vp1 100
vvp2 vp2_src 0 {0.60*(1+vp_error)}
rvp2 vp2_src vp2 100

* Place the slice
xdut ROW0 ROW1 ROW2 ROW3 RWL_EN WWL_EN PRE_N SAE WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6
+ WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 SLEEP WL_HOLD SENSE0 SENSE1
+ SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7 SENSE8 SENSE9 SENSE10 SENSE11 SENSE12 SENSE13 SENSE14
+ SENSE15 vp1 vp2 vdd 0 knit_slice

.tran 0.1n 100n
.control
set filetype=binary
save v(clk) v(sae) v(sense0) v(xdut.xcol0.inp) v(xdut.xcol0.inn) v(xdut.xcol0.xcell5.q)
save v(xdut.xcol0.xcell5.qb)
run
write mismatch.raw
.endc
