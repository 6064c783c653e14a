.subckt jh_testin vrefp vrefn ap an en_short en_pos en_neg vdd vss

* REFERENCE DIVIDER
* Four identical segments of about 500 ohm, always connected, so the taps sit at 3/4, 1/2
* and 1/4 of the reference span.
Xsegment1 vrefp tap_high vss rsil w=2u l=143u ; 2 um wide for matching, 0.04 % ratio sigma
Xsegment2 tap_high tap_mid vss rsil w=2u l=143u
Xsegment3 tap_mid tap_low vss rsil w=2u l=143u
Xsegment4 tap_low vrefn vss rsil w=2u l=143u

* ZERO INPUT
Xshort_p tap_mid ap en_short vdd vss jh_bootsw w=3u ; 220 to 460 ohm over the corners
Xshort_n tap_mid an en_short vdd vss jh_bootsw w=3u

* POSITIVE STEP
Xpos_p tap_high ap en_pos vdd vss jh_bootsw w=3u
Xpos_n tap_low an en_pos vdd vss jh_bootsw w=3u

* NEGATIVE STEP
Xneg_p tap_low ap en_neg vdd vss jh_bootsw w=3u
Xneg_n tap_high an en_neg vdd vss jh_bootsw w=3u

.ends jh_testin
