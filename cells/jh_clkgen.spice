.subckt jh_clkgen clk tm sel_short sel_pos sel_neg p1 p1e p1s p2 pt_short pt_pos pt_neg vddd vss

* EARLY TRACK
xtrack_gate track_n clk hold_released vddd vss sg13g2_nand2_2 ; light load on the clk pin
xtrack_stage1 track track_n vddd vss sg13g2_inv_4 ; fanout of two to four per stage
xtrack_stage2 p1e_n track vddd vss sg13g2_inv_8
xp1e_driver_1 p1e p1e_n vddd vss sg13g2_inv_16 ; two in parallel keep the fall near 70 ps with wiring added
xp1e_driver_2 p1e p1e_n vddd vss sg13g2_inv_16

* HOLD RELEASE SENSE
* p1e waits for p2 to fall at its pin, which keeps the feedback switches clear of the track phases
xhold_delay hold_late p2 vddd vss sg13g2_dlygate4sd3_1 ; p2 fall to p1e rise above 0.3 ns at fast_cold
xhold_release hold_released hold_late vddd vss sg13g2_inv_1

* LATE TRACK PHASES
* The late phases are timed from the p1e pin and therefore always fall after the sampling edge.
xlate_delay track_late p1e vddd vss sg13g2_dlygate4sd3_1 ; p1e fall to late fall above 0.3 ns at fast_cold
xp1_stage p1_n track_late vddd vss sg13g2_inv_1
xp1_driver p1 p1_n vddd vss sg13g2_inv_4 ; 60 fF
xp1s_gate p1s_n tm_held track_late vddd vss sg13g2_nand2b_1
xp1s_driver p1s p1s_n vddd vss sg13g2_inv_8 ; 100 fF
xshort_gate short_n track_late tm_held short_held vddd vss sg13g2_nand3_1
xshort_driver pt_short short_n vddd vss sg13g2_inv_4 ; 40 fF
xpos_gate pos_n track_late tm_held pos_held vddd vss sg13g2_nand3_1
xpos_driver pt_pos pos_n vddd vss sg13g2_inv_4 ; 40 fF
xneg_gate neg_n track_late tm_held neg_held vddd vss sg13g2_nand3_1
xneg_driver pt_neg neg_n vddd vss sg13g2_inv_4 ; 40 fF

* MODE LATCHES
* tm and sel_* change at the clk falling edge, while the late phases are still high.
* The latches pass them only while p2 is high, to keep p1s and pt_* free of glitches.
xtm_latch tm_held tm p2 vddd vss sg13g2_dlhq_1
xshort_latch short_held sel_short p2 vddd vss sg13g2_dlhq_1
xpos_latch pos_held sel_pos p2 vddd vss sg13g2_dlhq_1
xneg_latch neg_held sel_neg p2 vddd vss sg13g2_dlhq_1

* TRACK RELEASE SENSE
* p2 waits for the slowest late phase, sensed at the output pins.
* The two sense paths close a ring through p1e and p2. The Sparse solver fails on it at the
* slow_cold operating point, and .option klu converges.
xsense_1 track_off_1 p1 p1s pt_short vddd vss sg13g2_nor3_1
xsense_2 track_off_2 pt_pos pt_neg vddd vss sg13g2_nor2_1
xsense_merge track_on track_off_1 track_off_2 vddd vss sg13g2_nand2_1
xsense_delay track_on_late track_on vddd vss sg13g2_dlygate4sd2_1 ; non-overlap above 0.3 ns at fast_cold, below 1 ns at slow_hot

* HOLD
xhold_gate hold clk track_on_late vddd vss sg13g2_nor2_1
xp2_driver p2 hold vddd vss sg13g2_buf_8 ; 100 fF
.ends jh_clkgen
