* knit-rail 10T cell
.subckt knit_cell WBL WWL WWLB RWL RBL RBLB VDD VSS VGND

* write port
* The threshold falls with length past L 0.13u (reverse short-channel effect), so at L 0.3u a written 1
* settles about 25 mV higher at ss -40 C than at L 0.2u
xaccess WBL WWL Q VSS sg13_lv_nmos w=1u l=0.3u $ lifts Q above VDD/2 fast at ss -40 C, and leaks little with WBL floating in power-down

* inverter A, skewed to a low trip point
xpa QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ least device, highest threshold, loses to the pull-down at a weak written 1
xna QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.2u $ pulls QB down from the follower level of Q within the write budget; at L 0.25u the all-0 macro leaks 3.2 uA at ff

* inverter B with the feedback cut
xpb Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.2u $ weak, so the access device wins a written 0 at sf -40 C
xcut Q WWLB cut VSS sg13_lv_nmos w=0.15u l=0.13u $ least device, only holds Q low outside a write
xnb cut QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ least device, short channel for low leakage

* read stacks
xrbl_word RBL RWL rbl_tail VSS sg13_lv_nmos w=0.15u l=2u $ about 370 mV split at ss 105 C, half the RWL load of l=4u
xrbl_data rbl_tail QB VGND VSS sg13_lv_nmos w=0.15u l=0.13u $ least gate load on QB
xrblb_word RBLB RWL rblb_tail VSS sg13_lv_nmos w=0.15u l=2u $ matched to xrbl_word
xrblb_data rblb_tail Q VGND VSS sg13_lv_nmos w=0.15u l=0.13u $ least gate load on Q
.ends knit_cell
