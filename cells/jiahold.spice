* JIAHOLD TOP
.include jh_sha.spice

.subckt jiahold inp inn outp outn vcm vrefp vrefn clk rst_n test_en test_done vdda vddd vss

* SAMPLE-AND-HOLD
xsha inp inn outp outn vcm vrefp vrefn clk tm sel_short sel_pos sel_neg vdda vddd vss jh_sha

* TEST SEQUENCER
xsequencer clk rst_n test_en tm sel_short sel_pos sel_neg test_done vddd vss jh_sequencer

* WIRE LOADS
* sequencer to the mode latches of the clock generator, about 150 um each at 0.2 fF/um
xwtm tm vss cparasitic c=30f
xwshort sel_short vss cparasitic c=30f
xwpos sel_pos vss cparasitic c=30f
xwneg sel_neg vss cparasitic c=30f
.ends jiahold
