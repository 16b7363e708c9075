* knit-rail column
.subckt knit_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 PRE_N SAE WDATA SENSE VP1 VP2 VDD VSS VGND

* cells
xcell0 WBL WWL0 WWLB0 RWL0 RBL RBLB VDD VSS VGND knit_cell
xcell1 WBL WWL1 WWLB1 RWL1 RBL RBLB VDD VSS VGND knit_cell
xcell2 WBL WWL2 WWLB2 RWL2 RBL RBLB VDD VSS VGND knit_cell
xcell3 WBL WWL3 WWLB3 RWL3 RBL RBLB VDD VSS VGND knit_cell
xcell4 WBL WWL4 WWLB4 RWL4 RBL RBLB VDD VSS VGND knit_cell
xcell5 WBL WWL5 WWLB5 RWL5 RBL RBLB VDD VSS VGND knit_cell
xcell6 WBL WWL6 WWLB6 RWL6 RBL RBLB VDD VSS VGND knit_cell
xcell7 WBL WWL7 WWLB7 RWL7 RBL RBLB VDD VSS VGND knit_cell
xcell8 WBL WWL8 WWLB8 RWL8 RBL RBLB VDD VSS VGND knit_cell
xcell9 WBL WWL9 WWLB9 RWL9 RBL RBLB VDD VSS VGND knit_cell
xcell10 WBL WWL10 WWLB10 RWL10 RBL RBLB VDD VSS VGND knit_cell
xcell11 WBL WWL11 WWLB11 RWL11 RBL RBLB VDD VSS VGND knit_cell
xcell12 WBL WWL12 WWLB12 RWL12 RBL RBLB VDD VSS VGND knit_cell
xcell13 WBL WWL13 WWLB13 RWL13 RBL RBLB VDD VSS VGND knit_cell
xcell14 WBL WWL14 WWLB14 RWL14 RBL RBLB VDD VSS VGND knit_cell
xcell15 WBL WWL15 WWLB15 RWL15 RBL RBLB VDD VSS VGND knit_cell

* precharge control
* PRE keeps its high level with the footer off, so precharge stays on in power-down.
xpre_p PRE PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives four TG gates in about 50 ps
xpre_n PRE PRE_N VGND VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS, gate is on VGND

* precharge transmission gates, matched on both lines
xpc_rbl_n RBL PRE VP1 VSS sg13_lv_nmos w=0.5u l=0.13u $ restores 0.5 V of swing within phase 4 at ss
xpc_rbl_p RBL PRE_N VP1 VDD sg13_lv_pmos w=0.5u l=0.13u $ same size as the NMOS so both kicks match
xpc_rblb_n RBLB PRE VP2 VSS sg13_lv_nmos w=0.5u l=0.13u $ matched to the RBL gate
xpc_rblb_p RBLB PRE_N VP2 VDD sg13_lv_pmos w=0.5u l=0.13u $ matched to the RBL gate

* pre-sense release delay
xdly1_p DLY1 PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small, the chain only adds delay
xdly1_n DLY1 PRE VGND VSS sg13_lv_nmos w=0.15u l=0.13u $ small, the chain only adds delay
xdly2_p DLY2 DLY1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small, the chain only adds delay
xdly2_n DLY2 DLY1 VGND VSS sg13_lv_nmos w=0.15u l=0.13u $ small, the chain only adds delay
xdly3_p RELEASE DLY2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ drives three reset gates
xdly3_n RELEASE DLY2 VGND VSS sg13_lv_nmos w=0.15u l=0.13u $ slow fall is harmless, reset turns on during precharge

* coupling capacitors, about 20 fF against 8 fF at the latch input
* Put the latch input on the top plate, so the bottom plate's wiring load falls on the bitline.
xcc_rbl INP RBL cap_cmim w=3.6u l=3.6u $ 20 fF, large against the latch input
xcc_rblb INN RBLB cap_cmim w=3.6u l=3.6u $ matched to xcc_rbl

* latch input reset to VDD
xrst_inp INP RELEASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ resets 20 fF within the 2.5 ns precharge phase
xrst_inn INN RELEASE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ matched to xrst_inp
xrst_eq INP RELEASE INN VDD sg13_lv_pmos w=0.3u l=0.13u $ equalizes both inputs before release

* StrongARM latch
xsa_tail TAIL SAE VGND VSS sg13_lv_nmos w=3u l=0.13u $ fires the latch within 0.2 ns at ss
xsa_inp DP INP TAIL VSS sg13_lv_nmos w=1.8u l=0.3u $ 0.54 um2 for a 4-sigma offset below 30 mV
xsa_inn DN INN TAIL VSS sg13_lv_nmos w=1.8u l=0.3u $ matched to xsa_inp
xsa_np SET_N RESET_N DP VSS sg13_lv_nmos w=0.8u l=0.13u $ cross-coupled pair, regenerates quickly
xsa_nn RESET_N SET_N DN VSS sg13_lv_nmos w=0.8u l=0.13u $ matched to xsa_np
xsa_pp SET_N RESET_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ cross-coupled pull-up
xsa_pn RESET_N SET_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ matched to xsa_pp
xsa_rsp SET_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the output at VDD while SAE is low
xsa_rsn RESET_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ matched to xsa_rsp
xsa_rdp DP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clears the memory of the last decision
xsa_rdn DN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ matched to xsa_rdp

* output SR latch, always on
xsr_set_pa SENSE SET_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ drives SENSE and a kit input
xsr_set_pb SENSE SENSE_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ drives SENSE and a kit input
xsr_set_na SENSE SET_N SR_SET VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair of the NAND
xsr_set_nb SR_SET SENSE_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair of the NAND
xsr_rst_pa SENSE_N RESET_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ matched to the SENSE gate
xsr_rst_pb SENSE_N SENSE VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ matched to the SENSE gate
xsr_rst_na SENSE_N RESET_N SR_RESET VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair of the NAND
xsr_rst_nb SR_RESET SENSE VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked pair of the NAND

* write driver
xwd1_p WDATA_B WDATA VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the output stage
xwd1_n WDATA_B WDATA VGND VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the output stage
xwd2_p WBL WDATA_B VDD VDD sg13_lv_pmos w=1u l=0.13u $ full swing on about 15 fF of WBL within 0.2 ns
xwd2_n WBL WDATA_B WD_FOOT VSS sg13_lv_nmos w=0.5u l=0.13u $ full swing on about 15 fF of WBL within 0.2 ns
* Open the pull-down only while PRE_N is high. WBL then floats in phase 4 and in power-down, where the sequencer
* parks WDATA low, so the access devices of cells that hold 0 no longer drain VGND.
xwd2_en WD_FOOT PRE_N VGND VSS sg13_lv_nmos w=0.26u l=0.13u $ drawn on the pull-down's source diffusion
.ends knit_column
