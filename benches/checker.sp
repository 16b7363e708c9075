knit-rail checker: power-down, wake-up, retention and checkerboard
.include ../netlist/knit_column.spice
.include ../netlist/knit_decoder.spice
.include ../netlist/knit_footer.spice
.include ../netlist/knit_rail.spice
.include harness.inc
.include checker_initial.inc
.model knit_host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/checker.vvp"]

* Supply the macro
* VP1 and VP2 come from the host through 100 ohm each, and carry the corner's reference error.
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

.tran 0.1n 680n
.control
set filetype=binary
save v(clk) v(clk_drive) v(vdd) v(vp1_src) v(vp2_src) i(vvdd) i(vvp1) i(vvp2) i(vvddl)
save v(xdut.vgnd) v(sae) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6)
save v(sense7) v(sense8) v(sense9) v(sense10) v(sense11) v(sense12) v(sense13) v(sense14)
save v(sense15) v(xdut.xcol0.inp) v(xdut.xcol1.inp) v(xdut.xcol2.inp) v(xdut.xcol3.inp)
save v(xdut.xcol4.inp) v(xdut.xcol5.inp) v(xdut.xcol6.inp) v(xdut.xcol7.inp) v(xdut.xcol8.inp)
save v(xdut.xcol9.inp) v(xdut.xcol10.inp) v(xdut.xcol11.inp) v(xdut.xcol12.inp)
save v(xdut.xcol13.inp) v(xdut.xcol14.inp) v(xdut.xcol15.inp) v(xdut.xcol0.inn)
save v(xdut.xcol1.inn) v(xdut.xcol2.inn) v(xdut.xcol3.inn) v(xdut.xcol4.inn) v(xdut.xcol5.inn)
save v(xdut.xcol6.inn) v(xdut.xcol7.inn) v(xdut.xcol8.inn) v(xdut.xcol9.inn) v(xdut.xcol10.inn)
save v(xdut.xcol11.inn) v(xdut.xcol12.inn) v(xdut.xcol13.inn) v(xdut.xcol14.inn)
save v(xdut.xcol15.inn) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4)
save v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10)
save v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0)
save v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
save v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13)
save v(xdut.wwl14) v(xdut.wwl15)
run
write checker.raw
.endc
