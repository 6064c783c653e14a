* JH_OTA TWO-STAGE FULLY DIFFERENTIAL AMPLIFIER
* A level of four leaf blocks, which the netlist of the leaves supplies: the amplifier
* (jh_ota_amp) and the three circuits that set its levels, the first-stage common-mode
* detector (jh_ota_cmdet) and the replica and servo of the CMFB reference (jh_ota_replica,
* jh_ota_servo). The fold sinks' gates close the first-stage common-mode loop on the
* detector's output ncm, and the replica load's gate closes the servo on its output vbl;
* the loop bench opens both loops between these blocks.
.subckt jh_ota inp inn outp outn o1p o1n cmc vbl vcm vbp vbpc vbnc vbn vdd vss
xamp inp inn outp outn o1p o1n cmc ncm vbp vbpc vbnc vdd vss jh_ota_amp
xdet o1p o1n ncm vdd vss jh_ota_cmdet
xrep o1p o1n rd vbl vdd vss jh_ota_replica
xservo rd vbl vcm vbn vdd vss jh_ota_servo
.ends jh_ota
