Write margin of one knit_cell

* corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=1
.temp -40
.param vdd=1.08
.param footer_ohm=20

.include netlist/knit_cell.spice
.param vhalf={vdd/2}
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vcell vdd cell_vdd 0
vp1 vp1 0 0.8
vp2 vp2 0 0.6
rfooter vgnd 0 {footer_ohm}

* write driver, two inverters from WDATA
vwdata wdata 0 pwl(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 18n 0 18.1n {vdd})
xdrv1n wdata_b wdata 0 0 sg13_lv_nmos w=0.3u l=0.13u
xdrv1p wdata_b wdata vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdrv2n wbl_drive wdata_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdrv2p wbl_drive wdata_b vdd vdd sg13_lv_pmos w=1u l=0.13u
vwbl wbl_drive wbl 0
* 16 access drains and 45 um of wire
cwbl wbl 0 12f

* word line drivers
* The first pulse clears the cell, because the latch may power up either way.
vwwl_in wwl_in 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.3n 0 1.4n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd})
vwwlb_in wwlb_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.3n {vdd} 1.4n 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 15n 0 15.1n {vdd} 17n {vdd} 17.1n 0)
xwwln wwl wwl_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwwlp wwl wwl_in vdd vdd sg13_lv_pmos w=1u l=0.13u
xwwlbn wwlb wwlb_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwwlbp wwlb wwlb_in vdd vdd sg13_lv_pmos w=1u l=0.13u
* 15 more cells and 50 um of wire on each line
cwwl wwl 0 12f
cwwlb wwlb 0 12f

* read port idle, bitlines at their precharge levels
vrwl rwl 0 0
vrbl vp1 rbl 0
vrblb vp2 rblb 0

xcell wbl wwl wwlb rwl rbl rblb cell_vdd 0 vgnd knit_cell

.tran 0.05n 27n

* word line edges
.meas tran wwl_rise_ns trig v(wwl) val={0.1*vdd} rise=2 targ v(wwl) val={0.9*vdd} rise=2
.meas tran wwlb_fall_ns trig v(wwlb) val={0.9*vdd} fall=2 targ v(wwlb) val={0.1*vdd} fall=2

* write a 1 into a cell holding 0
.meas tran t_wwl1 when v(wwl)=vhalf rise=2
.meas tran t_q1 when v(xcell.q)=vhalf rise=1 td=1.8n
.meas tran t_qb1 when v(xcell.qb)=vhalf fall=1 td=1.8n
.meas tran write1_ns param='(max(t_q1,t_qb1)-t_wwl1)*1e9'

* write a 0 into a cell holding 1
.meas tran t_wwl0 when v(wwl)=vhalf rise=3
.meas tran t_q0 when v(xcell.q)=vhalf fall=1 td=14n
.meas tran t_qb0 when v(xcell.qb)=vhalf rise=1 td=14n
.meas tran write0_ns param='(max(t_q0,t_qb0)-t_wwl0)*1e9'

* leakage while holding 1 with WBL low
.meas tran i1_vdd avg i(vcell) from=9n to=14n
.meas tran i1_wbl avg i(vwbl) from=9n to=14n
.meas tran i1_rbl avg i(vrbl) from=9n to=14n
.meas tran i1_rblb avg i(vrblb) from=9n to=14n
.meas tran leak1_na param='(max(i1_vdd,0)+max(i1_wbl,0)+max(i1_rbl,0)+max(i1_rblb,0))*1e9'

* leakage while holding 0 with WBL high
.meas tran i0_vdd avg i(vcell) from=22n to=27n
.meas tran i0_wbl avg i(vwbl) from=22n to=27n
.meas tran i0_rbl avg i(vrbl) from=22n to=27n
.meas tran i0_rblb avg i(vrblb) from=22n to=27n
.meas tran leak0_na param='(max(i0_vdd,0)+max(i0_wbl,0)+max(i0_rbl,0)+max(i0_rblb,0))*1e9'

.end
