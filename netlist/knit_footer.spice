* knit-rail footer switch

.subckt knit_footer SLEEP VGND VDD VSS

* sleep buffer, always on
Xsleep_p SLEEP_B SLEEP VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 $ long channel, off through power-down
Xsleep_n SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=2u l=0.13u $ turns the footer off, not timed

* footer
* Draw the footer as 2 um fingers. A single 64 um finger models a lower threshold and leaks twice as much.
Xfooter VGND SLEEP_B VSS VSS sg13_lv_nmos w=64u l=0.13u ng=32 $ 31 mV at 2 mA, ss 1.08 V 105 C

* VGND wire
Cvgnd VGND VSS 300f $ about 1.4 mm of strap over 16 columns, periphery and decoder

.ends knit_footer
