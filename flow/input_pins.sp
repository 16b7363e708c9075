knit-rail decoder and footer input capacitance

* Run with `make flow-pins`. Each input steps from its idle level in a slot of its own, and the
* charge of its source over the first edge, divided by VDD, is its switching capacitance.

.lib cornerMOSlv.lib mos_tt
.include ../netlist/knit_decoder.spice
.include ../netlist/knit_footer.spice
.temp 27
.param supply = 1.2

* supplies
vvdd VDD 0 {supply}

* decoder with the word lines loaded by 16 drawn columns
xdecoder ROW0 ROW1 ROW2 ROW3 RWL_EN WWL_EN WL_HOLD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VDD 0 VGND knit_decoder
crwl0 RWL0 0 87.8f
crwl1 RWL1 0 87.8f
crwl2 RWL2 0 87.8f
crwl3 RWL3 0 87.8f
cwwl0 WWL0 0 63.7f
cwwl1 WWL1 0 63.7f
cwwl2 WWL2 0 63.7f
cwwl3 WWL3 0 63.7f
cwwlb0 WWLB0 0 38.2f
cwwlb1 WWLB1 0 38.2f
cwwlb2 WWLB2 0 38.2f
cwwlb3 WWLB3 0 38.2f

* footer
xfooter SLEEP VGND VDD 0 knit_footer

* measured inputs, one 4 ns slot each, SLEEP last because it lifts VGND
v_row0 ROW0 0 PWL(0 0 2n 0 2.1n {supply} 4n {supply} 4.1n 0)
v_row1 ROW1 0 PWL(0 0 6n 0 6.1n {supply} 8n {supply} 8.1n 0)
v_row2 ROW2 0 PWL(0 0 10n 0 10.1n {supply} 12n {supply} 12.1n 0)
v_row3 ROW3 0 PWL(0 0 14n 0 14.1n {supply} 16n {supply} 16.1n 0)
v_rwl_en RWL_EN 0 PWL(0 0 18n 0 18.1n {supply} 20n {supply} 20.1n 0)
v_wwl_en WWL_EN 0 PWL(0 0 22n 0 22.1n {supply} 24n {supply} 24.1n 0)
v_wl_hold WL_HOLD 0 PWL(0 0 26n 0 26.1n {supply} 28n {supply} 28.1n 0)
v_sleep SLEEP 0 PWL(0 0 30n 0 30.1n {supply} 32n {supply} 32.1n 0)

.options method=gear reltol=1e-3 gmin=1e-15
.tran 10p 34n

* Integrate each source over its rising edge and 1.5 ns of settling
.meas tran q_row0 integ i(v_row0) from=1.9n to=3.5n
.meas tran q_row1 integ i(v_row1) from=5.9n to=7.5n
.meas tran q_row2 integ i(v_row2) from=9.9n to=11.5n
.meas tran q_row3 integ i(v_row3) from=13.9n to=15.5n
.meas tran q_rwl_en integ i(v_rwl_en) from=17.9n to=19.5n
.meas tran q_wwl_en integ i(v_wwl_en) from=21.9n to=23.5n
.meas tran q_wl_hold integ i(v_wl_hold) from=25.9n to=27.5n
.meas tran q_sleep integ i(v_sleep) from=29.9n to=31.5n

* Convert to fF of switching capacitance
.meas tran row0_ff param='-q_row0 / supply * 1e15'
.meas tran row1_ff param='-q_row1 / supply * 1e15'
.meas tran row2_ff param='-q_row2 / supply * 1e15'
.meas tran row3_ff param='-q_row3 / supply * 1e15'
.meas tran rwl_en_ff param='-q_rwl_en / supply * 1e15'
.meas tran wwl_en_ff param='-q_wwl_en / supply * 1e15'
.meas tran wl_hold_ff param='-q_wl_hold / supply * 1e15'
.meas tran sleep_ff param='-q_sleep / supply * 1e15'

.end
